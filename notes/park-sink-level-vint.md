# Sink level followed VINT too steeply

With the replica source on a plain resistor, the sink held VPARK at 0.45 V for VINT 1.9 V at sf_cold.

Cause: the replica current was (VINT - vbias)/R, so its source level moved by half of every change of VINT and by the replica's threshold from corner to corner.

Fix: the replica source sits on the tap of a VINT/6 divider of six equal resistors carrying 40 µA while the sink is on, and the replica adds only 5 µA to that tap. The end of a write burst is now 0.22 to 0.30 V from VINT 1.55 to 1.9 V at every corner (park_burst).
