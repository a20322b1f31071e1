# Startup settles late on the 10 us ramp after the input pair was narrowed

With the error amplifier's input pair at 4/5 um (chosen to move the 1 mA pole pair), startup on the 10 us ramp read t_settle_us 13.4 at the typical corner and 10.9 at fs_cold (schematic), against the 10 us limit. The 100 us ramp settles within the ramp at both corners, and slow settles in 1.2 us because it stays in direct mode at 1.6 V.

Cause: the pass gate lags the ramp, and the lag is corrected only through the input pair's gm. At typical VINT sat at 1.555 V while the takeover sink ran, rose to 1.594 V once the takeover window closed at about 9.9 us, fell back at the divider's 5 mV/us and undershot to 1.537 V at 30 us. The same run with the first cut's 20/1 um pair and everything else unchanged settled in 6.6 us, so the lower gm of the 4/5 um pair is the cause.

Attempts that did not fix it (startup at typical, 10 us ramp, schematic):
- Waking the limiter through the takeover window: 20.4 us, because VINT still sat 35 mV high at the end of the ramp and the wake ended about 2.5 us later.
- A takeover sink threshold of 12 mV in place of 30 mV and a 6 pF window capacitor: 16.2 us at typical and 22.8 us at fs_cold. The sink held VINT at 1.555 V inside the window, but the window still closed before the ramp ended and VINT then rose to 1.60 V.
- An input pair of 10/2 um: not run through startup, because limiter_ac then gave 33 degrees at fast, 1 mA, VEXT 3.6 V and 6 dB of gain margin at 250 uA woken.

Status: open. The row startup is missed at typical and fs_cold on the 10 us ramp. A fix must raise the pair's gm at light load without raising the loop gain at 250 uA and 1 mA, for example a stronger fade of the tail above 250 uA with a wider pair, or keeping the overshoot comparator and its sink enabled outside the takeover window whenever VINT is 30 mV above target, at a cost of about 0.5 to 1.8 uA in standby.
