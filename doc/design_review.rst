Design review
=============

The plan was reviewed before design work by readers who had only the specification and the
plan, and who worked concrete failing cases through it (R1 to R12). A second reading of the plan
added the case marked W1. The changes made during the first cut (the code delay in the input
register, the sequencer on CLK's falling edge, the converter level, the ramp in time, the walk at
8 MHz and the switch sizes) were reviewed the same way by a reader given only the specification
and the changed plan (C1 to C7). Revision 1 of the plan (the switch gates driven from the VSWH
rail) was reviewed before it was built (S1 to S4), and the drive as built, with its benches and the
drawn array, by one more reader given only the specification and that plan (V1 to V7). Revision 2
(power-down, the remaining blocks drawn, the views of a release) was reviewed before it was built
(P1 to P5), and the power-down as built, which differs from that plan in how VBC is held, by a
reader given only the specification, the plan and a description of the change (D1 to D3).
Revision 3 (the logic on a switched supply VDDL, and a sign-off that fits the machine) was
reviewed before it was built (T1 to T4, numbered R1 to R4 in the review of revision 3 in the
plan's review), and the switched supply as it was being built, with its netlists and benches, by
a reader given only the specification, the plan and a description of the build (G1 to G5).
The table keeps each finding, its severity, the fix and the test or run that covers it. A finding
whose test is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - D launched on CLK's rising edge reaches the binary bits through the input mux before the
       latches close, while U8 waits for the falling edge, so 0x7F to 0x80 sits at 0x70 for
       half a period.
     - serious
     - inreg registers the code on CLKL's rising edge, the net that closes the latches.
     - step bench, second half: D switches at CLK's rising 50 % point and ``early_mv`` must stay
       below 1 mV until CLK falls (row ``code_race``, tt and fast). D's setup and hold are in the
       datasheet from the pin timing bench (``make pintime``, outside CI, rows ``d_setup`` and
       ``d_hold``).
   * - R2
     - TEST falls during the unary walk and ONEHOT outlives TSEL, so firmware's code is decoded
       one-hot (19 LSB instead of 195).
     - serious
     - onehot = ONEHOT and TSEL, registered in inreg; TSEL and ONEHOT come from one register
       of the sequencer; TEST falling ends the walk within three clocks.
     - walk bench: firmware moves D to 0xC3 during the U15 step and TEST falls in the middle of
       it, 3 ns after CLK falls. Row ``walk_exit``: no element may differ from thermometer(0xC3)
       10 ns after the fourth falling CLK edge (three clocks for the sequencer, one for the
       converter's register and latches). The cocotb bench ``seqbench`` drops TEST in the
       all-off step, in B2, in U8, in the last clock of U15, in the ramp and after the end, and
       sends a one-clock TEST pulse, on the RTL and on the synthesised netlist: TSEL and ONEHOT
       must be low by the third clock (row ``seq_bench``).
   * - R3
     - A cascode leaving saturation over the top quarter at slow gives 2.7 LSB of INL that
       nominal DNL, full scale and settling all miss.
     - serious
     - The function rows hold INL at every corner over codes that span the range, and the
       project row ``headroom`` holds VDS - VDSAT of every conducting switch, cascode and unit.
     - codes bench at tt, slow and fast; op bench at all three corners. Planted fault
       ``vbc_high`` (the VBC diode drawn 50 um long, VBC 154 mV high at tt) must fail the
       headroom row; with it the cascode keeps -31 mV at slow.
   * - R4
     - Holding OUTP at its own operating voltage at 0xFF makes the holding source carry 0 uA.
     - serious
     - Full scale is the change in the held pin's current between 0x00 and 0xFF at one
       voltage.
     - fs bench, and row ``fs_hold``: the figure moves less than 0.1 % when the hold voltage
       moves 50 mV either side.
   * - R5
     - A 100 Ohm tester source passes only 20k/20.1k of each change, most of the walk's
       0.1 LSB.
     - serious
     - Force-and-sense tester (1 Ohm, 50 pF) on OUTP; the element current is read in the same
       run from a 0 V source in each element line of a walk-only top, which keeps working on
       the extracted array and switches.
     - walk bench at 1 Ohm (rows ``walk`` and ``walk_select``, tt). ``make walk-tester`` runs
       the walk at 1 Ohm and 100 Ohm side by side: 0.0009 and 0.080 LSB of error, extracted
       array and switches (run of 2026-12-23, README), so a 100 Ohm tester would use 80 % of the
       row's 0.1 LSB.
   * - R6
     - The kit's Verilog has no supply pins, so write_spice leaves every cell two nodes short.
     - serious
     - Blackbox stubs in the kit's SPICE port order, no fill cells.
     - seqreset bench: the synthesised netlist in ngspice, every output at a rail after reset
       (row ``seq_spice_reset``, tt, slow and fast, and the four range crossings).
   * - R7
     - V(OUTP) - V(OUTN) falls with the code, so a measurement that assumes a rising output
       reports -2 LSB of DNL everywhere.
     - minor
     - The output is V(OUTN) - V(OUTP) in every bench, and the LSB is the signed endpoint fit.
     - measurement tests with rising and falling ramps of known DNL (tests/test_measure.py).
   * - R8
     - A 256-code transient of the whole circuit, run at every corner and sample, takes far
       past 30 minutes.
     - serious
     - The static mismatch rows run the analog core and the latch-drivers as a 256 us transient
       with one element change a code, each sample its own job; the function rows run 38 codes at
       speed; the walk one nominal run at 8 MHz with the sequencer in Icarus. Every transient
       sets its step limit, and every bench is timed.
     - bench times in the README's table of runs.
   * - R9
     - At W/L = 1/13 the unit's sigma(I)/I is 2.3 %, too much for the stretch DNL.
     - serious for the stretch row
     - Unit W 1 um, L 40 um.
     - ``make unit-spread`` runs 300 samples of one unit at tt and slow on the extracted
       array and bias: 0.950 % and 1.024 % (run of 2026-12-25, README).
   * - R10
     - A wide switch leaves VDS of 0.04 to 0.12 V at fast against 4 UT.
     - minor
     - The switch gates swing to VSWH, which tracks the output low level (revision 1), and the
       switches are short.
     - op bench, row ``headroom`` at tt, slow and fast, and at fast with vdd = vddd = 1.08 V in
       ``make crossings``.
   * - R11
     - VBN noise adds coherently at full scale, 0.044 LSB in 500 kHz.
     - minor
     - Budget of 0.05 LSB; an RC filter on VBN if exceeded.
     - model bench: .noise of the bias, array, switches and loads at 0x00, 0x80 and 0xFF,
       integrated from 1 Hz to 500 kHz. It estimates 0.0169, 0.0132 and 0.0169 LSB rms at tt
       with nominal devices (schematic bias and loads, extracted array and switches), so no
       filter is needed.
   * - R12
     - The common-source node sits one VGS below VDDD, so a crossing at VDDD/2 turns both
       switches off.
     - minor
     - The drivers cross high, now 27 to 88 mV below VSWH.
     - step bench: the U8 element line's dip (``cs_dip_mv``) and row ``glitch``.
   * - W1
     - T[4] and T[5] crossed at inreg's test input: the U1 step turns on U2 alone, and the
       walk still reads 0 LSB of error because the row runs nominal devices.
     - serious
     - The walk bench checks at every step that GP is high only for the element under test and
       GN high for every other.
     - row ``walk_select`` (0 steps wrong, tt), with a crossed-element case in the measurement
       tests.
   * - C1
     - With the register clocked from CLKL through a delay cell, a D word launched by a flop on
       the same CLK edge (0.11 to 0.46 ns clock-to-Q) arrives before the register samples, so
       it is taken one cycle early or as a mix of two words.
     - serious
     - The register clocks from the bare CLKL again, and the delay cell now sits on each of the
       nine register outputs, so the latches still close before the code changes.
     - step bench, third part: D moves 0.3 ns after CLK's rising edge and the output after the
       next fall must keep the old code (``hold_mv``, row ``code_hold`` at tt and fast).
   * - C2
     - If the clock gate's enable were the synchronised TEST alone, the walk would read TEST
       through its delay cell as still high on the last gated edge and freeze with TSEL and
       ONEHOT high.
     - serious
     - Already handled: the enable is the synchronised TEST or BUSY or the finished flag, so the
       edge that returns the walk to idle is clocked.
     - ``seqbench`` on the RTL and on the synthesised netlist: TEST dropped in every phase of
       the walk and a fresh walk after each drop (row ``seq_bench``).
   * - C3
     - With long switches in strong inversion the common-source node at slow sits near 0.38 V,
       and a VBC branch of one unit current or of the full IREF leaves the unit or the cascode
       below saturation.
     - serious
     - Already handled: the VBC branch runs at 0.55 to 0.7 uA into its 1u/18u diode.
     - op bench at slow: cascode 65 mV and unit 68 mV above VDSAT.
   * - C4
     - The codes and step benches leave the sequencer out, although its synchroniser and clock
       gate clock on every cycle while TEST is low, so the synthesised netlist never runs at slow
       or fast.
     - serious
     - The power bench now runs the whole IP, and the sequencer's reset bench runs at all three
       corners. codes and step keep the converter level, with T, TSEL and ONEHOT tied to VSS,
       which is what the idle sequencer drives.
     - power bench on ``taffeta``; seqreset at tt, slow and fast (row ``seq_spice_reset``).
   * - C5
     - The common-source nodes differ by 0.15 to 0.21 V across elements, and B0's output
       resistance falls to about 0.41 GOhm at fast (about 0.015 LSB).
     - minor
     - The new switches are sized so every common-source node lies within 20 mV of the unary
       ones. The drawn array's unit output resistance is 2.5 to 3.6 GOhm.
     - row ``unit_rout`` of the array's own sign-off (extracted B0 unit). The model bench reads
       each element's output resistance at OUTP: at fast with nominal devices the lowest is
       7.5 GOhm (U1), and the model carries them into its INL and SFDR.
   * - C6
     - The switch gates alone draw about 2.6 uA at 1 MS/s with the code toggling 0x00 and 0xFF,
       above the plan's 2 uA digital budget.
     - minor
     - The digital budget is read as about 4 uA. The 40 uA row keeps a wide margin.
     - power bench at tt (``idd_ua`` with ``iddd_ua`` printed apart).
   * - C7
     - A ramp sample takes over ten minutes and the walk over twenty, so 16 samples and the walk
       cannot fit a 30 minute CI on 8 cores.
     - minor
     - The ramp runs on the analog core and the latch-drivers only, as a transient with one
       element change per 1 us code; the walk runs once at typical with the sequencer in Icarus.
     - bench times in the README.
   * - S1
     - A unary switch net of 16 fF draws 0.27 pC at a full-scale change: 91 mV of droop on 3 pF,
       and 30 mV more of sag when the code toggles at 1 MS/s.
     - serious
     - Small switches (unary 1 by 1 um), 18 pF of MIM from VSWH to VDDA.
     - step bench prints ``vswh_droop_mv`` at every corner; power bench row ``line_margin`` at
       slow.
   * - S2
     - The weak-inversion cascode needs V_unit + 4 UT + 50 mV, and at slow with toggling the line
       fell to 0.30 to 0.37 V with a 3 pF rail.
     - serious
     - alpha set from operating points at slow and at fast with 1.08 V (0.878 as built, see V5);
       the rail fixed as S1.
     - rows ``headroom`` (tt, slow, fast) and ``line_margin`` (slow).
   * - S3
     - Gates crossing at 0.8 VSWH leave each weak-inversion switch 0.25 % of the element current,
       so the element current stops briefly.
     - minor
     - The output stage crosses 27 to 88 mV below VSWH.
     - step bench: ``cs_dip_mv`` and row ``glitch``.
   * - S4
     - The switch budget still read 4 UT + 30 mV, which fails the 50 mV headroom row.
     - minor
     - Budget restated at ff, 85 C, 1.08 V.
     - op bench at fast with vdd = vddd = 1.08 V (``make crossings``, corner fast_hot_low, and
       ``signoff sim ... op --corner fast --at vdd=1.08 --at vddd=1.08``).
   * - V1
     - The op bench found devices by which terminal is the drain, and an extractor may list
       drain and source either way round, so a switch listed the other way would be missed.
     - serious
     - Both terminal orders are accepted, and the bench fails unless it finds 255 units, 255
       cascodes and 38 switches.
     - tests/test_operating.py, a netlist with a swapped unit, cascode and switch.
   * - V2
     - A clock gate enabled by the synchronised TEST alone would lock the walk on when TEST falls,
       and would keep reset from the walk registers.
     - serious
     - Already handled: the enable is the synchronised TEST or BUSY or the finished flag, and
       every flop has the asynchronous RST_N.
     - row ``walk_exit`` in the transistor walk; seqreset bench after reset.
   * - V3
     - With the exit judged a fixed time after TEST falls, the bound held only because TEST fell
       5 ns after CLK; at 1 ns the check came before the gates moved.
     - minor
     - The gates are judged 10 ns after the fourth falling CLK edge that follows TEST's fall,
       read from the run's own clock.
     - row ``walk_exit``. ``seqbench`` drops TEST in every phase of the walk, clocked at
       1 MHz without cell delays. A sweep of TEST's phase within a clock is not run on
       transistors.
   * - V4
     - 16 ramp samples of 160 s each exceed a 30 minute CI if they run as one job.
     - serious if serial
     - The sign-off runs every sample as its own job.
     - CI times in the README.
   * - V5
     - At ff, 85 C, 1.08 V the B0 switch keeps 70 to 75 mV nominal, but a full scale 8 % high
       with a 3 sigma threshold shift on B0 would leave about 45 mV.
     - minor
     - None yet. The row holds nominal devices; an eighth rail segment would take the slow line
       margin from 72 to about 37 mV.
     - A mismatch run of the op bench at fast with vdd = vddd = 1.08 V (16 samples,
       ``signoff sim signoff/taffeta.toml op --corner fast --samples 16 --at vdd=1.08 --at
       vddd=1.08``, 2026-12-23, extracted array and switches): the smallest margin is 70.4 mV,
       on a switch, with a sigma of 1.98 mV across samples (nominal 74.7 mV), so a 3 sigma
       shift leaves about 68 mV. Rerun on commit 8e7c110 with every analog block extracted
       (2026-12-25): 70.2 mV smallest, sigma 1.85 mV, 69.1 mV at 3 sigma below nominal. Not part
       of CI, because the headroom row holds nominal devices.
   * - V6
     - A walk top generated from the levels has nowhere to put the sense sources if the array
       and switches are extracted as one cell.
     - minor
     - Not a fault here: they are drawn and extracted as two cells whose ports are the element
       lines.
     - walk bench on the extracted array and switches.
   * - V7
     - The 8 us power run covers 2.9 time constants of the rail (2.76 us at slow), so the line
       margin reads about 2 mV high.
     - minor
     - None: the row keeps more than 20 mV above its limit. The run is now 6 us (2.2 time
       constants): 77.1 mV at slow against 73.0 mV from the 8 us run, 4 mV higher.
     - row ``line_margin`` at slow.
   * - P1
     - tt, VDDA 1.32 V, VDDD 1.08 V, PD high: VSWH rises to VDDA, and a driver's output PMOS
       with its gate at the latch's VDDD high leaks through the NMOS stack.
     - serious
     - Two NOR gates per latch-driver hold both output-stage inputs low while PD is high, so
       GP = GN = VSWH and no PMOS on VSWH has its gate at VDDD.
     - rows ``pd_idd_split`` and ``pd_idda_split`` (VDDA 1.32 V, VDDD 1.08 V, tt and fast);
       the planted fault ``pd_hold_left_out`` (NOR gates on VSS in place of HOLD since
       revision 3) must fail ``pd_idda_split``.
   * - P2
     - PD high with CLK at 1 MHz: the clock buffer, register, latches and synchroniser take
       about 0.5 uA from VDDD.
     - serious
     - A latch-based clock gate (sg13g2_lgcp_1) on CLK with PD_N, ahead of the register's
       clock buffer and the sequencer's clock.
     - pd bench: CLK runs at 1 MHz through the power-down window. Since revision 3 the logic's
       supply is switched off in power-down, so the clock gate only keeps a short CLKL pulse
       away when VDDL comes back.
   * - P3
     - slow, PD falls at 0xFF: with VBC held at VSS the reference cascodes stay off while VBN
       charges, VBN overshoots and the units carry up to 2.5 times their current.
     - serious
     - VBC is held above its working level in power-down with its diode opened (MVBCUP,
       MVBCEN), so the reference takes IREF as soon as PD falls (D1 and D2 changed how).
     - rows ``wake`` and ``wake_overshoot`` at tt, slow and fast (pd bench).
   * - P4
     - With the sequencer, register and decoder merged flat, the walk loses either its
       transistor decoder or its simulator.
     - serious
     - The sequencer is a flow block of its own, and the input register and decoder another, whose
       kit cells the flow places and routes without changing. The sequencer's final netlist is
       both its SPICE netlist and the walk's Icarus image, and the register block's final netlist
       is split back into the inreg and decoder subcircuits; the build fails if the flow added,
       removed, resized or rewired a cell.
     - rows ``walk``, ``walk_select`` and ``walk_exit`` on the flows' netlists (IP sign-off), and
       the flow-netlist tests (tests/test_flownet.py).
   * - P5
     - With the VSWH segments in rload, the bias alone has no VSWH drop to measure.
     - minor
     - The bias row reads the replica's current into a held VSWH and IREF's pin voltage; the
       rload rows read the loads and the chain.
     - analog configuration: rows ``replica_current`` and ``iref_pin`` (bias), ``load_match``
       and ``vswh_chain`` (rload), ``gate_cross`` (drivers), on the extracted blocks.
   * - D1
     - ff, 85 C, 1.32 V, PD high with VBC held at VDDD: the 32 reference cascodes and 4 dummies,
       whose drains sit at VSS, draw 17.7 nA of gate current each, 0.64 uA in all.
     - serious
     - A PMOS drop (MVBCDROP, 0.5u/0.5u, diode) ahead of MVBCUP holds VBC one threshold below
       VDDD.
     - rows ``pd_idd`` and ``pd_idda`` at fast.
   * - D2
     - tt, VDDA 1.08 V, VDDD 1.32 V, PD high: VBC at VDDD is above VDDA, so MPOUT conducts
       backwards and 0.33 uA flows from VDDD into VDDA (1.09 uA net at ff, 85 C).
     - serious
     - The same drop keeps VBC below VDDA.
     - row ``pd_idd_reverse`` (VDDA 1.08 V, VDDD 1.32 V, tt); the pd bench refuses a run in
       which VDDA, or both supplies together, take current back.
   * - D3
     - ss, 0 C, 1.08 V, power-up with PD low and 20 us supply ramps: VBC starts at 0 V, so the
       output peaks 28.4 LSB above its settled value (20.5 LSB at sf, 0 C).
     - serious
     - The datasheet requires PD high while the supplies ramp, which makes power-up the
       wake-up that the pd bench measures. A power-on pulse would remove the condition but is
       not built.
     - rows ``wake`` and ``wake_overshoot``; no power-up row with PD low.
   * - T1
     - The pd bench stopped CLK before PD fell. With HOLD clearing only on CLK's second rising
       edge after PD falls, the output would rest at zero, 127.5 LSB from 0xFF, and the bench's
       D moving to 0x00 in power-down assumed a code that revision 3 no longer keeps.
     - serious
     - The wake-up has a deck of its own: it starts in power-down with D at 0xFF throughout,
       and CLK gives three rising edges after PD falls. The datasheet says that the code is not
       kept and that CLK must give two rising edges with D valid after PD falls.
     - rows ``wake`` and ``wake_overshoot`` (wake bench, tt, slow and fast); ``hold_zero`` and
       ``hold_gates`` for the output and the switch gates until HOLD clears.
   * - T2
     - A solver option in the configuration's spice options would also reach the model's
       ``.noise`` runs, which KLU breaks.
     - serious
     - KLU is set in the transient decks only (codes, step, full-scale step, power, pd, wake,
       walk and the ramp, which the agreement bench also runs), and their figure scripts and the
       agreement command refuse a run whose log does not say "Using KLU". The model's deck stays
       on Sparse.
     - a test that the decks which set KLU are exactly the checked ones and that the model's
       block simulations never set it; the model bench at three corners.
   * - T3
     - 150 CPU-minutes are out of reach with the levers as measured (about 215), and the pd
       deck's cost is its clock edges, not its wake-up tail.
     - serious
     - pd is split into a power-down-current deck that starts in power-down and runs three
       clock periods, and a wake deck; both faults on power-down aim at the short deck. KLU is
       in every transient deck. The clock-edge breakpoints are 0.25 ns apart in place of 0.1 ns,
       which holds the step to 0.1 ns across each edge with about a third fewer iterations, and
       codes and power step at most 40 ns between edges (22 % and 6 % fewer iterations), and the
       ramp runs on KLU too. Running both configurations at once timed out the drawn blocks'
       benches, so CI signs them off first, alone.
     - the run-time table of the README from the CI run on commit e2f9cf8: 24.0 minutes and 148
       CPU-minutes on eight cores, so ``ci_time`` left signoff/pending. With the macro's
       configuration and the behavioural model's bench added, the CI run on commit 34f1c86 took
       28.7 minutes and 166 CPU-minutes: within 30 and 180, over the targets of 25 and 150. The
       same decks on a slower host (CI run on commit ee1f6d4) took 35.2 minutes and 206
       CPU-minutes, so ``ci_time`` stands in signoff/pending again.
   * - T4
     - Codes at slow takes about 21 minutes even with the levers, and the faults' reruns follow
       the rows, so one run sets the wall time.
     - serious
     - The lock lists the walk first and the project's rows follow, so the walk starts first.
       The new edge breakpoints nearly halved the walk's time points (43,205 to 23,060), and the
       40 ns limit took 22 % of codes' iterations, so neither deck is split.
     - the run-time table of the README from the CI run on commit e2f9cf8: the walk ran 19.1
       minutes from the start of the IP's sign-off, the codes runs 10.5 to 11.4 minutes, and the
       IP's rows took 19.3 minutes in all; in the CI run on commit 34f1c86 the walk took 19.4
       minutes, the codes runs 11.2 to 11.9 minutes and the IP's rows 20.8 minutes.
   * - G1
     - A wake deck of 45 us that judges the output against its own end can never report more
       than 44 us, so the 100 us row cannot fail, and a bias that never wakes reads 0 us.
     - serious
     - The wake run goes on 110 us after PD falls. Its end must lie near full scale and agree
       within 0.25 mV with its level 5 us earlier, or the bench gives no figure.
     - tests of the wake figures (a run still moving at its end, an output that never wakes);
       row ``wake``.
   * - G2
     - 16 PMOS decaps of 8 by 8 um give 12.2 pF, not 15 pF, and the plan's 1 to 2 pC an edge
       over a few ns droops VDDL by 63 to 153 mV at slow.
     - serious
     - Twenty decaps (15.3 pF at slow, domain bench), 4 um long so that their channels add
       15 Ohm in place of 60.
     - row ``vddl_droop`` at tt, slow and fast (power bench); ``vddl_cap`` at least 15 pF in the
       analog configuration.
   * - G3
     - The CPU budget closes at 173 to 190 CPU-minutes at best, and the HOLD-clearing pulses
       add edges to every clocked converter bench.
     - minor
     - The pulses stay (four edges a run), because without them HOLD would clear inside the
       first measured codes. The budget is the sign-off budget's work.
     - the run-time table of the README (CI run on commit e2f9cf8, 148 CPU-minutes; CI run on
       commit 34f1c86, 166 CPU-minutes with the macro's configuration).
   * - G4
     - With CLK stopped after PD falls, HOLD never clears, and once the bias is up the output
       sits at the switch pairs' offset (about 3 to 4 mV sigma by hand), not at zero. The
       hold_zero row looks only at the first 1.5 us, while VBN is still near VSS.
     - minor
     - The datasheet says the output rests at mid-scale within the switch pairs' offset. The
       hold itself is checked on the switch gates, which do not depend on the bias.
     - row ``hold_gates`` (every switch gate within 2 mV of VSWH until HOLD clears, wake bench,
       three corners).
   * - G5
     - The views of a release (behavioural model, its cocotb bench, the datasheet) follow
       revision 2, where the code returns after power-down.
     - minor
     - The datasheet follows revision 3. The behavioural model follows it too: PD sets its
       HOLD, which clears on CLK's second rising edge after PD falls, the code is lost in
       power-down and the output is zero while PD is high.
     - row ``behave_bench`` (the model's cocotb bench, PD in every phase of the walk, PD before
       HOLD clears and with CLK stopped); planted fault model_walk_swaps_b1_b2.

The review of revision 3 also noted minor points, each now covered: the 38 NOR gates' pull-ups
leak through their off HOLD device once VDDL has collapsed (in ``pd_idd`` at fast);
``pd_hold_left_out`` is planted again against HOLD and aimed at the short pd deck, where it
fails ``pd_idda_split``, and a new fault, ``header_left_on`` (the header's gate on VSS), fails
``pd_idd`` at fast; VDDL's droop is a row on the power bench, whose 0x00/0xFF edges move the most
logic charge; VDDL's rise after PD falls is a row (``vddl_rise``, at most 100 ns), and VDDD's
inrush peak is printed by the wake bench and stated in the datasheet.
