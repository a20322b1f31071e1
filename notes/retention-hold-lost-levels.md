# Hold run started from the wrong levels

At the slow corner the hold run reported a stored 1 of 0.019 V and a retention of zero, although the write run had left 0.824 V.

Cause: with reltol 1e-6 the operating point of the hold deck did not converge at 0 C. ngspice fell back to a transient operating point, which drops the initial conditions of the storage nodes, and said so only in a note.

Fix: the hold runs at reltol 1e-5 and abstol 1e-16, which converges at every corner and gives the same decay at the fast corner to four digits. The bench now fails when ngspice reports that source stepping failed.
