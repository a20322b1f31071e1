# Read state never set after power-up

core_read at the typical corner (schematic), which ramps VINT from 0 V to 1.55 V in 10 us before the first cycle, returned 208 bit errors in 256 bits. SAE never rose and the precharge never turned off. The same control had read every bit in read_mismatch, which starts at VINT 1.49 V with no ramp.

Cause: the spare input of the NOR4 that forms the read state was tied low through an NMOS whose gate was also on VSS, so the input floated. After the ramp it sat high enough to hold rs low, and at the first read edge the set pulse drove rsb low while rs stayed at 8 mV.

Fix: the spare input is wired to VSS.
