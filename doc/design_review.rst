Design review
=============

The plan of the macro was reviewed before design by readers who had only the requirements and the
plan. Each finding below is a failing case that they showed. The table gives the fix that went
into the circuit and the run that covers it, with the result that run gave on the schematic.
Figures are from ``signoff sim signoff/edram.toml BENCH --corner CORNER`` unless stated.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 15 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run
     - Result
   * - R1
     - At the change from direct to limiter mode VINT is left near 1.8 V, a series limiter only
       sources current, and its amplifier has wound up against its rail, so VINT settles in 20 to
       60 µs and sags when a load arrives.
     - high
     - Anti-windup clamp on the pass gate while DCE is low, and a takeover sink of about 100 µA
       while VINT is above target after DCE rises.
     - startup (10 µs ramp) at typical, fast and fs_cold; supply_sweep
     - @R1@
   * - R2
     - A 1 µA to 1 mA step needs more pass-gate swing than the loop has, so VINT falls below 1.40 V.
     - high
     - supply_sweep steps 1 µA to 200 µA, which covers continuous access. 1 mA is a static load
       for the phase margin row.
     - supply_sweep at typical and slow
     - @R2@
   * - R3
     - A weak 1 at the slow cold corner drops when the read channel forms, and a minimum-length
       read device never turns on, so the bitline swing is missing.
     - high
     - Read device L = 0.35 µm, MIM storage capacitor of about 22 fF, reference VREF_SA tracking
       VINT at VINT - 0.2 V, made only during reads.
     - access at slow; pattern at slow and fs_cold, VEXT 1.6 and 3.6 V
     - @R3@
   * - R4
     - A rising point at 1.84 V plus the detector delay at 0.2 V/µs lets VINT reach about 1.91 V.
     - medium
     - Rising point budgeted at 1.80 V at every corner and mismatch sample.
     - detector (vext_rise_v) and supply_sweep (vint_max_v); switch_rise_mismatch
     - @R4@
   * - R5
     - The divider tap pole and the Miller-resistor pole leave 36 to 47° at 1 mA.
     - medium
     - MIM feed-forward capacitor across the upper divider leg, Miller-resistor pole above 60 MHz.
     - limiter_ac at 1 mA, VEXT 1.9 and 3.6 V, every corner
     - @R5@
   * - R6
     - ngspice's default gmin leaks about 1 pA from the storage node, which would set retention.
     - medium
     - Retention bench at gmin = 1e-15 S, with the decay rate printed beside a hand estimate.
     - retention at fast
     - @R6@
   * - R7
     - Access starting from standby drops VINT to 1.36 to 1.39 V at the fast corner, because the
       second stage has only its standby current to move the pass gate.
     - high
     - Load-adaptive bias of the second stage from a 1/300 replica of the pass current.
     - pattern at fast and VEXT 3.6 V; supply_sweep at every corner; limiter_ac at 1 µA and 1 mA
     - @R7@
   * - R8
     - The fs section has the slowest NMOS, while an inverter chain is fast at 0 C, so a sense
       enable timed at ss fires too early at fs, 0 C.
     - medium
     - Corner fs_cold added, and sense enable timed against the bitline there.
     - pattern at fs_cold, VEXT 1.6 and 3.6 V
     - @R8@
   * - R9
     - StrongARM kickback pulls the floating bitline down and moves the decision point by
       55 to 65 mV.
     - medium
     - Latch inputs isolated from the bitline, and the shift of the decision point budgeted under
       10 mV.
     - sa_kick at every corner; retention at fast
     - @R9@
   * - R10
     - A write burst returns about 100 fC a cycle into VPARK against a 0.3 µA generator, so VPARK
       drifts towards 0.5 V.
     - low
     - A sink in wbl_park while WEN is high, and the park capacitor sized from its C-V curve at
       0.25 V.
     - pattern at every corner (vpark_max_v); retention at fast
     - @R10@

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 15 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run
     - Result
   * - S1
     - Refresh only in idle cycles starves rows under continuous access, and a refresh made of a
       read and a later write can overwrite a word that the host wrote in between.
     - high
     - The refresh sequencer gets a ready and stall handshake with the host: a refresh read and
       its rewrite are one indivisible step, refresh is forced before each row's deadline, and
       the host's read data is held apart from the refresh data.
     - logic_bench, with continuous host accesses and a host write to the row being refreshed
     - not built yet (pending as refresh-sequencer)
   * - S2
     - A reference held from direct mode is stale after the change to limiter mode, so stored 0s
       read as 1.
     - high
     - The hold capacitor of VREF_SA is a MIM capacitor to VINT, so the held level follows VINT.
     - a read straight after each change of mode
     - @S2@
   * - S3
     - Unselected cells storing 1 conduct onto a discharged bitline until RWL rises, which can
       draw about 325 µA at the fast corner.
     - medium
     - RWL returns high about 1 ns after sense enable, so the current flows only while the
       latches decide.
     - pattern at fast, all ones, continuous reads
     - @S3@
   * - S4
     - The swing budget leaves out the reference error and kickback, and no row checks the sense
       margin at the slow corner.
     - medium
     - Read swing budgeted at 0.32 V, and the bitline-to-reference signal at sense enable printed.
     - pattern at every corner
     - @S4@
   * - S5
     - A 1 written in limiter mode (VINT 1.49 V) and read in direct mode near 1.79 V gets a faster
       sense enable and a lower signal.
     - medium
     - Sense enable timed for that case, and a write, rail move and read added to the benches.
     - a write at VEXT 3.6 V and a read at VEXT 1.79 V
     - @S5@
