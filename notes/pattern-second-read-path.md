# Pattern on the second read path: zeros lost at fast and sf_cold

The pattern, which read all 512 bits at every corner and VEXT on the first read path, loses bits
on the second one (clean-clone run of `.ci/run` at commit ebc39fc, extracted column): 32 bits at
fast, VEXT 3.6 V, and 8 bits at sf_cold, VEXT 1.6 V. Every lost bit is a 0 read as 1 in the first
reads after the first burst of writes (320 to 380 ns). The other eight points read every bit.

Two causes were seen in the runs' sense-time signals:
- At fast, VEXT 3.6 V, SAE never rises in the reads at 320 to 380 ns: both bitlines are still at
  VINT 12 ns after the edge, so the read does not start and Q keeps the word before. The cause
  in the control is not found yet.
- At sf_cold, VEXT 1.6 V, SAE rises 9.75 ns after the edge, the backstop, and a bitline of a 0 has
  fallen 83 mV from VINT by then, so it is 29 mV above VREF_SA (0.112 V below VINT). During the
  write burst VPARK rises to 0.48 to 0.53 V at every corner, and with the fast NMOS of sf a 0 held
  there lets its read device conduct. With the first path's 0.2 V reference offset such a 0 still
  read right; VREF / 10 leaves it too little.

Fix, not yet made: find why the read does not start at fast after the burst; choose dREF with
the lifted VPARK in the budget of a 0 (or hold VPARK down during bursts, as R10 of the design
review asks), which costs the weakest 1 time at fs_cold, where it is already short.
