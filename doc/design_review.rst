Design review
=============

The plan was reviewed before design work by readers who had only the specification and the
plan, and who worked concrete failing cases through it (R1 to R12). A second reading of the plan
added the case marked W1. The changes made during the first cut (the code delay in the input
register, the sequencer on CLK's falling edge, the converter level, the ramp in time, the walk at
8 MHz and the switch sizes) were reviewed the same way by a reader given only the specification
and the changed plan (C1 to C7). The table keeps each finding, its severity, the fix and the test
or run that covers it. A finding whose test is not built yet says so.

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
       below 1 mV until CLK falls (row ``code_race``, tt and fast).
   * - R2
     - TEST falls during the unary walk and ONEHOT outlives TSEL, so firmware's code is decoded
       one-hot (19 LSB instead of 195).
     - serious
     - onehot = ONEHOT and TSEL, registered in inreg; TSEL and ONEHOT come from one register
       of the sequencer; TEST falling ends the walk within three clocks.
     - Not covered in the project yet. The self-checking sequencer bench (TEST dropped in every
       phase, short pulses) and a transistor walk with TEST falling mid-walk are not built.
   * - R3
     - A cascode leaving saturation over the top quarter at slow gives 2.7 LSB of INL that
       nominal DNL, full scale and settling all miss.
     - serious
     - The function rows hold INL at every corner over codes that span the range, and the
       project row ``headroom`` holds VDS - VDSAT of every conducting switch, cascode and unit.
     - codes bench at tt, slow and fast; op bench at all three corners. The planted fault that
       raises VBC by 150 mV is not built yet.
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
     - Force-and-sense tester (1 Ohm, 50 pF) on OUTP; the element current is probed in the
       same run.
     - walk bench at 1 Ohm (built; its transistor run stops in ngspice at 1.5 us and is on the
       pending list, see the design notes). The 100 Ohm comparison run is not made yet, and the
       probe on the extracted netlist waits for the layout.
   * - R6
     - The kit's Verilog has no supply pins, so write_spice leaves every cell two nodes short.
     - serious
     - Blackbox stubs in the kit's SPICE port order, no fill cells.
     - seqreset bench: the synthesised netlist in ngspice, every output at a rail after reset
       (row ``seq_spice_reset``) and the B0 step of the walk.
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
     - Static mismatch rows use the analog core alone as a DC sweep, the function rows 38 codes at
       speed, the walk one nominal run at 8 MHz. Every bench is timed once.
     - bench times in the README's table of runs.
   * - R9
     - At W/L = 1/13 the unit's sigma(I)/I is 2.3 %, too much for the stretch DNL.
     - serious for the stretch row
     - Unit W 1 um, L 40 um.
     - ``make unit-spread`` runs 300 samples of one unit at tt and slow (results in the
       README).
   * - R10
     - A wide switch leaves VDS of 0.04 to 0.12 V at fast against 4 UT.
     - minor
     - Longer switches.
     - op bench at fast. VDS clears 4 UT + 30 mV, but VDS - VDSAT misses the project's 50 mV
       (design notes, three attempts).
   * - R11
     - VBN noise adds coherently at full scale, 0.044 LSB in 500 kHz.
     - minor
     - Budget of 0.05 LSB; an RC filter on VBN if exceeded.
     - Not covered yet: the model bench with .noise is not built.
   * - R12
     - The common-source node sits one VGS below VDDD, so a crossing at VDDD/2 turns both
       switches off.
     - minor
     - The drivers cross near 0.8 VDDD.
     - latch-driver block run: 0.82 VDDD at tt, 0.85 at slow, 0.80 at fast. The step bench
       prints the U8 element line's dip (``cs_dip_mv``).
   * - W1
     - T[4] and T[5] crossed at inreg's test input: the U1 step turns on U2 alone, and the
       walk still reads 0 LSB of error because the row runs nominal devices.
     - serious
     - The walk bench checks at every step that GP is high only for the element under test and
       GN high for every other.
     - row ``walk_select`` (0 steps wrong), with a crossed-element case in the measurement
       tests, which passes. The transistor walk stops in ngspice at 1.5 us, before the first
       element step, so the row has no figure yet and is on the pending list.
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
     - RTL run in Icarus with TEST dropped in every phase (not in the project yet); the
       self-checking sequencer bench is not built.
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
     - None yet. The switch sizing note gives B0 1.19 GOhm at fast, and the figures disagree.
     - Not covered: the model bench, which will report each element's output resistance, is not
       built.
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
     - The ramp runs on the analog core with the switch gates driven by the bench (the decoder
       and latch-drivers only set the gates to the rails in a static transfer), as a DC sweep
       with eight points between codes (about 1 minute a sample). The walk runs once at typical.
       These bench changes were not given a separate review.
     - bench times in the README, where the CI time over 30 minutes is recorded.
