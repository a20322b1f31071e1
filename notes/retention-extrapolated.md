# Retention taken from an extrapolated rate and a planned sense time

The first retention bench held a written 1 for 24 us, took the decay rate from the second half of that hold and extended it about a thousand times to the level where the read signal met its threshold. It read that level from a transfer table sampled 3 ns after RWL fell, the sense time of the plan. At fast, VEXT 3.6 V, it gave 18.8 ms.

Cause: neither figure came from the circuit as it runs. The decay of a stored 1 is not linear over milliseconds (the write device's subthreshold current falls as the node falls), and the control's replica path sets SAE well before 3 ns at the fast corner, where the replica cells discharge their bitline quickly.

Fix: the retention command bench now writes a 1 and a 0 through the core's own cycles, measures the word-line fall and the sense enable of the read that follows, samples the transfer table at that sense time, and holds the written levels (gmin 1e-15 S) until the 1 falls to the level whose read signal equals three sigma of the offset plus 20 mV. No rate is extended. With the first-cut control, `signoff sim signoff/edram.toml retention --corner fast --at vdd=3.6` (schematic, 3 mismatch samples) gave SAE 0.84 to 0.92 ns after RWL, a limit of 0.76 to 0.79 V for the stored 1 (written at 0.85 to 0.86 V), and retention of 8.2 to 10.4 ms. The early decay (9.2 mV/ms) still agrees with the estimate from the kit's device currents (9.2 mV/ms).

With the final read path and the extracted column, the same bench at fast, VEXT 1.6 V (no mismatch sample) gave SAE 3.1 ns after RWL, a limit of 0.676 V for a 1 written at 0.890 V, and retention of 25.4 ms. Over that hold the 1 fell 8.4 mV/ms on average, close to the 9.2 mV/ms estimated from the kit's device currents, but over its first 24 us it fell only 1.1 mV/ms. That early rate was 9.2 mV/ms on the schematic column; why the extracted column starts slower is not yet understood.
