# Sense amplifier of the second read path

The sense amplifier is a StrongARM latch with its inputs on RBL and on the local reference refl, a NAND set-reset latch, an output inverter and the two-device completion stack on DONE. It has 23 devices and no resistor. SAE drives the tail, the two output resets and the reference switch directly.

| Group | Devices | Sizes (W/L, um) |
|---|---|---|
| Input pair | xinr, xinf | 4/0.5 each, four fingers, common-centroid with dummies |
| Tail | xtail | 2/0.15 |
| Cross-coupled pair | xnr, xnf, xpr, xpf | NMOS 2/0.5, PMOS 1/0.5 |
| Output resets | xrr, xrf | 0.42/0.15 |
| Reference switch and capacitor | xrsw, xcref | PMOS 0.42/0.3, MIM 3.2 x 3.2 um (22 fF) |
| Completion | xdn1, xdn2 | 0.84/0.15 |
| Output latch | xs1p .. xr1n | 0.84/0.15 |
| Output driver | xqp, xqn | 2/0.15 and 1/0.15 |

refl follows VREF_SA through the switch while SAE is low and is never precharged to VINT, so VREF_SA only has to be ready at the clock edge. The SAE gate load of one amplifier is about 9 fF on the extracted column (tail, two resets, switch and wire).

## Offset sigma

The offset bench (`python3 -m edram.sa_offset`, bench sa_offset in signoff/edram.toml) reads sixteen separate amplifiers with the kit's mismatch on, seed 11, each on its own floating 25 fF bitline, schematic.

| Attempt | Change | Sigma at typical | Mean |
|---|---|---|---|
| 1 | Input pair 1/0.5, cross-coupled pair 0.84/0.3 | 22.1 mV | 1.5 mV |
| 2 | Input pair 4/0.5, cross-coupled pair 1/0.5 | 12.3 mV | -12.0 mV |
| 3 | Cross-coupled NMOS 2/0.5 | 9.25 mV | 20.9 mV |
| 4 | NAND output latch, internal resets left out (device count) | 10.7 mV | 6.8 mV |

The latch's own pair dominated after attempt 1, because a StrongARM has no gain ahead of it. The figure at slow and fast has not been run on the final circuit. The trade is the input gate on RBL: 2 um^2 a side, where 0.5 um^2 gave 22 mV.

## Kickback

sa_kick (schematic) against the 10 mV limit:

| Attempt | Change | Typical | Slow |
|---|---|---|---|
| 1 | 0.5 um^2 input, 20 fF on refl | 0.8 mV | 1.8 mV |
| 2 | 2 um^2 input, 20 fF | 12.4 mV | not run |
| 3 | 25 fF | 20.5 mV | not run |
| 4 | 22 fF | 5.1 mV | 15.9 mV |
| 5 | Switch 0.42/0.3 | 3.7 mV | 12.8 mV |

Cause: the tail starts to pull both inputs down while SAE is still below the switch's turn-off point, so refl is partly restored from VREF_SA and RBL is not. The effect depends on the thresholds and changes sign between typical and slow. The larger input pair that the offset needs makes the common kick about 0.3 V.

## SAE to Q

On the extracted column at slow (column bench, first output latch with PMOS set devices against static keepers) SAE to Q was 4.05 ns, because the set devices fought the keepers while both latch outputs dipped. The NAND latch gives 0.91 ns at slow on the schematic with a stiff 25 fF bitline (a debug deck, not a bench). The extracted figure of the final circuit is in notes/column-second-design-layout.md.

## Final circuit on the extracted column

The dummy on RBL (0.42/0.15, gate on SAE) was taken out after the column bench at slow lost 7 of 32 bits with it: its gate lifted the floating bitline by 13 mV just before SAE, and the weakest signal at SAE fell to 2.6 mV. Without it the column bench reads every bit at typical, slow and fast (weakest 215, 43.8 and 214 mV, `signoff run signoff/column.toml`, extracted), but sa_kick at slow gives 49.5 mV (schematic), so the kickback row is missed and the dummy's charge must be cancelled another way, for example a dummy on refl driven from the opposite edge.

| Figure (extracted column, column bench) | Typical | Slow | Fast |
|---|---|---|---|
| Worst SAE to Q over the 32 reads | 0.97 ns | 1.66 ns | 0.87 ns |
| Weakest signal at SAE | 215 mV | 43.8 mV | 214 mV |

SAE to Q at slow misses the 1.0 ns limit on the extracted column (0.91 ns on the schematic), because each latch output carries about 12 fF of wire in the present single-row layout. The charge from VINT a read has not been measured yet.
