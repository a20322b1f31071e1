# DCE held while a read is in progress

A change of supply mode inside a read moves VREF_SA with VINT while the bitlines float at the old VINT, so the detector no longer drives the switch and the limiter directly. Its output (dcedet in edram_macro) passes through dce_hold, a transparent latch in the VEXT domain that is open while BUSY is low and keeps its last state while BUSY is high. The latch output DCE drives vint_switch, vint_limiter and vint_wake as before. The detector's own hysteresis switch still follows dcedet, so the switching points are unchanged.

| Port | Direction | Domain | Function |
|---|---|---|---|
| DCEIN | in | VEXT | detector output |
| BUSY | in | VINT | read in progress (edram_core) |
| POR | in | VEXT | high until the bias runs |
| DCE | out | VEXT | to the switch driver, limiter and wake |

BUSY comes from the VINT domain, so it is inverted at VINT and shifted up to VEXT by a cross-coupled pair with no static current in either state. The pull-ups of the pair are 2 um long, so that BUSY at 1.40 V still flips it with VEXT at 3.6 V. VINT and BUSY are not defined early in power-up, so POR holds the latch open, and a DCE that rises at power-up reaches the switch while VINT comes up. Every device is a g5v0d10v5 device.

## Block check

The block was checked on its own (ad hoc deck, not a signoff bench, 60 fF on DCE), with DCEIN changed 10 ns into a BUSY pulse of about 20 ns and again 10 ns into one of about 17 ns:

| Corner | VEXT | BUSY high level | DCE while BUSY high | BUSY low to DCE rising | BUSY low to DCE falling | Static current from VEXT |
|---|---|---|---|---|---|---|
| slow, 0 C | 3.6 V | 1.40 V | held | 2.9 ns | 3.1 ns | 0.18 nA |
| slow, 0 C | 1.68 V | 1.68 V | held | 3.1 ns | 3.7 ns | 0.19 nA |
| fast, 70 C | 3.6 V | 1.90 V | held | 1.2 ns | 1.3 ns | 1.0 nA |

The first version took the latch enable from open, which rises only through the 2 um pull-up, and DCE rose 8.1 ns after BUSY fell at slow with VEXT 1.68 V. The enable now comes from hold through an inverter.

A change of DCE is therefore late by the rest of the read plus at most 3.7 ns. The worst case is a change that comes as BUSY rises. With the end timer ending every read by 17 ns, it reaches the switch about 21 ns late, against 17 ns, if BUSY stays high for the whole 17 ns. The figure depends on when BUSY rises and falls against the clock edge, which the core sets, and it has not been measured in a macro run. A change of DCE that comes between the clock edge and BUSY rising, plus about 3 ns for the level shift, still reaches the switch inside the read.
