# Idle write drivers lifted VPARK at the fast corner

At the fast corner (ff, 70 C) the idle VPARK drifted up to 0.315 V against the divider's 0.258 V, and the VPARK current rose to 0.45 µA.

Cause: in each parked write driver only the enable PMOS of the output stage was off. The 16 drivers' PMOS leakage into the bitlines, and through the park switches into VPARK, was large against the divider's 0.83 MΩ source resistance.

Fix: the data inverter of the write driver became a NAND with WEN, so both output PMOS devices are off while parked. The idle VPARK at fast is now 0.251 V at VINT 1.55 V (park_burst).
