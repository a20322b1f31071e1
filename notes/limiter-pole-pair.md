# Gain margin of 5 dB at 1 mA

The first-cut limiter read 46.9 degrees of phase margin and 4.98 dB of gain margin at 1 mA in limiter_ac at the slow corner, VEXT 3.6 V (schematic). The loop crossed unity at 12.4 MHz and reached 180 degrees of lag at 21.9 MHz.

Cause: the 240 kOhm Miller resistor with the capacitance of the first-stage output forms a pole near 17 MHz, which with the pass-gate pole gives a pair only 1.8 times above the 1 mA crossover. Most of that capacitance was the drain of the 20/1 um input device.

Fix: the input pair became 4/5 um (the same gate area, so the same offset) and the mirror load 4/4 um, which takes most of the capacitance off the first-stage output. Half of the tail is faded above about 550 uA of load by the replica that fades the wake, which lowers the 1 mA crossover. The Miller network stays at 240 kOhm and 22 pF, because halving the resistor broke the standby load step (see limiter-standby-step-small-rz.md). The same case now reads 69.7 degrees and 16.7 dB, with the crossover at 4.5 MHz and 180 degrees of lag at 29 MHz, 6.5 times higher. Over the five corners the 1 mA crossover is 3.2 to 8.3 MHz and the 180-degree point at least 4.7 times higher (fast, VEXT 3.6 V, where the wake is not wholly faded).
