# Offset that depended on the previous output

With both inputs driven stiffly, the sense amplifier decided 10.7 mV below VREF_SA at the typical corner and 0.2 mV at slow.

Cause: the latch outputs drove the NAND set-reset latch directly. The NAND inputs load the two latch outputs differently, depending on which state the set-reset latch holds from the previous read.

Fix: each latch output drives an equal inverter, and a NOR set-reset latch follows them. The stiff-input decision point is now within 1.2 mV of VREF_SA at typical and slow.
