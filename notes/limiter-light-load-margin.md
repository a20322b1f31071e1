# Phase margin at 1 µA under 45 degrees

The first limiter gave 42.5 to 53 degrees at 1 µA in limiter_ac (42.5 at fast, VEXT 1.9 V).

Cause: the Miller zero (120 kOhm with 33 pF, 40 kHz) sat just below the light-load crossover of about 50 kHz, so the error amplifier still lagged by about 40 degrees there.

Fix: the Miller resistor was raised, which moves the zero down and the crossover up. With 240 kOhm and 22 pF, the margin is 63 to 73 degrees at 1 µA and 48 to 65 degrees at 1 mA.
