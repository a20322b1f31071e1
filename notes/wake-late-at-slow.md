# Wake came after the second clock edge at slow

In bench burst at the slow corner, VEXT 3.6 V (schematic), WAKEB fell 21.1 ns after the first rising edge of CLK, after the second edge at 20 ns. The other corners took 3.7 to 7.7 ns.

Cause: the device that empties the hold timer was 4/0.5 um. At ss and 0 C its gate sees only the 1.62 V host rail, and it had to pull the 1.25 pF timer from 3.6 V to the inverter threshold near 1.8 V.

Fix: the device was widened to 10/0.5 um, which adds about 15 fF on CLK. The same run now wakes in 5.0 ns, and the ten burst runs (five corners, VEXT 1.9 and 3.6 V) wake in 2.1 to 5.0 ns.
