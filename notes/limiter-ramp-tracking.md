# VINT rose while VEXT was still ramping

On the 10 µs power-up ramp, VINT settled after the takeover and then rose by about 35 mV while VEXT kept rising, so `startup.t_settle_us` read 13.4 µs at the typical corner and 11.9 µs at fs_cold.

Cause: the pass device is short (0.5 µm), and as its drain-source voltage grows from 0.4 to 1.75 V, drain-induced barrier lowering shifts the gate drive that a light load needs by about 80 mV. The integrator tracks that drift only with an input error, which with a 33 pF Miller capacitor and a 1.8 µA tail was about 30 mV at VINT. Above target, VINT can only fall through the divider and the leakage.

Fix: the Miller capacitor was reduced to 22 pF, and the takeover window, which doubles the tail, was lengthened to 3 to 8 µs with a 4 pF delay capacitor. The worst startup figure is now 7.8 µs.
