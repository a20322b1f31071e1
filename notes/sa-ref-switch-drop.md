# Reference 22 mV low at VINT 1.55 V

The first sa_ref gave VREF_SA = 1.328 V at VINT 1.55 V, where the design asked for 1.362 V.

Cause: the divider was sized for a 0.879 ratio from the resistors alone, and the enable switches with the heads of the poly resistors added about 0.48 kΩ to the 2.2 kΩ upper leg.

Fix: the upper leg was shortened from 3.5 to 2.48 µm. VREF_SA is within 25 mV of VINT - 0.2 V from 1.40 to 1.90 V at every corner (column_rw).
