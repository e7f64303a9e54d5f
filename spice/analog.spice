* taffeta analog core: bias, array, switches and loads
.subckt analog VDDA VSS IREF VSWH OUTP OUTN GP0 GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GP16 GP17 GP18 GN0 GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15 GN16 GN17 GN18 VDDD PD

* same order as the model's block runs, so both draw the same mismatch
xbias VDDA VSS IREF vbn vbc VSWH VDDD PD bias
xarray VSS vbn vbc line_b0 line_b1 line_b2 line_b3 line_u1 line_u2 line_u3 line_u4 line_u5 line_u6 line_u7 line_u8 line_u9 line_u10 line_u11 line_u12 line_u13 line_u14 line_u15 array
xswitches VSS OUTP OUTN line_b0 line_b1 line_b2 line_b3 line_u1 line_u2 line_u3 line_u4 line_u5 line_u6 line_u7 line_u8 line_u9 line_u10 line_u11 line_u12 line_u13 line_u14 line_u15 GP0 GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GP16 GP17 GP18 GN0 GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15 GN16 GN17 GN18 switches
xrload VDDA VSS OUTP OUTN VSWH rload

* The array and switch row are drawn, so their element lines, gate sheets and output rails come
* from extraction. What is still estimated are the runs between the drawn row and the blocks that
* are not drawn yet.
* reference input from its pin
cwire_iref IREF VSS 200f
* bias rails from the bias block to the array's edge
cwire_vbn vbn VSS 50f
cwire_vbc vbc VSS 50f
* outputs from the switch row to the loads and pins
cwire_outp OUTP VSS 15f
cwire_outn OUTN VSS 15f
.ends analog
