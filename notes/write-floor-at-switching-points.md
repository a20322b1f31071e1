# Write VINT below 1.49 V under continuous access at both switching points

Failing case: the reads bench at typical (`signoff sim signoff/edram.toml reads --corner typical`, extracted column, commit bb27739) reads every one of its 1,728 bits, but the lowest VINT during the writes of continuous access is 1.4394 V through the falling point and 1.4724 V through the rising point, against 1.49 V. Each row is written and read back in the next cycle, ones and zeros by turns, with VEXT moving at 0.2 V/us.

## Falling point

Lowest VINT in the write cycles of the window, by time from the planned DCE edge (DCE fell 26 ns before it in this run):

| Write cycle from DCE | VEXT | Lowest VINT |
|---|---|---|
| −299 ns | 1.72 V | 1.4984 V |
| −179 ns | 1.70 V | 1.4493 V |
| −59 ns | 1.68 V | 1.4394 V |
| +61 ns | 1.65 V | 1.6453 V |

VINT follows VEXT about 0.23 V below it for the last 300 ns before the switch closes, and the lowest point of the window (1.4307 V, in a read) comes 23 ns before DCE falls.

Cause: the pass device runs out of headroom before the detector changes mode. With the access load of about 200 uA it needs about 0.23 V from VEXT to VINT, so VINT stays at 1.49 V only while VEXT is above about 1.72 V, and the falling point is 1.68 V. supply_sweep shows the same with its load of 300 uA held through the change: 1.4215 V at typical (sim, commit bb27739). The plan's budget of under 0.15 V dropout at 1 mA is not met near the falling point.

Fix: not in this bench. Either the falling point moves above VINT's floor plus the dropout at the access load (about 1.73 V, which needs more hysteresis room below the 1.80 V ceiling of the rising point), or the pass device gets the width for 0.15 V at 300 uA with VEXT at 1.68 V.

## Rising point

By time from the planned DCE edge (DCE rose 14 ns before it in this run):

| Write cycle from DCE | Lowest VINT |
|---|---|
| −54 ns (direct mode) | 1.7495 V |
| +66 ns | 1.6471 V |
| +186 ns | 1.4807 V |
| +306 ns | 1.4740 V |
| +666 ns | 1.4807 V |
| +1146 ns | 1.4869 V |

VINT passes 1.52 V again about 1.26 us after DCE and 1.54 V after 1.4 us.

Cause: the change to limiter mode under access, P2 of the design review. The takeover sink and the access load together pull VINT from the direct-mode level to about 1.47 V within 300 ns of DCE, and the limiter recovers over about a microsecond. A change of mode under continuous access has no idle before it, so the wake from the first edge after an idle does not fire.

Fix: not in this bench. The wake must also fire on DCE rising while CLK runs, and the takeover sink must stop before VINT comes within the access droop of 1.55 V (architecture, Supply unit).

## Falling point, limiter near dropout

The held-load case of supply_sweep shows the same mechanism at 300 uA. At slow (sim, commit 9037411, extracted column, node voltages saved in a copy of the bench run) VINT is 1.495 V at VEXT 1.672 V, 60 ns before DCE falls, with the pass gate at 0.44 V. The gate is not near ground, so the pass device is not out of drive: the loop has run out of gain. The pass device sits in triode, the error amplifier's tail node is at 0.10 V with its current source in triode, and a VINT error of 50 mV moves the gate only as far as the 300 uA needs at 0.18 V of dropout.

Attempt 1, a wider pass device (440 um, with the replica, fade, flag and clamp devices scaled by the same 1.47): supply_sweep at slow read 1.4972 V held through the fall against 1.4925 V, and limiter_ac at slow kept 66.3 to 73.7 degrees and 13.6 dB. The gain of 4.7 mV is a tenth of what the reads bench needs at typical, so the change was withdrawn before the burst and startup benches.

A falling point moved up within its range (at most 1.72 V) gains at most 40 mV of VEXT at the switch, and the detector delay of about 96 ns takes 19 mV of that back, so it cannot close the 51 mV that the reads bench misses by on its own either. The remaining lever is the error amplifier's gain at low VEXT: a tail that keeps its current with 1.67 V of VEXT at slow and 0 C, or a second gate pull-down that acts only while VINT is well below target, which would not enter the small-signal loop of the phase margin row. Neither has been simulated.

## Rising point, wake

The wake now fires as DCE rises whether the clock runs or not (notes/wake-at-change-to-limiter-mode.md). With the clock running it was already on at the change, so the 1.472 V of the reads bench at typical is not expected to move. The cause that remains is the pass gate clamped at its light-load level (about 3 uA) at the moment of the change, with the access load and the takeover sink on VINT. A clamp level that follows the access (for example a larger clamp current while the clock runs) is the next lever. It has not been simulated, and the reads bench has not been run on this netlist.

## Second read path

`signoff sim sweeps/switching.toml switching --corner typical` (extracted column, commit 4825af7, pacer on the read state) reads all 976 bits: 128 of the March sequence, 240 through the falling point and 608 through the rising point. The lowest write VINT is 1.463 V through the falling point, still under 1.49 V by the mechanism above, and 1.4953 V through the rising point, which now meets the floor. The run took 1,501 s of analysis on one thread. The other corners were not run.
