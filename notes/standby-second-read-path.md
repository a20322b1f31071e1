# Standby current on the second read path

The standby bench at typical, VEXT 3.3 V, reads 227.8 uA against 25 uA (sim, extracted column), both at commit ef4cf71 and with the DCE hold and the wake change of commit 9037411, so the supply-unit changes add nothing measurable. The supply unit alone drew 15.4 uA with a 1 uA stand-in load (notes/standby-stretch-budget.md).

VINT sits at 1.547 V through the averaging window, the pass device carries the current, and the LOAD flag holds the wake on (a copy of the bench run with node voltages saved). The current is therefore drawn from VINT by the core with the clock stopped. Which branch of the core draws it has not been found. sa_ref's drop leg (sized for about 128 uA) is the largest static path in the core's netlist, but its pass device is held off between reads by xgoff, so it draws this only if its enable stays asserted with the clock stopped.

Fix: not in the supply unit. A run of the standby bench that saves the currents of the core's VINT branches will name the branch. With the wake held on by the LOAD flag, the limiter adds about 13.5 uA of its own to any standby load above 40 uA.

## Cause, and a fix that was withdrawn

Cause, found by reading the control's netlist and confirmed with the bench below: the control's
analog bias is opened between reads at the source of its diode, so its node nb floats up to VINT
through the 37 kOhm resistor, and every tail on nb (the replica detector's two stages and the two
timer comparators) conducts with both inputs near VINT while the clock is stopped. The timer
comparators rely on that: with their tails on, the cleared ramp holds their outputs at not fired
between reads.

Attempt, withdrawn: the branch opened at its top by a PMOS with nb held at VSS between reads,
each timer comparator's mirror held off and its output held at not fired, and the replica
detector armed by three delay stages after the replica precharge lets go. standby at typical
(sim, an intermediate version) fell from 227.8 to 137.6 uA, so a second path remains. In
control_timing (sim, schematic control) the detector's output sat high for about 1.5 ns after
each read started, while the tails came up from VSS, so the arm fired a false trip and SAE rose
1.6 ns after the read started, and again when the real trip came. There was no time to arm it
later and rerun the benches, so the control keeps the bias that floats up, and the standby row
is listed as missed.

Fix still needed: arm the detector and the timers only once nb has come up (about 2.5 ns at
typical), find the remaining 120 uA branch, and rerun standby, control_timing and the pattern.
