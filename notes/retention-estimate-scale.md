# Leakage estimate 1000 times low

The retention bench printed a decay estimate of 0.0092 mV/ms beside a simulated 9.19 mV/ms at the fast corner.

Cause: the estimate converted current over capacitance from V/s to mV/ms with a stray factor of 1e-3 (the two units are equal).

Fix: the conversion is a function of its own with a known-answer test (1 pA on 1 fF is 1000 mV/ms). The estimate is now 9.21 mV/ms.
