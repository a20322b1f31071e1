# Supply sweep with the load held through each change of mode

supply_sweep steps the load from 1 uA to 300 uA (250 uA before) for 2 us at 1 us after each change of mode and at each end of the sweep. It now also holds 300 uA from 1 us before to 0.5 us after each change of mode in the sweep (VEXT falling through 1.68 V at 31.64 us and rising through 1.75 V at 40.82 us), as continuous access does. The change at power-up gets no held load, because the host does not access the macro before VINT has settled.

Runs: `signoff sim signoff/edram.toml supply_sweep --corner CORNER`, commit bb27739. The held-load minima are vint_min_held_fall_v (30.6 to 32.6 us) and vint_min_held_rise_v (39.8 to 41.8 us).

| Corner | vint_min_v | Held through the fall | Held through the rise | Step 1 us after the rise | Step at 3.6 V | vint_max_v | CPU time |
|---|---|---|---|---|---|---|---|
| typical | 1.4215 V | 1.4215 V | 1.4493 V | 1.4493 V | 1.4404 V | 1.7714 V | 3.2 min |
| slow | 1.3833 V | 1.3833 V | 1.4437 V | 1.4437 V | 1.4442 V | 1.7721 V | 4.3 min |
| fast | 1.4335 V | 1.4335 V | 1.4513 V | 1.4513 V | 1.4529 V | 1.7690 V | 3.4 min |
| fs_cold | 1.4205 V | 1.4205 V | 1.4531 V | 1.4531 V | 1.4477 V | 1.7660 V | 4.7 min |
| sf_cold | 1.4082 V | 1.4082 V | 1.4497 V | 1.4497 V | 1.5304 V | 1.7618 V | 3.9 min |

Every run held 2.32 to 2.33 GB.

Failing case: at slow the lowest VINT is 1.3833 V against 1.40 V, 150 ns after the held load steps on at 30.65 us. At typical, slow, fast and fs_cold the lowest VINT of the sweep now comes in that step, 100 to 150 ns after it. At sf_cold, whose PMOS is slow, it comes 26 ns before DCE falls (1.4082 V at 31.65 us), with the pass device out of headroom.

Cause: the held load starts 1 us before the falling point, when VEXT is about 1.87 V. The core is idle with the clock stopped, so the limiter is in its standby state and the wake does not fire, and the pass gate must swing further with only 0.3 V of headroom than at 3.6 V, where the same step gives 1.4442 V at slow. A rerun at slow (sim, same deck with one more measurement) shows the other effect as well: from 31.1 to 31.6 us, just before the switch closes, VINT sits at 1.4716 V at the lowest, about 0.21 V below VEXT with the pass device fully on (notes/write-floor-at-switching-points.md).

Fix: not in this bench. The step is a legitimate case (a host can start access at any VEXT), so the limiter's answer to a standby step at low headroom must improve at slow, and the falling point or the pass device must change for the write floor.

## Second read path, with the wake firing as DCE rises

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
