* taffeta analog core: bias, array, switches and loads
.subckt analog VDDA VSS IREF VSWH OUTP OUTN GP0 GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GP16 GP17 GP18 GN0 GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15 GN16 GN17 GN18

* same order as the model's block runs, so both draw the same mismatch
xbias VDDA VSS IREF vbn vbc VSWH bias
xarray VSS vbn vbc line_b0 line_b1 line_b2 line_b3 line_u1 line_u2 line_u3 line_u4 line_u5 line_u6 line_u7 line_u8 line_u9 line_u10 line_u11 line_u12 line_u13 line_u14 line_u15 array
xswitches VSS OUTP OUTN line_b0 line_b1 line_b2 line_b3 line_u1 line_u2 line_u3 line_u4 line_u5 line_u6 line_u7 line_u8 line_u9 line_u10 line_u11 line_u12 line_u13 line_u14 line_u15 GP0 GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GP16 GP17 GP18 GN0 GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15 GN16 GN17 GN18 switches
xrload VDDA VSS OUTP OUTN rload

* estimated wire loads until the core is drawn
* element lines cross the array (about 400 um of metal 2 and 3)
cwire_line_b0 line_b0 VSS 50f
cwire_line_b1 line_b1 VSS 50f
cwire_line_b2 line_b2 VSS 50f
cwire_line_b3 line_b3 VSS 50f
cwire_line_u1 line_u1 VSS 50f
cwire_line_u2 line_u2 VSS 50f
cwire_line_u3 line_u3 VSS 50f
cwire_line_u4 line_u4 VSS 50f
cwire_line_u5 line_u5 VSS 50f
cwire_line_u6 line_u6 VSS 50f
cwire_line_u7 line_u7 VSS 50f
cwire_line_u8 line_u8 VSS 50f
cwire_line_u9 line_u9 VSS 50f
cwire_line_u10 line_u10 VSS 50f
cwire_line_u11 line_u11 VSS 50f
cwire_line_u12 line_u12 VSS 50f
cwire_line_u13 line_u13 VSS 50f
cwire_line_u14 line_u14 VSS 50f
cwire_line_u15 line_u15 VSS 50f
* reference input from its pin, and the bias rails over all 16 rows of the array
cwire_iref IREF VSS 200f
cwire_vbn vbn VSS 200f
cwire_vbc vbc VSS 200f
* outputs along the switch row to the pins
cwire_outp OUTP VSS 30f
cwire_outn OUTN VSS 30f
.ends analog
