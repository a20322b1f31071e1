# VPARK stayed high after an all-ones write

In column_rw, with the other fifteen columns writing ones, VPARK was still 0.41 V at sf_cold and 0.56 V at VINT 1.9 V when the next read came.

Cause: sixteen bitlines parking from VINT return about 0.5 pC at once. The 1 pF hold capacitor rose by about 0.4 V, and the sink, limited to 28 times its follower current and enabled for only 4 ns after WEN, removed less than half of it.

Fix: the hold capacitor was doubled to 2 pF, the sink mirror ratio to 57, and the enable is held 8 ns after WEN. park_burst now writes all ones and all zeros in turn. VPARK peaks at 0.43 to 0.52 V for about 2 ns after each all-ones park and is back to 0.22 to 0.30 V before the next cycle at every corner.
