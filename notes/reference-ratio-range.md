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

## A reference subtracted from VINT (sa_ref_vref)

cir/sa_ref_vref.sp takes VREF as a fifth port and subtracts VREF / 6 from VINT, so the drop does not depend on VINT at all. One 0.94 kOhm poly unit (xr2) runs from VINT to the output node, a PMOS pass device (80 um) carries its current down into six more units of the same size to ground, and a five-transistor error amplifier drives the pass gate so that the top of the six units sits at VREF. The current is then VREF over six units and the drop on the seventh is VREF / 6, set only by the count of matched units. VREF reaches the amplifier through 93 kOhm onto 0.4 pF, so the channel charge of the input pair never reaches the pin. Between reads the pass gate is held at VINT, the tail is off and the output switch (xout) is open, so nothing but leakage flows. The output switch opens with REN because REN can fall before SAE has opened the local switches.

bench/sa_ref_vref.sp drives sixteen copies of the sense amplifier's reference input and preamplifier (precharge, switch, dummy, 20 fF MIM capacitor and preamplifier half) from a VINT source, with VREF at 1.2 V through 10 kOhm and 50 fF at the pin. Every read starts with VREF_SA and the local nodes precharged to VINT. REN rises at 0.1 ns and SAE starts to rise at 2.9 ns. The figures below are VREF_SA at that instant less VINT - 0.2 V, from `make reference` (`signoff sim sweeps/reference.toml sa_ref_vref`, schematic netlist, one run a corner).

| Corner | 1.40 V | 1.55 V | 1.70 V | 1.90 V |
|---|---|---|---|---|
| typical | +12.5 mV | +3.3 mV | +1.0 mV | -2.4 mV |
| slow | +20.9 mV | +10.5 mV | +5.8 mV | +0.9 mV |
| fast | +7.3 mV | -2.5 mV | -5.3 mV | -8.2 mV |
| sf_cold | +18.4 mV | +1.7 mV | 0.0 mV | -2.4 mV |
| fs_cold | +11.3 mV | +5.1 mV | +2.3 mV | +0.3 mV |

The error is within 20 mV everywhere except at VINT 1.40 V at the slow corner, where it is 0.9 mV over. At VINT 1.40 V the output should sit at 1.20 V, the level of the top of the six units, so the pass device has no headroom left. The loop saturates and the leg falls back to a 6/7 divider, which is exact at 1.40 V except for the drop on the pass device. At the slow corner that drop is largest. The remaining positive error at the other VINT is the output still settling through xr2 and the output switch (about 0.8 ns) at the sense instant.

Other figures from the same runs:

| Figure | typical | slow | fast | sf_cold | fs_cold |
|---|---|---|---|---|---|
| VINT current with REN low, VINT 1.90 V | 13 nA | 3 nA | 1.44 uA | 2.6 nA | 9.9 nA |
| VREF current with REN low | -0.11 nA | -0.03 nA | -0.35 nA | -0.17 nA | -0.09 nA |
| VREF mean shift, reads at 50 MHz, VINT 1.55 V | -2 uV | -3 uV | -1 uV | -2 uV | -2 uV |
| VREF ripple at the pin, same reads | 0.22 mV | 0.18 mV | 0.28 mV | 0.24 mV | 0.20 mV |
| VREF mean current, same reads | 0.23 nA | 0.31 nA | 0.13 nA | 0.23 nA | 0.21 nA |
| Error at the tenth read, same reads | +3.5 mV | +11.0 mV | -2.5 mV | +1.9 mV | +5.3 mV |
| Charge from VINT a read | 1.18 pC | 0.97 pC | 1.44 pC | 1.29 pC | 1.05 pC |

The tenth read of a burst differs from the first by at most 0.5 mV, so the state left by one read does not carry into the next. Every node inside the block is driven between reads (pass gate at VINT, the six units to ground, the filter at VREF) and VREF_SA starts each read from VINT, so there is no held value for the reference to recover from. The standby current is leakage, mostly of the 80 um pass device, which reaches 1.44 uA at the fast corner and 70 C.

The drop depends on the match of the seven units and on the offset of the error amplifier, which reaches the output divided by six. Ten mismatch samples at typical (seeds 1 to 10, same bench and netlist) gave the errors below. The spread of about 3 mV (one sigma) comes on top of the corner errors, so at the slow corner and 1.40 V most samples would be expected to miss the 20 mV.

| VINT | 1.40 V | 1.55 V | 1.70 V | 1.90 V |
|---|---|---|---|---|
| Mean | +11.9 mV | +2.4 mV | 0.0 mV | -3.3 mV |
| Sigma | 1.5 mV | 3.1 mV | 3.2 mV | 3.1 mV |
| Lowest | +10.0 mV | -1.8 mV | -4.3 mV | -7.6 mV |
| Highest | +14.8 mV | +8.3 mV | +6.1 mV | +2.8 mV |

It could replace the divider only after two changes. VREF must be brought into edram_core, which is a port change at the core and the macro, and the slow corner at 1.40 V needs either a wider pass device or a lower current in the leg. It also costs more than the divider: about 1.2 pC a read from VINT (about 1.8 pJ at 1.55 V, against the 1 pJ budgeted for the divider), 1.44 uA of leakage at the fast hot corner that a stacked foot switch in the six-unit leg would cut, and the area of an 80 um PMOS, a 0.4 pF MIM capacitor and the 93 kOhm filter. The kickback on VREF_SA after SAE has not been measured with this block in sa_kick.
