# Overshoot comparator drew 27 µA in standby

The limiter drew 37 µA from VEXT at 3.3 V in limiter mode, against a plan of 7.5 µA.

Cause: a pull-down that held the comparator output low outside the takeover window formed a path from VEXT. The path ran through the diode-connected load, both input devices (one conducting in reverse) and the pull-down, while the tail was off.

Fix: the pull-down was removed. The comparator output is masked by the window in the enable NAND, so it may float outside the window. The limiter now draws 8.7 µA at the typical corner and 3.3 V in limiter mode, with its divider and pass current included.
