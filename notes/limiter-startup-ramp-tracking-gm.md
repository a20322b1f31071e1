# Startup settles late on the 10 us ramp after the input pair was narrowed

With the error amplifier's input pair at 4/5 um (chosen to move the 1 mA pole pair), startup on the 10 us ramp read t_settle_us 13.4 at the typical corner and 10.9 at fs_cold (schematic), against the 10 us limit. The 100 us ramp settles within the ramp at both corners, and slow settles in 1.2 us because it stays in direct mode at 1.6 V.

Cause: the pass gate lags the ramp, and the lag is corrected only through the input pair's gm. At typical VINT sat at 1.555 V while the takeover sink ran, rose to 1.594 V once the takeover window closed at about 9.9 us, fell back at the divider's 5 mV/us and undershot to 1.537 V at 30 us. The same run with the first cut's 20/1 um pair and everything else unchanged settled in 6.6 us, so the lower gm of the 4/5 um pair is the cause.

Attempts that did not fix it (startup at typical, 10 us ramp, schematic):
- Waking the limiter through the takeover window: 20.4 us, because VINT still sat 35 mV high at the end of the ramp and the wake ended about 2.5 us later.
- A takeover sink threshold of 12 mV in place of 30 mV and a 6 pF window capacitor: 16.2 us at typical and 22.8 us at fs_cold. The sink held VINT at 1.555 V inside the window, but the window still closed before the ramp ended and VINT then rose to 1.60 V.
- An input pair of 10/2 um: not run through startup, because limiter_ac then gave 33 degrees at fast, 1 mA, VEXT 3.6 V and 6 dB of gain margin at 250 uA woken.

Fix: the feedback divider was widened from 0.35 to 0.69 um at the same lengths, so it draws 3.2 uA in place of 1.5 uA and keeps its ratio and the 30 mV tap. Above target with the pass device shut, VINT now falls at about 11 mV/us, and the larger standing current raises the pass device's gm at light load. The feed-forward capacitor was doubled to 0.32 pF to keep its zero where it was. The same startup runs (10 us ramp, schematic) read 8.33 us at typical and 6.83 us at fs_cold.

Two other attempts failed first (typical and fs_cold, 10 us ramp, schematic):
- The overshoot comparator and its sink enabled in the whole limiter mode: 18.3 us and 15.1 us. The sink held VINT near its 1.575 V threshold for about 12 us while the loop closed the pass gate, and VINT then still fell at the divider's rate.
- The same, with the sink also waking the limiter through the load flag: 24.3 us and 21.2 us. The sink kept firing, so the wake stayed on, and NBIAS settled only at 11.6 us at typical.
- The same, with the tail boost switched on by the sink in place of the wake and a 20 mV tap: 28.9 us at typical. VINT relaxed between 1.50 and 1.57 V, and the switching kicked NBIAS by up to 40 mV.
