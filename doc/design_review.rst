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
     - access at slow: 5.74 ns. pattern: storage node of row 1, column 0 after WWL falls and at SAE 0.784 and 0.767 V at slow, 3.6 V, and 0.773 and 0.755 V at fs_cold, 3.6 V; weakest signal at SAE 132 and 114 mV. fs_cold at 3.6 V still lost 32 bits then; the pattern there reads every bit since the replica changes of C2 (CI, extracted column, commit f0b9c59).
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
     - pattern at fs_cold: 0 bit errors at 1.6 V, 32 at 3.6 V. Weakest signal at SAE 107 mV (1.6 V) and 114 mV (3.6 V), so the loss at 3.6 V came after SAE. Both now read every bit (CI, extracted column, commit f0b9c59; see C2).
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
     - reads at typical (mode_read_errors)
     - reads at typical (sim, schematic column): no bit lost after either change of mode. The sense amplifiers now precharge their local reference and switch it to VREF_SA in every read, and VREF_SA is 50 and 45 mV above VINT - 0.2 V there (A4).
   * - S3
     - Unselected cells storing 1 conduct onto a discharged bitline until RWL rises, which can
       draw about 325 µA at the fast corner.
     - medium
     - RWL returns high about 1 ns after sense enable, so the current flows only while the
       latches decide.
     - pattern at every corner, VEXT 1.6 and 3.6 V, which reads an array of ones back to back after the checkerboard pair (ones_read_errors, ones_read_bits, ones_read_vint_min)
     - pattern (CI, extracted column, commit f0b9c59): the reads of ones were right at nine of the ten points, lowest VINT during them 1.488 V (fs_cold, 3.6 V); at fs_cold, 3.6 V, the first read after the sixteen writes of ones lost all 16 bits (open, notes/weakest-one-sense-time.md). RWL returns once the latches have decided.
   * - S4
     - The swing budget leaves out the reference error and kickback, and no row checks the sense
       margin at the slow corner.
     - medium
     - Read swing budgeted at 0.32 V, and the pattern bench counts every bit whose signal at sense enable is under 60 mV.
     - pattern at every corner
     - pattern (CI, extracted column, commit f0b9c59): no bit under 60 mV at nine of the ten points; 48 bits at fs_cold, 3.6 V (weakest 21 mV), all read right, in cells written while VINT sagged under a burst of writes (open).
   * - S5
     - A 1 written in limiter mode (VINT 1.49 V) and read in direct mode near 1.79 V gets a faster
       sense enable and a lower signal.
     - medium
     - Sense enable no earlier than a nine-stage chain, and the limiter woken on access so that writes see 1.49 V or more. See C3 and A1.
     - reads at typical (write at VEXT 3.6 V, read at 1.74 V); read_mismatch at slow and fs_cold, outside CI (make mismatch)
     - reads at typical (sim, extracted column): no error. The weakest 1 at slow and fs_cold is still open (C3).

Review of the first cut, the amended read timing and the access-woken limiter
-----------------------------------------------------------------------------

Results below are from the sign-off run named in each row, on the netlist that it names. Rows
still open are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 15 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run
     - Result
   * - C1
     - The first read after CLK has been held low for 10 µs returns 0 on every 1, because the
       replica cells stay selected for writing while CLK is low and fire SAE early.
     - high
     - The replica cells are written by one short pulse in every cycle, from the falling edge of
       CLK or from the replica's trip if a read still waits for it, and the local reference of
       each sense amplifier is precharged to VINT and brought to VREF_SA within every read.
     - reads at typical (pause_read_errors, first_read_errors, refresh_pause_read_errors); the other corners run outside CI (make reads-corners) and are open (reads-corners)
     - reads at typical (CI, extracted column, commit f0b9c59): 0 errors in the first read after power-up and after 10 µs pauses in limiter and direct mode (624 bits in all); refresh at typical (CI, extracted column, commit aff3dbc): 0 of 128 bits after the 100 µs refresh interval, once the stimulus gave the edges after 100 µs their rise time (notes/stimulus-edges-after-100us.md). core_read at slow and fs_cold (sim, schematic): the first read after power-up, back-to-back ones and the 10 µs pause read correctly. reads at the other corners (sim, extracted column, commits 39fb5b6 and 4bdc35b): 0 of 624 bits lost at slow, fast and sf_cold, and refresh 0 of 128 at slow and fs_cold; at fs_cold the first read is right but 24 bits are lost after the pauses and 104 after the mode changes, all ones written at a low VINT (notes/reads-at-other-corners.md). The other corners of reads and refresh are open (reads-corners).
   * - C2
     - A read ends on the falling edge of CLK with fixed delays, so a late decision runs across
       the edge where the precharge turns on.
     - medium
     - The read state ends when all 16 latches have decided (a shared completion line) or on a
       timer from the rising edge; RWL and the precharge return only then.
     - pattern at every corner, reads at typical; access at slow
     - pattern (CI, extracted column, commit f0b9c59): 0 of 512 bits wrong at all ten points and at typical, 3.3 V, though with no margin in one read at fs_cold, 3.6 V, where half the paced step loses it (C5). At commit 3eff9db fs_cold, 3.6 V, had lost 24 bits, in a read whose replica was still being written after a late read and in the first read after a burst of writes. The replica pulse now starts at the falling edge of CLK, and five replica cells instead of six leave time for cells written while VINT sags (notes/pattern-fs-cold-extracted.md, notes/weakest-one-sense-time.md). A thirteen-stage end timer made fs_cold and slow worse and was withdrawn. access at fs_cold (sim, extracted): the three reads end 11.85, 13.57 and 13.63 ns after CLK.
   * - C3
     - A 1 written in limiter mode is read as 0 at the top of direct mode, because the replica
       holds a fresh 1 at the present VINT.
     - high
     - Sense enable no earlier than a nine-stage chain, and the limiter's droop under access held
       near 60 mV so that writes see 1.49 V or more.
     - reads at typical (mode_read_errors); read_mismatch at slow and fs_cold, outside CI (make mismatch)
     - reads at typical (sim, extracted column): 0 mode-change errors, against 96 in the first cut. Open for the weakest 1: read_mismatch (make mismatch, extracted column, commit 129b8dc) loses 23 to 35 of 128 bits in each of ten samples at slow and 49 to 61 in six samples at fs_cold, written at 1.49 V and read at the nominal VINT and at 1.90 V; see notes/weakest-one-sense-time.md.
   * - C4
     - The 1 mA pole pair near 17 MHz leaves 47.9° and, on the kit's other model set, 4.5 dB of
       gain margin.
     - medium
     - Input pair of the error amplifier 4/5 µm and mirror load 4/4 µm, which take most of the
       capacitance off the first-stage output; half the tail fades above about 550 µA. limiter_ac
       prints the gain margin and counts unity crossings.
     - limiter_ac at every corner, 1 µA and 1 mA, VEXT 1.9 and 3.6 V, standby and woken (rows
       phase_margin, gain_margin, unity_crossings)
     - limiter_ac (CI, schematic): worst phase margin 47.1° (fast, 1 mA, VEXT 3.6 V), worst gain margin 15.7 dB (slow, 1 mA, VEXT 3.6 V), one unity crossing in every case; the 180° point lies at least 4.7 times above the 1 mA crossover of 3.2 to 8.3 MHz.
   * - C5
     - The 50 ns maximum step steps over latch decisions, and the default tolerances left the
       first-cut macro at fs_cold in a false 220 µA state after power-up.
     - high
     - A time-step pacer holds the step near 0.1 ns while the latches decide (from the latch clock
       of the first column); the tolerances were chosen by tightening each once
       (notes/numerical-settings.md).
     - sweeps/numerics.py on pattern and standby; burst at two tolerance settings
     - pattern at fs_cold, VEXT 3.6 V, first-cut circuits: 32 bit errors at the 50 ns step, none with the pacer, for 15.1 against 14.7 CPU-minutes. standby at fs_cold: 12.342 µA, and 12.346 µA at reltol = 1e-4. Final read path (sim, extracted column, commit 67425d2): pattern at slow, VEXT 3.6 V, reads every bit at half the paced step (weakest 80.9 against 81.6 mV); at fs_cold, VEXT 3.6 V, the half step loses the read at 420 ns, a timeout-started read that races the end timer, where the signed-off step reads every bit. Same path, commit 39fb5b6: trtol = 1 and reltol = 1e-4 both read every bit at slow, VEXT 3.6 V (weakest 85.9 mV), and both lose the eight ones of the read at 960 ns at fs_cold, VEXT 3.6 V, so the pattern row there is taken as missed although CI passes it. Open (numerics-final).
   * - C6
     - Retention was a rate extended a thousand times, with a sense time from the plan.
     - medium
     - The retention bench holds the written levels until the read signal reaches its threshold,
       with the sense time taken from the core's own replica path in the same command.
     - retention at fast, VEXT 1.6 and 3.6 V, three mismatch samples
     - retention (CI, extracted column, commit f0b9c59): 24.7 to 24.9 ms at fast, VEXT 1.6 V, and 20.0 to 20.5 ms at VEXT 3.6 V, three mismatch samples each.
   * - C7
     - A macro run holds about 1.8 GB, and the extracted column adds nodes.
     - medium
     - The reads of ones follow the pattern in its macro run, the first read after power-up, the
       pauses, the mode changes, a March sequence, continuous access through both switching
       points and the refresh interval share one macro run (reads), and the peak memory of a run
       with the extracted column is checked.
     - pattern at every corner; reads at typical
     - A macro run with the extracted column holds 2.33 GB (pattern runs of `signoff sim`, nine at once in 21 GB; largest process of the clean-clone CI run at commit f0b9c59: 2.34 GB). The first read after power-up, the pauses and the mode changes share one macro run; the refresh interval runs beside it.
   * - C8
     - The first burst after standby pulls VINT to 1.45 V, and the pattern at fs_cold loses 200
       bits from the true standby state.
     - high
     - The limiter is woken by the first clock edge after an idle (vint_wake).
     - burst at every corner, two tolerance settings, and 10 mismatch samples; pattern at every
       corner (vint_write_min, vint_pattern_min)
     - burst (CI, commit f0b9c59): lowest VINT 1.5008 V (fast, VEXT 1.9 V), the worse of both tolerance settings; 10 mismatch samples at typical: standby VINT 1.536 to 1.557 V. pattern (CI, extracted, commit f0b9c59): lowest VINT 1.487 V and lowest during writes 1.4905 V (fs_cold, 3.6 V).
   * - A1
     - The weakest 1 (written at VINT 1.49 V, read at 1.90 V) needs 6 ns of bitline at slow.
     - high
     - Droop under access held near 60 mV; sense enable bounded below by a fixed chain.
     - read_mismatch at slow and fs_cold (written at 1.49 V, read at 1.49 and 1.90 V), outside CI (make mismatch)
     - Open, as in C3: the weakest 1 needs about 4.8 ns after RWL at slow and about 10 ns at fs_cold, while the replica fires earlier at high VINT.
   * - A2
     - A self-timed read needs an upper bound, or a weak 1 runs the read into the next cycle.
     - high
     - A timer from the rising edge forces SAE and ends the read.
     - core_read at slow and fs_cold; access at slow
     - access at fs_cold (sim, extracted): reads end by 13.63 ns. access at slow (CI, extracted, commit f0b9c59): Q 10.59 ns after CLK, against 8 ns, because the drawn sense amplifier is slow (notes/access-slow-extracted-sense-enable.md); open.
   * - A3
     - Precharge and RWL still followed the clock.
     - high
     - PCB and RPH follow the read state, which ends on completion or on the timer.
     - pattern at every corner, reads at typical
     - pattern (CI, extracted, commit f0b9c59): the read state, not the clock, ends every read; no bit lost at any of the ten points.
   * - A4
     - A fixed ratio gives VINT - 0.227 V at 1.88 V, which eats the weakest 1's margin.
     - medium
     - Ratio 0.884, exact near 1.75 V: -20 mV at 1.90 V, +20 mV at 1.55 V, +38 mV at 1.40 V. No
       ratio of VINT meets 20 mV over the whole range.
     - reads (direct_ref_error_mv, limiter_ref_error_mv)
     - reads at typical (sim, extracted column): VREF_SA 111 mV above VINT - 0.2 V at the first read after the change to direct mode and 70 mV above after the change back (50 and 45 mV on the schematic column). A reference that subtracts VREF / 6 from VINT (cir/sa_ref_vref.sp, its block bench at five corners, schematic) is within 20 mV at every corner and VINT except slow at 1.40 V (+20.9 mV), but it is not wired in. Open: VREF must reach the core (notes/reference-ratio-range.md).
   * - A5
     - A read state that powers up set leaves the precharge off and one RWL low.
     - medium
     - The read state is cleared while VINT comes up and by the timer.
     - reads at typical (first_read_errors)
     - reads at typical (sim, extracted column): the first read after power-up is right. core_read at slow and fs_cold (sim, schematic): right.
   * - W1
     - More second-stage bias alone moves the pass gate by only some 50 mV.
     - high
     - The wake adds 5.4 µA to the first stage's tail, which raises the error amplifier's gain,
       and 8.1 µA to the second stage's sink.
     - burst at every corner
     - burst (sim, schematic): lowest VINT 1.501 to 1.519 V over the five corners, with the wake 2.1 to 5.0 ns after the first edge.
   * - W2
     - The decap carries three times the planned charge, and continuous reads of ones draw
       about 210 µA.
     - high
     - The wake is in place within a few ns of the first edge; supply_sweep steps to 250 µA.
     - burst (t_wake_ns); supply_sweep at every corner
     - supply_sweep (sim, schematic) with 250 µA steps: lowest VINT 1.445 V (typical).
   * - W3
     - A woken loop with more gain fails the phase margin at 1 mA.
     - high
     - limiter_ac runs standby and with the wake held on; the wake fades above about 550 µA.
     - limiter_ac at every corner
     - limiter_ac (sim, schematic), both states: worst phase margin 47.1°, worst gain margin 15.7 dB, one unity crossing.
   * - W4
     - An active limiter beside the standby one would wind it up.
     - high
     - No second limiter: the wake changes the one loop's bias, so nothing can wind up.
     - burst (back to standby after the last edge)
     - burst (sim, schematic): back to standby 1.9 to 5.6 µs after the last edge.

Second read path
----------------

The read path was replaced as one piece: VREF enters the core, sa_ref makes VREF_SA = VINT − VREF/10
and the replica write level VW from it, sense enable comes from four replica cells written at VW
and a continuous two-stage detector, and a 24-device latch comparator sits at the column's pitch.
The macro holds 2,197 MOSFETs against 2,566 before (the core 2,094 against 2,463). Figures are
from ``signoff sim`` runs on the extracted column unless a row names the CI run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 15 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run
     - Result
   * - P1
     - A replica tracks the corner but not the weakest of 256 cells, so a trip for the mean cell
       leaves the 3-sigma-weak cell short of 60 mV.
     - high
     - Four replica cells written at VW on four column loads; the detector trips at
       VINT − 2.25 VREF/10, where a cell carrying 0.70 of the mean current still has 69 mV past
       VREF_SA; a backstop timer fires SAE and an end timer ends the read.
     - read_mismatch at slow and fs_cold, 10 samples (CI row read_mismatch_errors)
     - Samples 1 and 2 (sim, extracted columns, new amplifier): 0 of 18 bits lost at slow, 5 and 7 of
       18 at fs_cold, every one a weakest 1 read as 0, because the replica never trips there and the
       backstop fires 8.9 to 11.6 ns after the edge (notes/read-timers-over-vint.md). Open.
   * - P2
     - At a change to limiter mode under continuous access no idle wakes the limiter, and writes
       fall below 1.49 V.
     - high
     - The wake timer is held empty while DCE is low, so the wake fires as DCE rises whether or not
       the clock runs; the switching bench runs continuous access through both switching points,
       and supply_sweep holds 300 µA through each change of mode.
     - switching (rise_access_vint_write_min, fall_access_vint_write_min); supply_sweep at every
       corner
     - supply_sweep with the held load (sim): lowest VINT 1.4437 V (sf_cold) to 1.5062 V (fs_cold),
       from 1.3833 V at slow before the wake change. switching at typical (sim, commit 4825af7):
       lowest write VINT 1.4953 V through the rising point and 1.463 V through the falling point,
       where the limiter runs out of loop gain near dropout
       (notes/write-floor-at-switching-points.md). Open.
   * - P3
     - The replica's detector was in neither the margin nor the access budget.
     - medium
     - A continuous comparator with a 4/1 µm resistor-loaded input pair (sigma near 3 mV) and a
       mirror-loaded second stage; its trip level carries the margin for the weak cell.
     - access at slow; read_mismatch
     - access at slow: 13.9 ns against 8 ns, every read fired by the backstop. A replica cell written
       at VW holds about 0.70 V at slow and moves its bitline 27 mV/ns, so its trip needs about
       11.5 ns after RWL; the largest cell that fits the pitch would give about 9.3 ns by hand
       (notes/access-slow-cell-current.md). Open.
   * - P4
     - A change to direct mode inside a read lifts VINT and VREF_SA but not the bitlines, so a 0
       reads as 1.
     - medium
     - dce_hold passes the detector's DCE to the switch and the limiter only while the core's BUSY
       is low (level-shifted latch, all g5v0d10v5 devices, no static current).
     - dce_hold block deck at slow and fast; switching (continuous access through both switching
       points)
     - dce_hold (block deck, sim): DCE held while BUSY is high and passed 1.2 to 3.7 ns after BUSY
       falls, 0.2 to 1 nA static. switching at typical (sim, commit 4825af7): 0 of 848 bits lost
       through both points. The delay in a macro run against the 17 ns budget has not been measured
       (dce-read-gating, open).
   * - P5
     - VEXT held at 1.72 V, typical: 0s read as 1.
     - high
     - Pacer gated by the read state, not SAE, which left the comparator and SAE edge to coarse
       steps.
     - pattern_hold, typical
     - 0 of 512 bits, SAE rising in 0.41 to 0.46 ns (CI).
