# Wake at the change to limiter mode

The limiter takes over from the direct switch with its pass gate clamped at the light-load level. When the load is already present at that moment, as under continuous access or in the held-load case of supply_sweep, the loop must open the pass gate by about 0.3 V before VINT stops falling, and without the wake it does so only at its standby Miller slew rate.

The wake timer used to start only from a clock edge or from the LOAD flag. With the clock idle and the load held (supply_sweep), the flag rises only once the pass device already carries about 40 uA, so the wake came after most of the droop. In bench supply_sweep at slow (sim, commit ef4cf71) VINT fell to 1.453 V in the held-load case at the rising point, the lowest point of the run, against 1.40 V. An earlier netlist had read 1.383 V there.

Fix: vint_wake now holds its timer empty while DCE is low. The wake then fires as DCE rises, whether the clock runs or not, and fades one timer period (3 to 5 us) later as before. In direct mode the timer's bias unit (0.45 uA) flows to ground, which standby at 3.3 V does not see because it is in limiter mode.

| Run (sim, schematic supply unit, extracted column) | vint_min_v | Held load, fall | Held load, rise | Step at 3.6 V |
|---|---|---|---|---|
| supply_sweep, slow, before (commit ef4cf71) | 1.4530 V | 1.4925 V | 1.4530 V | 1.5312 V |
| supply_sweep, typical, timer held in direct mode | 1.4915 V | 1.4915 V | 1.5056 V | 1.5302 V |
| supply_sweep, slow, timer held in direct mode | 1.4925 V | 1.4925 V | 1.5127 V | 1.5310 V |

With the clock running, CLK keeps the timer empty, so the wake was already on as DCE rose. The drop to about 1.47 V after the rising point in the reads bench (notes/write-floor-at-switching-points.md) comes with the wake on, from the clamped gate, the access load and the takeover sink together, and this change does not address it. The startup bench benefits as well, because the wake now runs through the takeover at power-up (startup, typical: 0.95 us after the 10 us ramp, set by the bias, with VINT settled before the ramp ends).

The other supply benches on commit 95c8361 (sim, schematic supply unit, extracted column where the core is present):

| Run | Figures |
|---|---|
| startup, typical | 0.95 us after the 10 us ramp, peak VINT 1.762 V |
| startup, slow | 1.35 us after the 10 us ramp |
| burst, slow | lowest VINT 1.508 V at VEXT 1.9 V and 1.514 V at 3.6 V, the same as commit ef4cf71 |
| limiter_ac, slow | phase margin 71.9 to 79.1 degrees, gain margin 15.7 dB or more, one unity crossing |
| detector, slow | rising point 1.7531 V, falling point 1.6833 V, rising point 1.7359 to 1.7686 V over ten mismatch samples |

Both startup runs were taken on commit 9037411, whose supply unit differs only in the enable of dce_hold, which an idle core does not exercise. The burst, limiter_ac and detector benches wire the detector straight to the limiter and hold no dce_hold.
