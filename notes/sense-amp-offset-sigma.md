# Offset sigma above 10 mV

The retention bench gave an offset sigma of 10.6 mV over 30 amplifiers at the fast corner.

Cause: the preamplifier pair (4/0.25 µm) gave only about 2.5 of gain with 20 kΩ loads, so the latch's own mismatch added strongly to that of the pair.

Fix: the pair is 4/0.3 µm and the loads are 30 kΩ. The sigma is now 8.2 mV at fast and 7.7 mV at typical (retention, one seed).
