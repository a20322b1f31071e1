# Delay run started inside the hysteresis band

The delay part of bench detector found no switch-off at the slow, sf_cold and fs_cold corners and in about half of the mismatch samples.

Cause: the run began its operating point at VEXT 50 mV below the rising point, which lies between the two switching points. Both states of DCE are valid there, and the operating point often found DCE already high.

Fix: the delay run starts at 1.5 V, below the falling point, ramps to 50 mV below the rising point, holds for 10 µs and then steps to 20 mV above it.
