# Pattern run over its CPU budget

The whole-macro pattern run must take under 5 minutes of CPU at one thread. It does not yet.

The first runs were far over for three reasons, each now fixed:

- The deck gave `.tran` a 0.1 ns step and no maximum step, so ngspice capped every step at 0.1 ns, including the 22 µs of power-up before the first cycle. The macro benches now give a maximum step of 50 ns. The clock and data edges still set breakpoints during the cycles.
- The default matrix solver spent a third of each Newton iteration factoring the matrix of the whole macro (about 2,400 MOSFETs). The configuration selects KLU, which cut the factor time about sevenfold.
- The deck had `.meas` lines as well as a `run` command in its control section, and batch ngspice then simulates the transient twice. The macro decks now measure inside the control section only.

With these fixes one pattern run at the typical corner and VEXT 3.6 V took 7 min 17 s of CPU (`signoff sim`, one thread, a lightly loaded machine): 7,024 time points and about 36,000 Newton iterations, at about 8 ms an iteration. In the full sign-off run, with eight runs in parallel, each pattern run took 11 to 15 minutes of wall time.

Open: the rest must come from the netlist. The sense amplifiers (16 x 47 devices) and the control block (about 570 devices, 21 registers and the replica column) hold more than half of the periphery's devices, and each iteration's cost scales with the device count.
