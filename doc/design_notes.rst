Design notes
============

Each entry is a failure we met while building the converter, with its cause and the fix.
Figures are from schematic simulations at the corner named unless an entry says extracted.

Bias
----

VBN floating
   The first bias kept IREF and VBN as separate ports with nothing between them, so the
   reference sinks had no gate drive. A short rppd (0.5 um by 2 um) tied the diode connection at
   IREF to VBN. It carries only gate current, so it drops no DC voltage.

Poly link stalls transients
   Whole-circuit transients at every corner stopped with "timestep too small" on IREF at a clock
   edge, with gear, a longer iteration limit, a node shunt and 200 fF on IREF in place. With the
   rppd link replaced by an always-on NMOS (0.5u/1u, gate at VDDA), or by a short for comparison,
   the same codes run at fast passed the failing edge. The link is now that NMOS.

Unit VDS too large
   With a 1u/40u VBC diode the array units sat at VDSAT + 180 mV, which takes headroom from
   the switches. An 18 um long diode brings them to VDSAT + 72 to 89 mV over the three corners.

Mirror drawn as units ran short
   The VBC branch's mirror was one 8 um by 40 um device in the schematic. Drawn as eight unit
   sinks it carried 0.436 uA against the schematic's 0.625 uA, because the wide device ran at a
   much larger VDS than the units. VBC fell from 0.450 V to 0.406 V and the extracted headroom
   row read 38.1 mV at tt. The schematic now holds eight unit instances, as drawn, and MPOUT is
   3 um against MPDIODE's 2 um (1 to 1.5), which puts VBC back at 0.451 V: headroom 77.5, 57.3
   and 97.7 mV at tt, slow and fast on the extracted bias. MPOUT at 3.5 um would give 72.9 mV at
   slow, but the power bench then stopped at slow on the model's NaN, so 3 um was kept.
   At the slow_res_low crossing (ss, 1.08 V, 0 C, rppd low) the unit's margin fell from 69.6 to
   58.2 mV once the bias was drawn (``make crossings``, extracted).

Shorted units kept by LVS
   The mirror rows first used the whole unit cell with the cascode shorted, and the column ends
   had dummy units with drain and source tied but gates on VBC and VBN. LVS kept them (139 NMOS
   against 136), because their gates sit on live nets. The mirror rows now use a sink-only cell,
   and the end dummies are in the schematic (MCDUMMY, MSDUMMY), as in the array.

Power-down
----------

VBC start-up
   With VBC pulled to VSS in power-down, the reference cascodes stay off until the 8-unit mirror
   has charged VBC, so VBN overshoots while the units carry up to twice their current. VBC is
   instead held above its working level in power-down and the VBC diode is opened (MVBCEN in
   its source), so on wake-up the reference can take IREF at once and the diode pulls VBC down
   to its level. The first choice, an NMOS follower from VDDA with its gate on PD, would leave
   VBC creeping up on the follower's subthreshold tail, about C n UT / t or 0.3 uA at 2 us
   (estimated, not simulated), all of it in the power-down current. A PMOS switch on VDDD with
   its gate on PD_N holds VBC at VDDD in triode and is fully off in operation. Wake-up at 0xFF
   is 28.4, 27.3 and 31 us at tt, slow and fast with no overshoot (schematic bias, pd bench).

VBC held at VDDD
   With VBC at VDDD in power-down, the reference cascodes, whose drains sit at VSS, drew 0.64 uA
   of gate tunnelling current at ff and 85 C. When VDDD was the higher supply, VBC also sat
   above VDDA, so MPOUT conducted backwards and VDDD fed VDDA. A diode-connected PMOS (MVBCDROP,
   0.5u/0.5u) ahead of MVBCUP now holds VBC one threshold below VDDD, which keeps it below VDDA
   too (design review, D1 and D2). Row pd_idd_reverse covers the reversed supplies.

Operating point at 1.08 V on VDDD
   The pd deck's operating point failed at VDDA 1.32 V and VDDD 1.08 V, and also at 1.08 V on
   both: Newton's iteration, gmin stepping, source stepping and the transient start each
   failed. ``.option noopiter``, which goes to gmin stepping without the plain iteration first,
   converges, and the pd deck sets it. The same deck converged at 1.32 V on both.

pd deck stopped at the first clock edge
   With a 100 ns step limit the pd deck stopped at tt at 0.4996 us, at CLK's first rising edge,
   with "timestep too small" on IREF. The step is now held to 10 ns from 100 ns before to 200 ns
   after every edge of CLK, PD, RST_N and D by breakpoints on a node of its own, as in the power
   bench, and the deck's 500 ns limit applies between edges and through the wake-up. The run
   went through at tt, slow and fast, in half the time points of a 10 ns grid over the whole
   clocked part.

Logic leakage in power-down
   pd_idd is 0.17 uA at tt and 0.04 uA at slow, but 2.9 uA at fast, of which 2.6 uA is VDDD
   (pd bench, schematic bias). An operating point of each block at ff, 85 C and 1.32 V gives the
   leakage: sequencer 1.01 uA (25 flops and about 120 gates), input register 0.54 uA (9 flops at
   24 nA, 9 muxes, 9 delay cells, the 8x clock buffer at 43 nA), decoder 0.27 uA and the driver
   row's latches and gates 0.17 uA. VDDA adds 0.28 to 0.36 uA, mostly the output stages'
   NMOS stacks on VSWH. Gating the sequencer alone would leave about 1.9 uA, and keeping only
   the register's flops, the clock gate and the latches powered would leave about 0.7 uA, but
   only with a switched logic supply and isolation at every input of the powered part. The
   logic now runs on VDDL, which a header switches off in power-down (next section).

Switched logic supply
---------------------

Power-down current with VDDL off
   With the clock gate, register, decoder, sequencer and the drivers' latches on VDDL, the pd
   bench reads 0.83 uA at fast (0.27 uA of it VDDA), 0.08 uA at tt and 0.04 uA at slow
   (``signoff sim``, extracted analog blocks and domain leaf). VDDL sinks to about 10 mV. VDDD
   keeps 0.56 uA at fast, more than the 0.35 uA that revision 3 budgeted for the always-on cells,
   the NOR gates' pull-ups and the header, because the bias's VBC hold and PD inverter on VDDD
   were left out of that budget (about 0.2 uA, the part of the old 2.2 uA that no logic block
   accounted for).

HOLD's flops have no state at an operating point
   The clocked converter benches start from an operating point with PD low, where the two HOLD
   flops may sit anywhere, and a HOLD that clears on the bench's second clock edge would have
   released the output into the step bench's glitch window. Two 50 ns CLK pulses at 0.1 and
   0.2 us now clear HOLD before the first code period, and the edge breakpoints cover them.

Codes read while VBC recovered
   The codes bench's INL rose from 0.024 to 0.099 LSB at tt (0.124 at fast) once the switched
   supply was in, with the DNL of the first codes at 0.03 LSB. The operating point leaves HOLD
   set, so every switch pair conducts half of its element and the element lines sit about 40 mV
   higher than with one switch on. When the first CLK pulse clears HOLD, the lines drop, the
   cascodes' gate overlap pulls VBC down by 2 mV, and VBC returns with a time constant of about
   1.5 us (its diode's gm into some 20 pF of cascode gates), so full scale read 0.19 mV low at the
   first code and came back over about 10 us. The code sequence now starts 8 us after the pulses
   that clear HOLD, with CLK held low until then. A wake-up has the same kick, inside the wake
   bench's settling. With the later start the INL is 0.031, 0.023 and 0.042 LSB at tt, slow and
   fast (CI run on commit 7398ab8), against 0.024, 0.017 and 0.030 before the switched supply;
   the rest of that difference is not traced.

VSWH droops further in the mid-scale step
   VSWH's droop in the 0x7F to 0x80 step is 4.83, 3.79 and 6.47 mV at tt, slow and fast (step
   bench, extracted, CI run on commit 7398ab8), against 3.19, 2.68 and 3.66 mV before the
   switched supply. The cause is not traced. The glitch row still reads at most 2.286 mV against
   its 8 mV limit.

Power-down deck carried the wake-up
   The pd deck ran the power-down current and the wake-up in one 120.5 us transient with the
   clock running, so each of its six runs took 9.3 to 9.7 minutes, 56.9 minutes in all in the
   ``.ci/run`` on commit 2b6e66a. The deck now starts in power-down and runs three clock
   periods, and the wake-up has a deck of its own at the three corners. In the run on commit
   7398ab8 the six pd runs took 8.5 minutes and the three wake runs 10.2.

Operating point at slow
   With the domain leaf in, the power bench's operating point at slow failed: Newton's first
   iteration, then gmin and source stepping, then the transient start. ``.option noopiter``
   converges (about 2.5 minutes), as it did for the pd bench at 1.08 V on VDDD, and the codes,
   step, full-scale step and power decks now set it as well.

VDDL droop and the decap
   With 16 PMOS decaps of 8 by 8 um, which give 12.2 pF rather than the 15 pF the plan assumed
   (about 12 fF/um2 in inversion), the power bench read a droop of 56.2 mV at fast, where each
   rising CLK edge draws about 1 pC from VDDL within a nanosecond (schematic domain). Twenty
   devices give 15.3 pF at slow (domain bench, extracted) and 51.7, 43.5 and 37.4 mV at fast, tt
   and slow. The kit's PMOS model leaves its channel quasi-static, so a long decap charges
   through its channel at once in simulation; 8 um long devices would really put about 60 Ohm
   in series with VDDL's decap, comparable with the edges. The decaps are now 16 by 4 um (15 Ohm)
   in the same area.

Sparse solver on VDDL
   The power bench at slow took 992 s of CPU for 4679 time points (13,903 iterations) against
   392 s for 3690 points before the switched supply: each iteration took twice as long. VDDL ties
   the header to every logic cell through real devices, where VDDD was a source node before. With
   ``.options klu`` the same run took 301 s, and every figure moved by less than 0.001 mV, so the
   whole-IP decks (codes, step, full-scale step, power, pd, wake and walk) set KLU, and their
   figure scripts refuse a run whose log does not say "Using KLU". The model's ``.noise`` deck
   stays on Sparse, which KLU breaks.

The walk stopped at clock edges
   On the switched supply the walk stopped with "timestep too small" at a CLK edge: at 0.125 us
   with the schematic domain leaf, at 1.750 us with the drawn one, and at 2.378 us once its step
   was held at 0.1 ns across every CLK edge as in the other clocked decks (iteration limit 200:
   the same stop). With those breakpoints, a relative tolerance of 5e-5 or gmin of 1e-11 each
   ran the whole walk (43,205 and 40,799 time points, 41 and 37 minutes on a loaded machine), with
   the same figures: element error 0.00094 LSB, no selection or exit errors. On KLU the walk
   stopped again, at 2.878 us at tt and 9.878 us at slow, and so did the full-scale step at slow
   (3.2496 us, on IREF). gmin of 1e-11 then stopped the walk at 8.878 us and the full-scale step
   at the same instant, while 5e-5 ran both through with about 6 % more time points. Every deck
   now runs at 5e-5 (the ramp keeps its own 1e-3), and the walk took 30.2 minutes in the CI run
   on commit 7398ab8.

Hold left out under the switched supply
   With the NOR gates on VSS in place of HOLD (the planted fault pd_hold_left_out), VDDL's
   collapse leaves both latch outputs low, so both NOR outputs go high and every output stage
   fights its cross-coupled pull-ups from VSWH, which is VDDA in power-down: 6.7 uA at fast
   (pd bench, VDDA 6.2 uA), where the fault cost 1.2 uA before the switched supply.

Drawing the domain leaf
   Via 1 on pins at off-grid centres (0.6825 um) was snapped smaller than its 0.19 um cut and
   not written, so LVS found RST_N and BUSYL open; pin vias are now placed on a 0.01 um grid. A
   wrong span for the decap row put the last contact column outside the diffusion, and four
   decaps came out 7.96 um long in LVS. HOLD's release first counted one clock edge in the domain
   bench, because HOLD's fall and CLK's edge landed on one time point at a 1 ns step limit; the
   bench steps at 0.1 ns.

Switches
--------

Switch headroom below 50 mV
   The first switches (L 20u, W 2.4u for a unary element scaled down to 0.15u for B0) left
   the conducting switch with VDS - VDSAT of -19 mV at tt, +16 mV at slow and -90 mV at fast
   (B0 worst, the 0.15u device loses threshold to the narrow-width effect). The margin is
   roughly Vout_low - VDDD + (VGS - VDSAT). The first term is fixed by the loads at -0.23 to
   -0.28 V, and VGS - VDSAT grows only slowly with overdrive. Three sizings were tried:

   ==========  ==============================================  =====  =====  =====
   attempt     sizes                                           tt     slow   fast
   ==========  ==============================================  =====  =====  =====
   1           same W/L per unit current, B0 0.3u/213u         +31    +44    -6
   2           bit gates near 20 um2, B0 and B1 0.3u/67u       +1     +23    -45
   3 (kept)    U 0.9u/40u, B3 0.6u/40u, B2 0.45u/50u,          +6     +26    -38
               B1 0.3u/80u, B0 0.3u/85u
   ==========  ==============================================  =====  =====  =====

   Attempt 1 failed on output resistance instead (B0 0.42 GOhm at fast), because the PSP
   model's gate tunnelling current grows with gate area and its gate-drain part moves with
   VDS. That caps the binary gates near 25 um2. The unary switches of attempt 3 reach
   +61, +68 and +34 mV. Closing the last 90 mV at fast needed a change outside the switches,
   which is the VSWH rail below.

Switch drive on VSWH
   The switch gates now swing from VSS to VSWH = VDDA - 7 R_L x 1.6 uA, made by seven load-sized
   rppd segments carrying a 32-unit copy of the reference and decoupled by 18 pF of MIM to VDDA.
   The plan's alpha of 0.55 left the B0 switch +1 mV at ff, 85 C and 1.08 V, because the narrow
   binary switches show a larger VDSAT in the model (0.175 V against 0.149 V for a 1 um device at
   fast). Alpha is 0.878, set from operating points so that this switch case and the slow cascode
   case both keep about 70 mV: headroom 76, 69 and 88 mV at tt, slow and fast, and 75 mV at fast
   with vdd = vddd = 1.08 V (op bench, schematic array).

Binary switches off balance
   Scaling W/L with the element weight left the 0.3 um binary switches' lines and margins away
   from the unary ones. The binary switches now get longer L (B0 10 um down to B3 1.25 um), which
   puts every common-source node within 20 mV of the unary lines.

Latch-driver
------------

Crossing too high
   The first driver crossed at 0.94 VDDD with a 0.77 ns fall. Widening the pull-down stacks
   alone reached 0.87 VDDD. Halving the pull-up from the latch node (2 um to 1 um) and
   widening the stacks to 1 um gives 0.80 to 0.85 VDDD over the corners.

Output stage on VSWH crossing low
   With the output stage on VSWH and 1 um NMOS stacks, GP and GN crossed 77 to 184 mV below
   VSWH, where a weak-inversion switch has let go. Stacks of 0.3 um cross 27 to 88 mV below VSWH
   over the corners.

Decoder glitches caught by closing latches
   In the first transistor step run the output took wrong codes during the CLK-high phase, for
   example code 64 between 0x80 and 0x7F. The register launched the new code on the same CLKL edge
   that closes the latches, and the decoder's glitches reached the unary latches before they had
   closed. The register now clocks from CLKL through one sg13g2_dlygate4sd3_1, so the latches close
   first. D's hold time at CLK's rising edge grows by that delay.

Undefined latch at power-up
   With CLKL high at the operating point the latch lands on its metastable point (0.62 V and
   0.57 V at tt). Every bench starts with CLKL low, so the latch is transparent and follows D.

Sequencer
---------

Hold violations on the synchronised TEST
   The gated clock reaches the walk flops 0.3 to 0.65 ns after CLK reaches the synchroniser,
   and OpenSTA showed hold slack of -0.05 ns at slow. The walk logic now reads the
   synchronised TEST through one sg13g2_dlygate4sd3_1 (worst hold slack +0.15 ns at fast).

Sequencer against the delayed register clock
   With the register clock delayed, the sequencer's outputs (launched on CLK's rising edge through
   the clock gate, 0.6 to 0.95 ns after CLK) arrived as late as the register's sampling edge. The
   sequencer now works on CLK's falling edge, half a period away.

Clock gate held through the OpenROAD flow
   With both kit cells marked dont_touch, the flow stopped at clock tree synthesis with ODB-0370,
   because the tree builder moves the gate's CLK pin to a clone of the clock inverter. Only the
   delay cell is held now. The clock gate is a dont_use cell, so repair never resizes it, and the
   flow script fails if either cell is missing from the final netlist.

Open supply pins on the delay cell
   The held delay cell came out of the flow with VDD and VSS open (ODB-0383), because
   global_connect skips a dont_touch instance. The flow releases it while the power grid is made
   and holds it again afterwards, and the timing step of the script fails on any open supply pin.

Slow reset deck
   The first reset deck took 19 minutes and 1.4 GB, because a 0.5 ns print step also caps the
   transient step in ngspice and every node was saved. A 5 ns step and saving only the ports
   brought it to 200 s.

Latches flipped by the integration method
   With the trapezoidal rule and a 5 ns step cap, a step run showed every element switching off at
   some CLK rising edges while the latches should hold. The same deck at 1 ns steps, or with gear
   integration at 5 ns, held the code, so the flip was numerical ringing on the latch nodes, not
   the circuit. Every deck now runs with gear.

Timestep too small at clock edges
   Whole-circuit transients stopped with "timestep too small" on the reference input or the clock
   node at a clock edge (gear alone stalled the sequencer's delay cell the same way). A longer
   iteration limit (itl4 = 100) and a 1 TOhm shunt on every node (rshunt) carry them through, and
   the bench's reference current now has a 1 GOhm source resistance. Gear set from a deck's control
   block did not take effect, so the options are set for every deck in the sign-off configuration.

Simulation set-up
-----------------

NaN from the transistor model at clock edges
   The first whole sign-off run on this cut stopped codes (tt), step (slow), power (tt) and the
   walk with "timestep too small" at a CLK edge, although each had passed short runs before.
   After such a stop every device shows nan in ngspice's ``show``. With floating-point traps
   armed after set-up, the first invalid operation came inside the kit's compiled PSP103 model
   in the failing step (in one run inside the r3_cmc resistor model instead, with NaN already
   among its inputs); ngspice then retries smaller steps from the NaN solution and never recovers. The
   point of failure moves with any change in the step history (the stop time, 1 fF on one
   node) and not with the iteration limit (10, 20, 100 or 500 gave the same time). It stayed
   with ideal MIM capacitors, ideal loads, or IREF tied to VBN by a short. The walk, where the
   sequencer clocks every flop, failed about once in 20 clock edges, with gear or trap, at
   reltol 1e-3 or 1e-4, and with KLU. A relative tolerance of 1e-4, known to help this model with
   gear, carried codes at tt, step at slow and power at tt through whole runs, so every deck now runs
   with it. The walk still stopped at 1.5 us at that tolerance, and at 270 s of CPU per simulated
   us it would need about 53 minutes, so the walk rows stay on the pending list. Two whole walks
   outside the sign-off run, at that tolerance with 1 pF on CLK or with a 10 GOhm node shunt in
   place of 1 TOhm, stopped the same way at 3.4 us and 4.5 us, and one with a 2 ns step cap at
   6.3 us after 32 minutes. One at reltol 1e-5 had reached 8.4 us after 70 minutes, too slow for
   the sign-off run either way.

DC ramp through the latch-drivers
   With the switch gates driven through the real latch-drivers, the DC sweep fell back to gmin
   stepping at about half the code changes and passed 10 minutes a sample. Gray or staggered input
   orders, other substep profiles, itl2, gmin options, KLU, an ideal rail and optran did not help,
   because the output stage's positive feedback has no continuous DC path from one state to the
   other. The ramp is now a transient that holds each code 1 us, in an order that changes one
   element a step, read at the end of each hold (reltol 1e-3 and trtol 100 in the deck, within
   0.001 LSB of reltol 1e-4 on 32 codes). Shorter holds did not save time, because the cost lies
   in the 255 edges; a 1 us step limit in place of 250 ns saved 13 % and moved no code by more
   than 0.0002 LSB.

Ramp read window and input edges
   The ramp read each code over the last 50 ns of its hold, which ended in the first nanosecond of
   the next code's 2 ns input edge. That nanosecond already moves the output by 0.02 LSB through
   the latch-driver's input capacitance, and with only one time point between 584 ns and 999 ns
   into the hold the window's average took part of it: code 0xF2 read 0.008 LSB off, and the
   nominal DNL at tt was 0.0132 LSB in place of 0.0053. An earlier trial of 40 ns edges had read
   inside the edge itself, which is why it moved codes by 0.5 LSB. Each code is now read in the
   50 ns before its successor's edge starts.
   After each breakpoint ngspice starts the step at a tenth of the edge and at most doubles it,
   so slower edges save time points. With 100 ns edges the nominal ramp at tt took 96 s in place
   of 111 s (DNL 0.0053 LSB, INL 0.0099 LSB), but two of three mismatch samples stopped with
   'timestep too small' on IREF (at 26 us and 128 us). With 20 ns edges the ramp needs 17 % fewer
   iterations than with 2 ns (14,535 against 17,620 at tt), and all 16 mismatch samples and the
   four samples of the agree bench ran through (`signoff sim`, 2026-12-23, worst DNL 0.134 LSB,
   worst INL 0.225 LSB), so the ramp uses 20 ns. Edges of
   200 ns left the drivers near their threshold long enough to triple the iterations and misread
   codes by 8 LSB. Shorter holds (250 to 500 ns) saved under 10 % of the iterations and moved codes
   by up to 0.01 LSB, and method=trap saved nothing.

XSPICE lowers the truncation tolerance
   A deck with XSPICE bridges sets trtol to 1 unless xtrtol is set, which gave the walk 65 % more
   time points at every clock edge. The walk sets xtrtol = 7: 821 s of CPU in place of 1871 s at
   tt, with the same walk error.

NaN inside the junction model
   With floating-point traps on the step deck, the first invalid operation was the square root
   of 1 - 2 psi*/(vbi - vjsrh) in PSP103's JUNCAP200 at -4e-7, in a Newton iterate that drove a
   decoder PMOS junction near its built-in voltage; ngspice then retries the shorter step from
   the NaN iterate of the compiled model and never recovers. Each stop is repeatable for one deck
   and corner. Step limits of 50 and 20 ns stopped codes at slow (25.5 and 36.5 us) and 50 ns
   stopped power at tt, so codes and seqreset keep 5 ns. With the new drive, codes at slow also
   stopped at 22.5 us with 5 ns, on the reference node; 5 pF on the bench's IREF source (the pin
   and tester capacitance that a real reference source has) carried it through (INL 0.017 LSB),
   though a 20 ns limit still stopped it. The walk and the step, power and refstep benches use
   the same source.

Power stopped at slow by the reference pin
   The first CI run with the 5 pF source stopped power at slow at 6.9996 us, as CLK began to
   fall, with 'timestep too small' on IREF (20 ns step limit, reltol 1e-4). Run outside the
   sign-off at slow (ngspice on the sign-off's 8 us deck, up to eight runs at a time): without the 5 pF it ran through in 587 s
   (line_margin 73.04 mV), with 20 pF in 584 s (73.04 mV), with a 10 ns limit in 603 s
   (73.10 mV), and at reltol 1e-3 in 379 s but with line_margin 78.99 mV, 6 mV off, so the
   looser tolerance was not taken. The bench keeps the 5 pF and steps at most 10 ns, and runs
   three toggling periods in place of four (6 us), averaging the supply over the last two.
   Once the stimulus held the step below 0.1 ns across every CLK edge (breakpoints 0.25 ns apart)
   and the decks ran at reltol 5e-5, 20 and 40 ns ran through at tt, slow and fast (`signoff sim`,
   2026-12-24, up to three runs of ours beside other runs on eight cores). Against 10 ns on the
   same stimulus, 40 ns took 2510, 2642 and 2500 time points in place of 2896, 3022 and 2888 (tt,
   slow, fast), 10,675, 11,303 and 10,721 iterations in place of 11,399, 12,041 and 11,515 (6 to
   7 % fewer), and 397, 456 and 415 s of transient CPU in place of 534, 577 and 541 s (the load
   varied, so the iterations are the firmer measure). 20 ns took 2627, 2759 and 2617 points and
   10,899, 11,527 and 11,043 iterations. Every figure stayed put: idd 19.047 uA at 40 ns against
   19.043 at 10 ns, line_margin 85.822 against 85.829 mV, vddl_droop 43.57, 37.38 and 51.72 mV at
   all three limits. Most points lie inside the 16 clock edges, so the limit sets only the steps
   between them. Power steps at most 40 ns.

Codes with a longer step limit
   With the 5 pF at IREF, codes at tt and fast ran through at a 20 ns limit (INL 0.0228 and
   0.0288 LSB, as with 5 ns), but took as long as with 5 ns (13.6 and 13.7 min in a sign-off run on
   the working tree), because each code's edges set the step there (about 180 points a microsecond). At slow
   the limit sets the step, and both 20 ns and 10 ns stopped the run with 'timestep too small' on
   IREF, at 14.0 and 26.0 us (three runs of the same deck at 20 ns stopped at the same instant, so
   each stop is repeatable). An earlier reading of a 20 ns run at slow as a pass was a mistake: its
   log went to the shell's error stream and was not read, and the figures printed beside it were
   another run's. Codes keeps 5 ns. reltol 1e-3 with trtol 100, as the ramp uses, stopped slow at
   12.0 us and fast at 22.5 us, so codes keeps 1e-4 as well.
   With the clock-edge breakpoints (0.25 ns apart across each edge) and reltol 5e-5, a 40 ns limit,
   the output pole's time constant (20 kOhm and 2 pF), ran through at tt, slow and fast
   (`signoff sim`, 2026-12-24, three runs at a time beside other runs on eight cores): INL 0.0306,
   0.0225 and 0.0419 LSB, as in CI at 5 ns; 1253, 1343 and 1259 s of transient CPU; 12,994, 13,432
   and 12,859 time points; 54,225, 57,495 and 53,194 iterations. A 5 ns run at tt on the same
   stimulus took 1642 s, 20,778 points and 69,381 iterations (INL 0.0306 LSB), and every code's
   level agreed with the 40 ns run within 0.00002 LSB. About 10,700 of the 40 ns run's points are
   steps under 0.11 ns in the 82 clock edges, some 130 an edge, set by the truncation error rather
   than by the breakpoints, and the limit sets only the 970 steps between them, so a longer limit
   would save little more. Codes steps at most 40 ns.

Walk run time
   The walk is the longest run (18.0 min in a sign-off run on the working tree, 15.5 min in CI)
   and, as the sign-off takes rows in the specification's order, starts 13 to 14 min into it, so it sets the sign-off's wall time. Tried on
   the walk deck at tt: reltol 1e-3 stopped it at 4.9 us and xtrtol 30 and 100 at 11.1 and 3.9 us
   ('timestep too small'); without the 50 pF at the tester's pin it took 1035 s against 1068 s, so
   the pin is not the cost; a smooth clock from a behavioural source in place of the pulse source
   stopped at 0.12 us. Each clock edge costs about 56 time points whatever the sequencer does,
   as the input register and the 19 latches switch on every edge.

Step stopped at a range crossing
   ``make crossings`` stopped the step bench at slow_res_low (ss, 1.08 V, 0 C, rppd at its low
   extreme) at 4.4996 us, as CLK began to rise, with 'timestep too small' on IREF at a 50 ns step
   limit. Without the 5 pF at IREF, with 20 pF, and with iteration limits of 10 and 30 it stopped
   at the same instant; with a 20 ns limit it ran through in 172 s (settle 1.40 ns, glitch
   1.87 mV, early 0.005 mV, hold 0.0014 mV). The step bench now steps at most 20 ns everywhere.

Walk exit a clock late
   The first walk exit row asked for the switch gates to show the firmware code three clocks after
   TEST fell, and the run showed 3.97 clocks. The sequencer meets its three clocks (two
   synchroniser flops and the walk register, on CLK's falling edge), and the converter adds one
   more, as it does for every code (register on CLK's rise, latches open on its fall). The row
   now judges the gates 10 ns after the fourth falling CLK edge after TEST falls: 3.98 clocks from
   TEST's fall in the run at tt. The exit is read in the walk's own run, in the U15 step, which
   saves a second 11-minute transient.

Probes lost in extraction
   The extracted array and switches number their devices afresh (X0 to X511) and drop the
   trailing underscore of bus nets (``TAIL_0_`` becomes ``tail_0``), so the op bench's device probes and
   the power bench's unit drains vanished. The op bench is now a command that finds the devices
   by their connections in the netlist being simulated, and the power bench takes its unit drains
   from the extracted array, which the Makefile writes with ``signoff extract``.

Bus names break probes
   xschem writes vector instances as XMC[0], and ngspice reads the brackets as a vector index in
   @device[parameter] and node names. The netlister now replaces them (``XMC_0_``).

Instance-port probes ignored
   ngspice 45 ignores ``.probe i(instance,port)`` on an instance inside a subcircuit ("will be
   ignored"), so the walk takes the element current as the sum of the switch pair's drain
   currents, which is the current at the array's port.

Kit variable from the shell
   A shell with PDK set to another kit made xschem netlist every device as missing. The
   Makefile now sets PDK itself.

Ramp as a DC sweep
   The static ramp first ran as a 256-point DC sweep with whole-code steps. Newton never converged
   from the previous code, so ngspice fell back to gmin stepping at every point (about 9 s a point,
   40 minutes a sample). A transient at 60 ns a code was not settled either: a major carry kicks
   the cascode bias, which recovers with a time constant near 90 ns, and nominal devices showed
   0.39 LSB of DNL. Holding each code 1 us in a transient settled it (DNL 0.006 LSB at tt) but took
   3.5 minutes a sample, 16 samples in all. The ramp is now a DC sweep again, with the switch gates
   moving from one code to the next over 8 points of the sweep, so Newton starts each point close
   to its answer: one gmin-stepped operating point, then 2041 points in about 60 s, DNL 0.0054 and
   INL 0.0041 LSB at tt with nominal devices. A step of a quarter code fell back to gmin stepping
   17 times and took 106 s.

Junction NaN traced to a decoder cell
   The full-scale step stopped at a robustness point (tt, 1.182 V, 64.7 C, rppd high) at
   1.4996 us, CLK's rising edge, and the step bench at another (fs, 1.157 and 1.099 V, 9.8 C) at
   4.4996 us, both with "timestep too small" on IREF. Rerun under gdb with the invalid-operation
   trap armed in the transient only, the NaN is a square root of -1.87e-9 inside PSP103's
   junction model (the pattern of JUNCAP200's sqrt(1 - two_psistar / (vbi - vjsrh))), in the
   output PMOS of the and2 cell that drives U11 in the decoder, on a Newton iterate that held
   other values near 1e8: a diverging iterate drives the junction far forward. It is numerical,
   not a circuit fault. A TMAX of 10 ns stopped at the same instant; a deck tolerance of 5e-5 and
   breakpoints every 0.1 ns from 1 ns before to 3 ns after each CLK edge each carried both runs
   through, but 5e-5 then stopped the full-scale step at another point. The step, full-scale
   step, power and pd benches now hold the step at 0.1 ns across every CLK edge. In the
   sign-off run that preceded it, the step bench also stopped at tt and fast at 4.9996 us and
   the power bench at slow at 1.4996 us on the newly drawn netlists; with the edge breakpoints
   they ran through.
   The next sign-off run stopped codes at slow at 8.5 us on the drawn netlists, and the codes
   stimulus now holds the step the same way.

Robustness sweep
   ``make robustness`` was first run only in parts. On commit 0e593c9 (every analog block
   extracted, logic still on VDDD), power ended normally at all twelve points and pd at P1 to P3.
   Step, refstep, seqreset and the full-scale step ran at all twelve points on an earlier netlist,
   where step and the full-scale step stopped at P7 and P8 on the junction NaN (previous entry)
   until the step was held across every clock edge.

   On the switched supply and the final decks (edge breakpoints 0.25 ns apart, KLU, 40 ns limits
   in codes and power), the whole sweep ran on 2026-12-24 in three invocations of ``signoff sim``
   on sweeps/robustness.toml: wake, step, pd, seqreset and refstep (60 runs), the full-scale step
   (12 runs), and codes and power on commit e2f9cf8 (24 runs). The full-scale step first stopped
   at four points on D's edges ("Full-scale step stopped at its data edges" below); once mended, all 96 runs ended normally and
   every row held at every point: INL 0.025 to 0.039 LSB, idd 18.7 to 21.3 uA, line margin at
   least 90.3 mV, VDDL droop at most 48.2 mV, settle at most 7.48 ns, glitch at most 2.32 mV,
   fs_settle 234.2 to 295.2 ns, power-down current at most 0.660 uA (0.777 uA with VDDA at 1.08 V
   and VDDD at 1.32 V), and wake-up 27.67 to 32.37 us.

   Once the two logic blocks came from the stock flow, the whole sweep ran again in one
   invocation (``make robustness ROBUSTNESS_JOBS=6`` on commit c4d2336, 2026-12-25, every analog
   block extracted and the logic as the flow's gate netlists, 72 minutes on six cores). All 96
   runs ended normally and every row held at every point: INL 0.025 to 0.039 LSB, idd 18.9 to
   21.9 uA, line margin at least 90.3 mV, VDDL droop 41.6 to 51.7 mV (at most 60 mV; 48.2 mV
   before), settle at most 7.48 ns, glitch at most 2.32 mV, fs_settle 234.2 to 295.2 ns,
   power-down current at most 0.660 uA (0.777 uA with VDDA at 1.08 V and VDDD at 1.32 V), VDDL up
   9.9 to 15.0 ns after PD falls, and wake-up 27.25 to 32.83 us. The walk and the ramp are left
   out of the sweep: the walk takes 20 minutes a point, and the ramp's mismatch samples run at tt.

Sign-off configurations side by side
   To take the drawn blocks' three minutes off CI's wall time, CI once ran the tests and both
   sign-off configurations at once. Beside the IP's eight simulations the domain leaf's bench ran
   past its 2-minute time-out, and with time-outs of 6 minutes the domain and driver benches
   still did, so the drawn blocks' sign-off failed twice. CI signs them off first again, alone,
   as before.

Full-scale step stopped at its data edges
   With the edge breakpoints 0.25 ns apart, ``make robustness`` stopped the full-scale step at
   P4, P5, P7 (3.2496 us) and P12 (1.2496 us) with 'timestep too small' on IREF, each 0.4 ns into
   an edge of D, where all eight bits move between clock edges. Only the clock's edges had
   breakpoints. The deck now holds the step the same way across D's two edges, and it ended at all
   twelve points (fs_settle 234.2 to 295.2 ns) and at the three corners. The other decks move D
   on a clock edge, inside its window.

Clock-edge breakpoints cost four time points each
   ngspice starts the step after every breakpoint at a tenth of the interval to the next one and
   at most doubles it from there, so breakpoints 0.1 ns apart took four time points each (0.01,
   0.02, 0.04 ns and the rest). Over the 4 ns window of every CLK edge that was about 160 of the
   240 points an edge cost in the walk. In the first 1.6 us of the walk at tt (26 edges, one
   ngspice run per variant, 2026-12-24):

   ==========================================  ==========  ===========  =============
   edge breakpoints                            iterations  time points  transient CPU
   ==========================================  ==========  ===========  =============
   0.1 ns apart, 1 ns before to 3 ns after         17,671        6,297          375 s
   0.25 ns apart, same window                      12,933        4,047          289 s
   0.25 ns apart, 0.5 ns before to 2.5 after       11,968        3,616          256 s
   0.5 ns apart, 1 ns before to 3 ns after         10,954        3,231          235 s
   none                                            10,924        2,760          237 s
   ==========================================  ==========  ===========  =============

   Breakpoints 0.25 ns apart still hold every step across an edge to 0.1 ns (0.025, 0.05, 0.1 ns
   and the rest), which is what carried the junction NaN, so every clocked deck now uses them from
   0.5 ns before each 2 ns edge starts to 0.5 ns after it ends. The whole walk at tt then took
   23,060 time points in place of 43,205, with the same figures (element error 0.00093 LSB, no
   selection or exit errors). Step, full-scale step, pd (with both split supplies) and wake ran
   through at tt, slow and fast (``signoff sim``, extracted analog blocks), and every figure stayed
   within a hundredth of its margin of the CI run on commit 7398ab8 (wake 28.17, 27.06 and 30.77 us
   against 28.32, 27.07 and 30.99 us, fs_settle 263.1, 290.9 and 237.0 ns unchanged). The wall
   times of those runs do not compare with the CI run's: with eight simulations of other work on
   the machine the whole walk took 37.5 minutes, against 30.2 in the CI run with twice its time
   points, so each run's time is taken from the next CI run.

Sign-off within the budget
   The ``.ci/run`` on commit 7398ab8 took 38.3 minutes and 223 CPU-minutes on eight cores, with
   the walk at 30.2 minutes and each codes run at 19 to 20. Four levers followed: KLU in every
   transient deck (the ramp too, 9 % less CPU there), edge breakpoints 0.25 ns apart over a
   window of 3 ns in place of 0.1 ns over 4 ns (the walk's time points 43,205 to 23,060), a step
   limit of 40 ns between edges in codes and power (22 % and 6 % fewer iterations), and the walk
   listed first so that it starts first. No figure moved by more than a hundredth of its margin.
   The ``.ci/run`` on commit e2f9cf8 (fresh clone, empty HOME, 2026-12-24) took 24.0 minutes and
   148 CPU-minutes: the walk 19.1 minutes, codes 10.5 to 11.4, the ramp's samples 1.6 to 1.8, and
   the IP's rows 19.3 minutes in all. Neither codes nor the walk had to be split.

Sign-off on a slower host
   With the macro's configuration and the behavioural model's bench, the ``.ci/run`` on commit
   34f1c86 took 28.7 minutes and 166 CPU-minutes. The same decks and netlists (commit ee1f6d4,
   which changed only documents) took 35.2 minutes and 206 CPU-minutes on another host on
   2026-12-25, with the same verdicts, and each row's worst figure in its report appears in the
   README's table at the printed precision. Each run took about a fifth longer (walk
   19.4 to 24.0 minutes, codes 11.2 to 11.9 against 13.7 to 15.0, step at tt 2.5 against 3.1),
   and the step at tt alone, with nothing else running, took 186 s. The run is CPU-bound, so the
   budget of 30 minutes and 180 CPU-minutes holds only on the faster host, and ci_time stands in
   signoff/pending with these figures. To fit the budget on such a host the run needs
   about 26 CPU-minutes less and the walk about 6 minutes less; the ramp's sixteen samples (38
   CPU-minutes here), codes (43) and the walk (24) are where they would come from.

Model
-----

A missing unit passes SFDR and agreement
   The circuit fault we wanted the model's rows to catch is one B3 unit tied like the dummy, so B3
   has 7 units. Through the model the full-scale tone then still shows 54.2 dBc (67.3 dBc
   without the fault), above the 48 dBc limit, and a unit missing from any unary element gives
   53.5 to 55.1 dBc; only two units missing from one element fall to about 47.5 dBc. The model
   reads its element currents from the same drawn array as the transistors, so the agreement row
   does not move either. What the fault does move is the DNL, to about -1 LSB at every 7 to 8
   transition, so we added the row model_dnl: the model's worst DNL over 8 mismatch samples at
   tt, slow and fast, at most 0.5 LSB. The transistor dnl row holds mismatch at typical only, so
   the new row also carries the DNL to the other two corners. With the fault the model gives
   1.008 LSB at all three corners with nominal devices.

Model and transistors differ by 0.01 LSB
   With nominal devices the ramp's INL at tt was 0.0099 LSB and the model's 0.0003 LSB, and the
   agreement figure sat near 0.01 LSB in every mismatch sample. The element currents themselves
   agree within 0.0003 LSB (probe_agree), so the difference lies outside the elements. Its cause
   is not traced. Since the bias, loads and driver row were drawn the ramp's nominal INL is
   0.0070 LSB (``make transfer``, 2026-12-24) and the agreement 0.0063 to 0.0068 LSB over the
   four samples, a thirtieth of the 0.2 LSB allowed.

Layout
------

Dummy poly shorted VBN to VSS
   The dummy poly frame around the grid touched the contact extensions of the sink gate sheets,
   and the frame is tied to VSS. Magic's own rules do not flag touching poly, so only LVS showed
   it. The frame now ends 0.2 um clear of the sheets.

Dummy unit on the column's gate sheets
   Cutting the gate sheets beside B0 and B1 to give the dummy its own VSS gates disturbed the
   matching of the centre cells. The dummy now keeps its column's gates on VBN and VBC, with its
   drain strapped to VSS so that it carries no current, and the schematic says the same.

Tail labels lost
   Labels on diffusion are written by Magic only as pin text, which attaches to nothing when the
   GDS is read back, so the unit tails came out of extraction named by position. Each tail now
   has a contact and a metal-1 pad that carries its label.

Drain and source swapped by extraction
   Magic calls the right-hand (or upper) diffusion of a device its drain. With mirrored column
   pairs, half the sinks and cascodes and every switch were extracted with drain and source
   swapped. Every column is now drawn with its drain on the right, and the switch drains are on
   top.

Element lines coupled to each other
   At 0.5 um track pitch in the columns and 0.8 um in the bus, a unary line carried 190 to
   270 fF, mostly to its neighbours. A pitch of 1.0 um and 1.5 um brings the lines to 110 to
   148 fF.

Gate leads beside the outputs
   The switch gate leads first ran beside the drains and under the output rails, 34 fF from the
   gates to the outputs with the final switch sizes. With the drains on top and the gate leads
   leaving downwards, the coupling is 1.45 fF in all.

Integer division in the script
   A switch width written as "1" made ``$width / 2`` zero in Tcl, which put a drain stub against
   the gate lead (15 M2.b errors in the kit's DRC). The script now writes ``0.5 * $width``.

Array aspect ratio
   The array is 745 by 70 um, about 11 to 1, because each sink is one 1 by 40 um device. Four
   10 um devices in series would make it square, but they add 765 devices (about 40 % of the
   core) to every whole-core run, and the lower segments would run in the linear region, so the
   unit's headroom could no longer be read as VDS - VDSAT. The placement gives every unary
   element and B3 the same centroid and the same second moment along both axes, so a linear or
   quadratic gradient along the long side moves them all alike.

Via left on a bare Metal4 patch
   In the bias, the Metal4 riser to CVBN's bottom plate ran from the bus away from its Via4,
   which was left on a patch of Metal4 alone: CVBN's plate was open in LVS and the kit's DRC
   flagged M4.b, M4.c1, M4.d and V4.c1 there. The riser now spans both points.

VDDA pad under the Metal2 area rule
   The via stack to rload's VDDA rail had a 0.3 by 0.3 um Metal2 pad, 0.09 um2 against the kit's
   0.144 um2 (M2.d). It is 0.3 by 0.5 um.

Driver row collapsed onto one cell
   Magic's ``findlabel`` drops the box, so every call after the first found nothing and all 19
   latch-driver instances were placed at one x, which shorted D0 to D18 in LVS. The script resets
   the box before each call.

Driver row ends
   The n-tap rows ran to the cell's edge, so at the two ends of the row the n-well enclosed them
   by 0 um (NW.e asks 0.24 um). The top cell carries both n-wells 0.3 um past the row's ends.
   The 1 um output PMOS also narrowed at the contact 0.19 um past their gates (Act.c asks
   0.23 um); their wide parts now reach 0.24 um past the gates.

Substrate ties inside the bias rows
   Each bias column holds 38 rows of 1 by 40 um sinks, too many for the ring and the column ties
   at the strips' ends to bring the middle of every channel within the 20 um of LU.b. Every gap
   between two rows holds a tie island in a hole of the sink sheet. The island's pSD keeps the
   0.30 um of pSD.j from the gates on both sides, and a Metal1 line joins a column's islands to
   the ring. The largest distance from N+ Activ to a tie is 13.75 um (drawn, ``make latchup`` in
   the ``.ci/run`` of commit 24cd94d). The kit's deck judges LU.b per shape and would pass a strip
   whose ends are close to a tie, so ``make latchup`` checks every part of N+ Activ in the drawn
   blocks and the macro.

Logic blocks
------------

Register block and the clock tree
   With a clock declared on CLK, the clock tree builder tried to rewire the held flops' clock pins
   and stopped (ODB-0370). The register block's constraints declare no clock, so the flow only
   places and routes its cells, and its timing is judged on transistors (code_race, code_hold).

Register block floorplan
   Rows start at whole row heights from the die's origin (IFP-0028), so a 1.68 um margin below the
   rows left three rows and placement stopped at 105 % utilisation (GPL-0301). With no margin the
   bottom rail's via stacks and cells reached 0.63 um below the die. The block now has one row
   height below its rows and 1.68 um above them, and is 120 by 20.58 um.

Pin script variables
   The flow sources the pin constraints inside a procedure, so a variable set at the script's top
   level was invisible to the script's own procedures and the floorplan stopped. The script now
   passes literal values.

Pin table
   OpenROAD could not read a second database in one session, so the pin table is written by one
   OpenROAD run per block, each appending to it.

Element pins off the track grid
   The driver row's 6 um input pitch is 12.5 Metal2 tracks of 0.48 um, so the register block's
   element pins alternate 0.10 um right and 0.14 um left of the driver inputs. The top joins each
   offset under 0.5 um with one wider wire.

Routed sequencer on VDDL
   With the flow's final netlist in place of the synthesised one, the power bench's VDDD current
   at fast rose from 4.64 to 5.31 uA and VDDL's droop from 51.7 to 55.4 mV against 60 mV (CI runs
   on commits e2f9cf8 and ac02ea1), and the runs took longer (power 5.4 to 6.2 minutes against 3.7
   to 4.6, seqreset 1.3 to 1.6 against 0.7).
   The flow's netlist has 221 cells against 226, but with a clock tree and cells that repair
   sized; we did not split the rise between them. The other rows moved by less than a tenth of
   their margins.

Macro
-----

Analog nets and their shields
   OUTP and OUTN leave the switch row on Metal3 and run in a channel between the array and the
   bias to the left edge, with a VSS shield on the far side of each and VSWH on Metal4 below them.
   VBN and VBC rise on Metal5 over the array, which uses Metal1 to Metal4 only, above the bias and
   220 um from the logic. IREF stays inside the bias at the left edge. The logic, HOLD, CLK and the
   supply verticals all lie right of the bias and below the driver row, and the clock comes no
   nearer the analog channel than CLKL inside the driver row, about 30 um below it.

Bias pins left open
   The bias's bounding box lies 0.2 um above its pins' tops, so wires drawn from the box edge left
   VBN and VBC open and made M2.b and M3.b notches. Wires now start from each pin's own shape.

Supply stubs shorted
   Metal1 stubs into the sequencer's rails overlapped the domain leaf's VDDL stub and the VDDD via
   stack, and LVS found VDDD shorted to VSS. The register block's VSS stripes also lie 0.2 um from
   the sequencer's VDDL stripes, so no vertical strap can join the blocks. The rails are now fed
   from the left, and a stub is left out where it would come within 1 um of another stub or track
   (26 of the 28 rails are fed).

TopMetal1 spacing
   The register block's TopMetal1 stripes reach 0.63 um below its die and came within 1.64 um of
   the sequencer's (TM1.b). The blocks are now 3 um apart.

Via ends and pads
   A Via2 at the end of a 0.26 um wire broke V2.c1, and PD_N's via pad came 0.17 um from PD's wire.
   Stack pads are now 0.5 um long along the wire and 0.26 um wide on Metal2 runs.

Area above its target
   The macro is 760.6 by 228.9 um, 0.174 mm^2 against the 0.2 mm^2 limit and the 0.15 mm^2 target.
   The sequencer under the register block sets its height, while the array's right half has
   nothing below it. Placing the sequencer beside the register block would bring the macro to
   about 0.10 to 0.12 mm^2, with its pins moved to the side that faces the register block.

First operating point of a block sweep
   In slow sample 171 of ``make yield`` the model's block deck reported "Dynamic gmin stepping
   failed", and its first DC point (both outputs at VDDA) settled with every element current 4.5 %
   high (U8 839.7 nA against 802.8 nA at a later point that holds OUTP at the same voltage). The
   line fit read this as 10 MOhm output resistances, and the sample gave INL 0.72 LSB and SFDR
   51.8 dBc.

   The point was a false solution, not a second operating point. ngspice solves the first point
   of each outer step of the nested sweep afresh, and here Newton's iteration, gmin stepping and
   source stepping all failed, so it took the state at the end of its transient start, 10 us by
   default. VBC and the
   VSWH replica had not settled by then (sample 171 rerun alone, first point against the third,
   which holds OUTP at the same voltage):

   ==========  ==========  ==========
   node        first (V)   third (V)
   ==========  ==========  ==========
   VBN         0.3238      0.3177
   VBC         0.3782      0.4825
   VSWH        1.0015      0.8336
   mirror      0.4638      0.4705
   IREF        0.3229      0.3177
   ==========  ==========  ==========

   More current into the VBC diode at a lower VBC cannot hold in DC. Newton's iteration started
   from every node voltage of the first point went straight to the third point's values (U8
   802.9 nA) with no stepping, so the bias, cascodes and VSWH replica have one operating point
   here.

   The block deck now sets the transient start to 1 ms in 10 us steps, and Newton's iteration,
   gmin and source stepping stay as they were. Rerun alone, sample 171 took the transient start
   again and its points at one held voltage now agree to 0.1 ppm, with DNL 0.094 LSB, INL 0.21 LSB
   and SFDR 66.4 dBc. The eight samples at slow gave the same figures to the last digit before and
   after, and none of them took the transient start. The model bench also refuses a sweep whose
   element currents differ by more than 0.1 % between points that hold the output at one level,
   and the yield summary uses the same check. ``make yield`` rerun on commit 330a0d1 ran all 300
   samples at each corner through that check, slow sample 171 among them (DNL mean + 3 sigma
   0.202 LSB and INL 0.286 LSB at slow, against 0.203 and 0.286 LSB without sample 171).

Parallel build into the flow
   ``make -j 2 all`` stopped in the sequencer's flow with "No rule to make target
   2_1_floorplan.sdc", most likely because the outer make's jobs reach the flow's own make through
   MAKEFLAGS. The build runs without -j, as CI does.

Behavioural model
-----------------

Element currents as a parameter
   Icarus 13 refuses unpacked array parameters and default values on input ports, so the element
   currents could not be a parameter array with a nominal default. The model reads its 19 currents
   from a text file named by CURRENT_FILE and takes nominal elements when the name is empty.
   CURRENT_FILE is an untyped parameter, because Icarus 13 could not bind a string-typed one to a
   value passed down from the parent.

Instance names in the bench
   ``tagged`` is a SystemVerilog keyword, and an instance of that name gave a bare syntax error in
   Icarus. The bench's instances are named with a ``_model`` suffix.

Pin timing
----------

Slow corner stopped as VDDL came up
   The first slow run of the pin timing bench stopped with "timestep too small" at CLK about
   10 ns after PD fell, while VDDL was still rising. The bench now holds the step at 0.2 ns over
   the 40 ns after PD falls with breakpoints, as the wake bench does, and every run at tt, slow
   and fast went through.

Run time
   Each of the eleven bisection runs at a corner clocks the whole logic, the domain leaf and the
   driver row through fifteen periods, and each run has some 6,000 time points, about 130 in
   every input edge, with most of the CPU time spent loading the PSP devices. In `make pintime`
   (2026-12-24, three runs at a time beside a yield run) the runs took 150 to 212 s each, 1730,
   1806 and 1817 s at tt, slow and fast, 89 CPU-minutes in all. The sign-off took 164
   CPU-minutes of CI's 180 before the bench was written (166 in the run on commit 34f1c86), so
   its rows are judged by `make pintime` outside CI and stand in signoff/pending. The wall time
   rules it out as well: each step of the bisection needs the one before it, so a corner's
   eleven runs take about 29 minutes one after another, against CI's 30 minutes with the build.
   A looser tolerance does not close the gap: the first tt run took 91 s at reltol 1e-3 and
   122 s at 2e-4, against 151 s at the sign-off's 5e-5, and the whole-circuit decks stopped with
   "timestep too small" at tolerances above 5e-5 before.

CLK high and low
   Both least widths come out within 20 ps of each other at every corner (0.38 and 0.40 ns at
   tt). A pulse narrower than the 2 ns edge does not reach full swing, so we read both as the
   width at which the pulse through 1 kOhm still crosses the clock input's threshold rather than
   a limit of the register or the drivers' latches. The bench does not separate the two.
