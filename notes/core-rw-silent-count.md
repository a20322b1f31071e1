# Bit count of core_rw passed without comparing

The first core_rw run printed `word_bit_errors = 0` and `pattern_bit_errors = 0` with 544 bits read, although not one comparison had been made.

Cause: the deck counted errors in its control section after `linearize`, which makes a new plot current. The thresholds computed before it belonged to the old plot, so every comparison failed with an ngspice error, while the counters kept their starting values of zero.

Fix: the deck writes the outputs with wrdata, and `python3 -m edram.core_rw` scores them after the run, reusing the pattern scorer. It fails on a missing or garbled table, and tests/test_core_rw.py covers a clean run, a flipped bit in each part, late outputs and bad input.
