# Sink pulled VPARK down when enabled

Each time WEN rose, VPARK fell from 0.25 V to 0.09 V, and the weak standby divider took microseconds to bring it back.

Cause: the follower's drain node charged faster than the replica gate. For 2 to 3 ns the follower was off while its drain was already high, so the mirror sank its full current from VPARK.

Fix: the follower's drain is held low until a slow inverter releases it about 2 ns after the replica starts. The lowest VPARK in a write burst is now 0.19 to 0.24 V over the corners (park_burst).
