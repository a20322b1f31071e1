# Standby current on the second read path

The standby bench at typical, VEXT 3.3 V, reads 227.8 uA against 25 uA (sim, extracted column), both at commit ef4cf71 and with the DCE hold and the wake change of commit 9037411, so the supply-unit changes add nothing measurable. The supply unit alone drew 15.4 uA with a 1 uA stand-in load (notes/standby-stretch-budget.md).

VINT sits at 1.547 V through the averaging window, the pass device carries the current, and the LOAD flag holds the wake on (a copy of the bench run with node voltages saved). The current is therefore drawn from VINT by the core with the clock stopped. Which branch of the core draws it has not been found. sa_ref's drop leg (sized for about 128 uA) is the largest static path in the core's netlist, but its pass device is held off between reads by xgoff, so it draws this only if its enable stays asserted with the clock stopped.

Fix: not in the supply unit. A run of the standby bench that saves the currents of the core's VINT branches will name the branch. With the wake held on by the LOAD flag, the limiter adds about 13.5 uA of its own to any standby load above 40 uA.
