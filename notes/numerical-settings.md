# Time step and tolerances of the macro benches

The macro benches ran with a 50 ns maximum step and the default tolerances, and both decided bits. The pattern at fs_cold, VEXT 3.6 V, lost 32 bits at that step (rerun here: 32 bits, 14.7 CPU-min, first-cut circuits) although the signal at SAE was at least 114 mV, and with the first-cut limiter the default tolerances left the macro after power-up in a false state that drew 220 uA from VEXT.

Cause: with a coarse maximum step the simulator can take one step across a latch decision that starts from near balance, where the truncation-error estimate sees only slow derivatives, and land on the wrong side.

Fix: each macro deck includes bench/pacer.inc, a sine on an isolated node whose truncation error holds the step to about 0.1 ns (1.6 GHz; at most 0.13 ns measured on a test deck) while SAE is high. A voltage-controlled source copies SAE to the pacer's gate and loads nothing. Power-up, writes and pauses keep the coarse step. The pacer cost little: 15.1 against 14.7 CPU-min for the pattern at fs_cold, VEXT 3.6 V, on the first-cut circuits, which then read all 512 bits. A pacer running through every cycle read the same and cost 28.5 CPU-min.

## Pacer gated by the latch clock

The pacer's sine is now switched by a step function of its gate instead of a tanh, and the pattern, reads, refresh and standby decks gate it with the latch clock of the first column (xcol0.xsa_clk in the extracted column) instead of SAE. The latches decide only after that clock rises, and the extracted sense amplifier raises it some 1.5 to 2.7 ns after SAE, so the paced window is shorter. On the first 32 cycles of the pattern at typical the run took 11 % less analysis time, no bit changed and every Q edge moved by at most 0.13 ns (notes/pattern-cpu-time.md). access and read_energy keep the gate on SAE.

## Tightening once more

`python3 sweeps/numerics.py BENCH --deck bench/BENCH.sp --corner CORNER [--at vdd=V] --settings NAME` reruns a bench in a copy of the project with one setting tightened: half_step (pacer at 3.2 GHz), trtol (trtol = 1 against the default 7) or reltol (1e-4 against 1e-3). `make numerics` runs all of them for the pattern and the read sequence at slow and fs_cold.

| Bench, corner | Circuits | Setting | Result | Analysis time |
|---|---|---|---|---|
| pattern, slow, 1.6 V | first cut, schematic column | base | 0 errors, weakest 187.12 mV, VINT 1.5905 to 1.5999 V | 778 s |
| pattern, slow, 1.6 V | first cut, schematic column | half_step | 0 errors, weakest 187.12 mV, VINT 1.5905 to 1.5999 V | 796 s |
| pattern, slow, 1.6 V | first cut, schematic column | trtol | 0 errors, weakest 185.33 mV, VINT 1.5906 to 1.5999 V | 1950 s |
| pattern, fs_cold, 3.6 V | first cut, schematic column | reltol | did not finish within signoff's 30-minute limit | |
| standby, fs_cold, 3.6 V | access-woken limiter, first-cut core | base | 12.342 uA, VINT 1.5484 V | 300 s |
| standby, fs_cold, 3.6 V | access-woken limiter, first-cut core | reltol | 12.346 uA, VINT 1.5483 V | 666 s |

The weakest signal at SAE is taken at the rising edge of SAE, before the pacer starts, so the half step does not move it. With the access-woken limiter the macro leaves power-up at fs_cold in its true standby state (12.3 uA) under the default tolerances, and reltol = 1e-4 agrees to 4 nA. The burst bench runs each corner at both tolerance settings and prints the worse.

The settings kept are therefore the pacer at 1.6 GHz while SAE is high, the 50 ns maximum step elsewhere, and the default trtol and reltol. trtol = 1 costs 2.5 times the CPU time and reltol = 1e-4 more than that, which CI cannot carry on every macro run.

## Final read path, extracted column

`python3 sweeps/numerics.py pattern --deck bench/pattern.sp --corner CORNER --at vdd=3.6 --settings SETTING` on commit 67425d2 (replica pulse from the clock's fall, five replica cells, pacer on the first column's latch clock). The base row is the clean-clone CI run at commit f0b9c59, which has the same circuits and pattern deck.

| Bench, corner | Setting | Bit errors | Reads of ones | Weakest signal, bits under 60 mV |
|---|---|---|---|---|
| pattern, fs_cold, 3.6 V | base | 0 | 16 | 21.00 mV, 48 |
| pattern, fs_cold, 3.6 V | half_step | 16 | 16 | 20.59 mV |
| pattern, slow, 3.6 V | base | 0 | 0 | 81.55 mV, 0 |
| pattern, slow, 3.6 V | half_step | 0 | 0 | 80.89 mV, 0 |
| pattern, fs_cold, 3.6 V | trtol | 8 | 16 | 21.82 mV, 40 |
| pattern, slow, 3.6 V | trtol | 0 | 0 | 85.87 mV, 0 |
| pattern, fs_cold, 3.6 V | reltol | 8 | 16 | 22.36 mV, 40 |
| pattern, slow, 3.6 V | reltol | 0 | 0 | 85.93 mV, 0 |

At fs_cold, VEXT 3.6 V, the half step lost the whole read at 420 ns: Q kept the word of the read before, which is the race of a timeout-started read against the end timer that notes/pattern-fs-cold-extracted.md describes. The signal at SAE moved by 0.4 mV, so the bits are decided alike, but whether the latches finish before the end timer ends that read depends on the step. The pattern row at fs_cold, VEXT 3.6 V, is therefore met at the signed-off settings with no margin in that read, and it is listed as numerics-final in signoff/pending until a faster sense amplifier takes the race away.

With trtol = 1 (commit 39fb5b6, same circuits, about 5,600 s of analysis a run with four runs sharing the machine, against 1,797 s at fs_cold and 2,203 s at slow in the CI run at commit aff3dbc) the pattern at fs_cold, VEXT 3.6 V, lost the eight ones of the read at 960 ns (read as 0), a different read from the one that the half step lost, and the first read of the array of ones as at the signed-off settings. At slow, VEXT 3.6 V, it read every bit. reltol = 1e-4 (same commit, about 6,500 s of analysis a run) gave the same bits as trtol = 1 at both corners. So at fs_cold, VEXT 3.6 V, whether the weakest ones are read in time depends on the numerical settings: the half step loses one read, and trtol = 1 and reltol = 1e-4 both lose another. The two tighter tolerances agree with each other and not with the signed-off settings, so the pattern row at fs_cold, VEXT 3.6 V, is taken as missed by 8 bits, although CI's run at the signed-off settings passes it. It stays listed as numerics-final, with the weakest-1 timing of notes/weakest-one-sense-time.md as its cause.

Not run: the read sequence at slow and fs_cold at tightened settings.

## Maximum step of the supply benches

supply_sweep held the step to 10 ns over its 60 us, and startup to 20 ns over up to 130 us, although
the macro is idle in both and the truncation-error control sets the step through every edge. Each
run took 4 to 13 CPU-minutes, about 90 CPU-minutes over the five corners in CI.

Fix: 50 ns for supply_sweep and 100 ns for startup. Compared at typical (`signoff sim`, extracted
column, same deck otherwise):

| Bench | Maximum step | Result | Wall time, one thread, loaded machine |
|---|---|---|---|
| supply_sweep | 10 ns | VINT 1.4459 to 1.7691 V | 593 s |
| supply_sweep | 50 ns | VINT 1.4470 to 1.7713 V | 213 s |
| startup, 10 us ramp | 20 ns | 8.33 us | 258 s |
| startup, 10 us ramp | 100 ns | 8.37 us | 110 s |
| startup, 100 us ramp | 20 ns | settled at the end of the ramp | 756 s |
| startup, 100 us ramp | 100 ns | settled at the end of the ramp | 184 s |

The coarser step reads the lowest VINT of the sweep 1.1 mV higher, against 46 mV of margin to
the 1.40 V limit, and the settling time 0.04 us longer.

## Device bypass

`.option bypass=1` was tried on the first ten cycles of the pattern (typical, extracted column):
217 s of analysis against 233 s, with more Newton iterations. The 7 % was not worth a setting
that would need its own comparison on every macro bench, so it is not used.

## Pacer gated by the read state

The pacer's gate moved from SAE to the control's read state (xctl.rs) in every macro deck that
reads. Gated by SAE, it started only halfway up the SAE edge, and the replica comparator, the
gates to the SAE driver and the start of the decision were integrated with steps of up to a
nanosecond. With VEXT held at 1.72 V at typical that read up to 32 stored 0s as 1
(notes/zeros-read-as-ones-slow-sense-enable.md). Gated by the read state, the same deck read
every bit for 7 % more analysis time (971 against 903 s).
