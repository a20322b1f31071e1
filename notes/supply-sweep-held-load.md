# Supply sweep with the load held through the changes of mode

supply_sweep holds 300 uA on VINT from 1 us before to 0.5 us after each change of mode, and steps it on 1 us after each change and at each end of the sweep. VINT is judged while VEXT is at least 1.6 V, against the locked rows vint_sweep_min (1.40 V) and vint_sweep_max (1.90 V).

| Run (sim, extracted column) | vint_min_v | Where | vint_max_v |
|---|---|---|---|
| slow, commit ef4cf71 | 1.4530 V | held load at the rising point | 1.7553 V |
| slow, commit 9037411 | 1.4925 V | held load at the falling point | 1.7615 V |
| typical, commit 9037411 | 1.4915 V | held load at the falling point | 1.7570 V |
| fast, commit 95c8361 | 1.4817 V | held load at the falling point (1.4922 V at the rising point) | 1.7485 V |
| fs_cold, commit 95c8361 | 1.5062 V | held load at the falling point (1.5171 V at the rising point) | 1.7623 V |
| sf_cold, commit 95c8361 | 1.4437 V | held load at the falling point (1.4650 V at the rising point) | 1.7543 V |

At the rising point the held load used to meet the limiter with its wake off, because the clock is idle in this bench and the LOAD flag rises only after the pass device carries about 40 uA. The wake now fires as DCE rises (notes/wake-at-change-to-limiter-mode.md), which lifts the lowest VINT there from 1.453 V to 1.513 V at slow. The lowest point has moved to the falling point, where the limiter runs out of loop gain near dropout (notes/write-floor-at-switching-points.md). The runs after commit 9037411 carry a faster enable in dce_hold, which this bench does not see, because its core is idle and BUSY stays low.
