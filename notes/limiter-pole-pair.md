# Gain margin of 5 dB at 1 mA

The first-cut limiter read 46.9 degrees of phase margin and 4.98 dB of gain margin at 1 mA in limiter_ac at the slow corner, VEXT 3.6 V (schematic). The loop crossed unity at 12.4 MHz and reached 180 degrees of lag at 21.9 MHz.

Cause: the 240 kOhm Miller resistor with about 35 fF on the first-stage output and the pass-gate pole form a pole pair just above 17 MHz. At 1 mA the pass device's gm puts the crossover at two thirds of that pair.

Fix: the Miller resistor was halved to 120 kOhm and the Miller capacitor doubled to 44 pF, so the zero stays at 30 kHz. The flat gain of the error amplifier halves, which moves the 1 mA crossover to 5.6 MHz, and the lag reaches 180 degrees only at 29 MHz. limiter_ac at slow, VEXT 3.6 V, 1 mA now reads 72.2 degrees and 15.8 dB. The lower standby gain is made up by the access wake, and the light-load margin falls to 48 to 60 degrees over the five corners (fast, VEXT 1.9 V, 1 uA is the lowest).
