# Burst mismatch samples at slow find no wake

`signoff sim signoff/edram.toml burst --corner slow` meets burst_vint_min (1.508 V at VEXT 1.9 V, 1.514 V at 3.6 V, schematic), but leaves vint_regulation_mismatch unmeasured: all ten mismatch samples stop at the measures t_woken and t_asleep. The same happens at commit ef4cf71 and with the wake change of commit 9037411.

Cause: the mismatch samples run at the corner's own VEXT, 1.6 V at slow, which is below the falling point. The macro stays in direct mode, VINT sits at VEXT (1.600 V in sample 1), and WAKEB never falls, because the wake acts only in limiter mode. The bench then has no wake edge to time and drops the sample.

Fix: not made. The wake timing must be reported as absent rather than stop the sample when VEXT is below the rising point, or the mismatch samples must run at a VEXT in limiter mode. The row names no corners in signoff/edram.toml, so it is likely to fail the same way at slow in a full sign-off run.
