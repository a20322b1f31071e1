# 250 uA step without a clock after the Miller resistor was halved

With the Miller resistor halved to 120 kOhm and the Miller capacitor doubled to 44 pF to move the pole pair near 17 MHz, supply_sweep read a lowest VINT of 1.285 V at the typical corner and 1.383 V at the fast corner (schematic), on its 250 uA load steps with the clock stopped.

Cause: the error amplifier's fast range is its tail current times the Miller resistor. At 1.8 uA and 120 kOhm the pass gate can move only 0.22 V at once, against the 0.25 to 0.33 V that 250 uA needs, and the rest comes at the Miller slew rate of 0.04 V/us. The access wake does not help, because supply_sweep keeps the clock low.

Fix: the Miller network went back to 240 kOhm and 22 pF. The pole pair was moved instead by taking capacitance off the first-stage output (input pair 4/5 um in place of 20/1 um, same gate area), and the 1 mA crossover was lowered by fading half of the tail above about 550 uA of load. A replica of the pass current also wakes the limiter once the load passes about 40 uA, with or without a clock. supply_sweep now reads 1.426 V at typical, 1.425 V at slow, 1.440 V at fast, 1.440 V at sf_cold and 1.433 V at fs_cold (schematic). The margin to 1.40 V is small because the step comes with the clock stopped, so the limiter meets it from standby until the load wake fires.
