# Retention hold run stopped on a time step

With the tolerances of the hold run (abstol 1e-17, reltol 1e-6), ngspice stopped at the falling WWL edge with "Timestep too small" on the REN branch of the reference.

Cause: the reference's enable inverter switches currents of tens of microamperes against a femtoampere tolerance, which the time step could not resolve at that edge.

Fix: the hold deck drives VREF_SA from a bench source, because the reference plays no part in a hold. The hold then runs at every corner.
