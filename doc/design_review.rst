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
     - startup, 10 µs ramp: settled 6.83 µs after the ramp at typical (peak VINT 1.772 V), 3.09 µs at fast (1.762 V), 6.09 µs at fs_cold (1.777 V). supply_sweep: lowest VINT in the 200 µA step 1 µs after DCE rises 1.481 to 1.497 V over the five corners.
   * - R2
     - A 1 µA to 1 mA step needs more pass-gate swing than the loop has, so VINT falls below 1.40 V.
     - high
     - supply_sweep steps 1 µA to 200 µA, which covers continuous access. 1 mA is a static load
       for the phase margin row.
     - supply_sweep at typical and slow
     - supply_sweep: lowest VINT 1.470 V at typical and 1.487 V at slow, 1.466 V at worst (fs_cold), against 1.40 V. The load-step sweep for the datasheet is not run yet.
   * - R3
     - A weak 1 at the slow cold corner drops when the read channel forms, and a minimum-length
       read device never turns on, so the bitline swing is missing.
     - high
     - Read device L = 0.35 µm, MIM storage capacitor of about 22 fF, reference VREF_SA tracking
       VINT at VINT - 0.2 V, made only during reads.
     - access at slow; pattern at slow and fs_cold, VEXT 1.6 and 3.6 V
     - access at slow: 5.74 ns. pattern: storage node of row 1, column 0 after WWL falls and at SAE 0.784 and 0.767 V at slow, 3.6 V, and 0.773 and 0.755 V at fs_cold, 3.6 V; weakest signal at SAE 132 and 114 mV. fs_cold at 3.6 V still loses 32 bits (open in signoff/pending).
   * - R4
     - A rising point at 1.84 V plus the detector delay at 0.2 V/µs lets VINT reach about 1.91 V.
     - medium
     - Rising point budgeted at 1.80 V at every corner and mismatch sample.
     - detector (vext_rise_v) and supply_sweep (vint_max_v); switch_rise_mismatch
     - detector: highest rising point 1.753 V (slow), 1.767 V over 10 mismatch samples. supply_sweep: highest VINT 1.778 V (slow).
   * - R5
     - The divider tap pole and the Miller-resistor pole leave 36 to 47° at 1 mA.
     - medium
     - MIM feed-forward capacitor across the upper divider leg, Miller-resistor pole above 60 MHz.
     - limiter_ac at 1 mA, VEXT 1.9 and 3.6 V, every corner
     - limiter_ac: lowest margin 47.9° (slow, 1 mA, VEXT 3.6 V), 49.3° at sf_cold and 50.5° at fs_cold.
   * - R6
     - ngspice's default gmin leaks about 1 pA from the storage node, which would set retention.
     - medium
     - Retention bench at gmin = 1e-15 S, with the decay rate printed beside a hand estimate.
     - retention at fast
     - retention at fast: decay of a stored 1 9.18 mV/ms against 9.22 mV/ms estimated from the PDK currents; retention 18.8 ms at worst.
   * - R7
     - Access starting from standby drops VINT to 1.36 to 1.39 V at the fast corner, because the
       second stage has only its standby current to move the pass gate.
     - high
     - Load-adaptive bias of the second stage from a 1/300 replica of the pass current.
     - pattern at fast and VEXT 3.6 V; supply_sweep at every corner; limiter_ac at 1 µA and 1 mA
     - pattern at fast, VEXT 3.6 V: lowest VINT 1.479 V. Lowest over every pattern run 1.454 V (typical, 3.6 V). limiter_ac at 1 µA: at least 63.3°.
   * - R8
     - The fs section has the slowest NMOS, while an inverter chain is fast at 0 C, so a sense
       enable timed at ss fires too early at fs, 0 C.
     - medium
     - Corner fs_cold added, and sense enable timed against the bitline there.
     - pattern at fs_cold, VEXT 1.6 and 3.6 V
     - pattern at fs_cold: 0 bit errors at 1.6 V, 32 at 3.6 V (open). Weakest signal at SAE 107 mV (1.6 V) and 114 mV (3.6 V), so the loss at 3.6 V comes after SAE.
   * - R9
     - StrongARM kickback pulls the floating bitline down and moves the decision point by
       55 to 65 mV.
     - medium
     - Latch inputs isolated from the bitline, and the shift of the decision point budgeted under
       10 mV.
     - sa_kick at every corner; retention at fast
     - sa_kick: largest shift 8.3 mV (slow); 3.2 to 5.6 mV at the other corners.
   * - R10
     - A write burst returns about 100 fC a cycle into VPARK against a 0.3 µA generator, so VPARK
       drifts towards 0.5 V.
     - low
     - A sink in wbl_park while WEN is high, and the park capacitor sized from its C-V curve at
       0.25 V.
     - pattern at every corner (vpark_max_v); retention at fast
     - pattern: highest VPARK 0.333 to 0.372 V over the eleven runs (0.372 V at fs_cold, 1.6 V). retention runs from the real wbl_park.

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
     - mode_read at typical
     - mode_read at typical: the reference is 15 mV low at the first read after the change to direct mode and 8 mV low after the change back. The run still loses 96 bits, for the reason of S5.
   * - S3
     - Unselected cells storing 1 conduct onto a discharged bitline until RWL rises, which can
       draw about 325 µA at the fast corner.
     - medium
     - RWL returns high about 1 ns after sense enable, so the current flows only while the
       latches decide.
     - ones_read at every corner, VEXT 1.6 and 3.6 V
     - ones_read: lowest VINT 1.453 V (typical, 3.6 V) over every corner at 1.6 and 3.6 V. fs_cold at 1.6 V loses one word (open).
   * - S4
     - The swing budget leaves out the reference error and kickback, and no row checks the sense
       margin at the slow corner.
     - medium
     - Read swing budgeted at 0.32 V, and the pattern bench counts every bit whose signal at sense enable is under 60 mV.
     - pattern at every corner
     - pattern: no bit under 60 mV at sense enable at any corner; weakest 107 mV (fs_cold, 1.6 V).
   * - S5
     - A 1 written in limiter mode (VINT 1.49 V) and read in direct mode near 1.79 V gets a faster
       sense enable and a lower signal.
     - medium
     - None yet. A write in limiter mode, a move of VEXT and a read at the top of direct mode were added to the benches, and they show the fault.
     - mode_read at typical (write at VEXT 3.6 V, read at 1.74 V)
     - mode_read at typical: 96 bit errors, all ones written in limiter mode and read at VINT 1.64 to 1.76 V. Open in signoff/pending: SAE is timed by a replica holding a fresh 1.
