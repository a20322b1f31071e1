# Retention hold run stopped on a time step

With the tolerances first chosen for the hold run (abstol 1e-17, reltol 1e-6), ngspice stopped with "Timestep too small" at the edges of the write, first on the REN branch of the reference and, once the reference was replaced by a bench source, on the SAE branch at the data edge.

Cause: the strobes and the logic they drive switch currents of tens of microamperes against a femtoampere tolerance, which the time step could not resolve at an edge.

Fix: the write runs in a deck of its own at the ordinary tolerances. The hold deck starts from the written levels with every strobe idle, so it has no edge to resolve, and it drives VREF_SA from a bench source because the reference plays no part in a hold.
