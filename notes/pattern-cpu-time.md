# Pattern run far over its CPU budget

The first whole-macro pattern run at the typical corner was still running after 7 minutes of CPU, against a budget of 5 minutes.

Cause: the deck gave `.tran` a 0.1 ns step and no maximum step, so ngspice capped every step at 0.1 ns, including the 22 µs of power-up before the first cycle. That alone is 220,000 time points. Each Newton iteration of the whole macro (about 2,400 MOSFETs) also spent a third of its time factoring the matrix with the default solver.

Fix: the macro benches give `.tran` a maximum step of 50 ns, so the power-up is taken in large steps and the clock and data edges still set breakpoints during the cycles. The configuration selects KLU (`[spice] options = "klu"`), which cut the factor time about sevenfold on this netlist. A full pattern run then took 6.4 minutes of CPU (7,024 time points, 36,042 iterations) on a loaded machine. The device count of the periphery is the next lever.
