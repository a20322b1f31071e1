# No PMOS input pair can sense 0.25 V

The first sink for VPARK was a five-transistor amplifier with a PMOS input pair comparing VPARK with the divider tap. It could not be biased.

Cause: a 2/0.5 µm pfet_01v8 needs 1.33 V of source-gate voltage for 10 µA at the typical corner (1.42 V at sf_cold), so with inputs at 0.25 V the tail would sit above VINT.

Fix: the sink is an NMOS flipped follower. Its follower device has VPARK on its source and a replica bias on its gate, and a current mirror sinks what the follower no longer carries.
