# First read after power-up returned 0 for every stored 1

The whole-macro pattern at the typical corner and VEXT 3.6 V read the first word after power-up (row 0, 0xAAAA) as 0x0000. Every later read was correct, and the same run at VEXT 3.3 V had no error.

Cause: the sense reference had never been driven before the first read. VREF_SA holds on a MIM capacitor to VINT, but each sense amplifier's local reference node returned its 20 fF load to VSS. At power-up the capacitive divider between the two left VREF_SA near 0.77 V instead of near VINT, and the local nodes, fed through 300 kOhm, still lagged below the bitline of a stored 1 when SAE rose, although VREF_SA itself had reached 1.2 V by then.

Fix: the local load capacitor of the sense amplifier returns to VINT. The local nodes and VREF_SA now power up with VINT and follow it, so the first read starts from above the target and the divider only has to pull the reference down to 0.879 VINT.
