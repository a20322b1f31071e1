# No divider ratio gives VINT - 0.2 V over 1.40 to 1.90 V

The reference must be within 20 mV of VINT - 0.2 V at sense enable for VINT from 1.40 to 1.90 V. The first sa_ref used a ratio of 0.879, which is exact at 1.65 V and 30 mV off at both ends.

Cause: a divider from VINT gives VINT - 0.2 V only at one VINT. A drop of k VINT stays within 20 mV of 0.2 V at 1.90 V only for k below 0.1158, and at 1.40 V only for k above 0.1286. Every other quantity in the core (VPARK, the bias of the sense amplifiers, the word lines) is a ratio of VINT or a device threshold, which moves by more than 20 mV over the corners. The host reference VREF (1.2 V) would serve, but edram_macro does not bring it into edram_core.

Fix: partial. The ratio is now 0.884, exact near 1.75 V. The error is -20 mV at 1.90 V, where the weakest 1 is read, +20 mV at 1.55 V and +38 mV at 1.40 V, where a 0 still has about 160 mV of margin. The requirement stays missed at 1.40 to 1.50 V until VREF reaches the core.

On the extracted column the error at the first read after a change of mode is larger: `signoff
sim signoff/edram.toml reads --corner typical` gave VREF_SA 1.548 V against VINT 1.637 V (111 mV
above VINT - 0.2 V) at the first sense enable after the change to direct mode, and 70 mV above it
after the change back; every bit of the run was still read right. Where VREF_SA stands at that
instant (the divider through the extracted reference wire, or the precharged local nodes) has not
been traced yet.
