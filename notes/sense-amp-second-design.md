# Sense amplifier of the second read path

The sense amplifier is a StrongARM latch with its inputs on RBL and on the local reference refl, a NAND set-reset latch, an output inverter and the two-device completion stack on DONE. It has 24 devices and no resistor. SAE drives the tail, the two output resets, the reference switch and the bitline dummy directly.

| Group | Devices | W/L (um) |
|---|---|---|
| Input pair | xinr, xinf | 4/0.5 each, two fingers, common-centroid over two rows with dummies |
| Tail | xtail | 2/0.15 |
| Cross-coupled pair | xnr, xnf, xpr, xpf | 4/0.5 each |
| Output resets | xrr, xrf | 0.42/0.15 |
| Reference switch, bitline dummy | xrsw, xrdum | 0.84/0.15 each |
| Reference capacitor | xcref | NMOS 3/1, about 25 fF |
| Completion | xdn1, xdn2 | 0.84/0.15 |
| Output latch | xs1p .. xr1n | PMOS 1.68/0.15, NMOS 1.26/0.15 |
| Output driver | xqp, xqn | 3/0.15 and 1.5/0.15 |

refl follows VREF_SA through the switch while SAE is low and is never precharged to VINT, so VREF_SA only has to be ready at the clock edge.

## Offset

The offset bench (`python3 -m edram.sa_offset`, bench sa_offset in signoff/edram.toml) reads thirty separate amplifiers with the kit's mismatch on, seed 11, each on its own floating 25 fF bitline, schematic. It also prints the charge that one amplifier draws from VINT for a read that flips Q.

| Attempt | Change | Amplifiers | Sigma |
|---|---|---|---|
| 1 | Input pair 1/0.5, cross-coupled pair 0.84/0.3 | 16 | 22.1 mV typical |
| 2 | Input pair 4/0.5, cross-coupled pair 1/0.5 | 16 | 12.3 mV typical |
| 3 | Cross-coupled NMOS 2/0.5 | 16 | 9.25 mV typical |
| 4 | NAND output latch, internal resets left out for the device count | 16 | 10.7 mV typical, 13.3 mV slow |
| 5 | Input pair 4/1 | 16 | 13.7 mV slow |
| 6 | Cross-coupled NMOS 4/0.5, PMOS 2/0.5 | 16 | 9.5 mV slow |
| 7 | Cross-coupled PMOS 4/0.5 | 16 | 8.9 mV slow |
| 8 | The same, thirty amplifiers | 30 | 7.83 mV typical, 8.35 mV slow, 6.73 mV fast |

A StrongARM latch has no gain ahead of its cross-coupled pair, so that pair's mismatch counts nearly in full. A longer input pair (attempt 5) did not help. Sixteen amplifiers leave the sigma uncertain by about a fifth, so the bench now reads thirty.

The trade with the bitline is the input gate. Each input device is 2 um^2. With its source floating between reads it sits near threshold, and the extracted read bitline carries 22.8 fF of wire and coupling on top of the devices.

## Kickback

sa_kick against the 10 mV limit (schematic):

| Attempt | Change | Typical | Slow | Fast | sf_cold | fs_cold |
|---|---|---|---|---|---|---|
| 1 | 0.5 um^2 input, 20 fF MIM on refl | 0.8 | 1.8 | | | |
| 2 | 2 um^2 input, 20 fF MIM | 12.4 | | | | |
| 3 | 25 fF MIM | 20.5 | | | | |
| 4 | 22 fF MIM | 5.1 | 15.9 | | | |
| 5 | Switch 0.42/0.3 | 3.7 | 12.8 | | | |
| 6 | Dummy removed | 25.5 | 49.5 | | | |
| 7 | Switch 0.42/1, no dummy | 63.4 | 92.3 | | | |
| 8 | Switch and dummy 0.84/0.15, 25 fF MIM | 0.2 | 28.4 | | | |
| 9 | MOS capacitor 3/1 in place of the MIM | 0.02 | 5.8 | 26.1 | | 0.08 |
| 10 | Switch and dummy of high threshold | -5.0 | | 26.3 | | |
| 11 | Larger cross-coupled pair (final) | -8.3 | -0.7 | 10.6 | -1.8 | -9.8 |

The figures are the floating decision point against VREF_SA in mV. The tail pulls both inputs down by about 0.3 V when it fires, so a capacitance ratio off by a few percent between refl and the bench's ideal 25 fF bitline moves the decision point by tens of millivolts. The MIM capacitor follows the capacitor corner (attempt 8, slow), which the MOS capacitor does not. The switch's channel charge reaches refl and, through the shared VREF_SA, the other amplifiers, and the dummy on RBL balances only the part that lands on refl. The row is missed at fast by 0.6 mV, and the spread over the five corners (20.4 mV) leaves no value of the capacitor that meets it everywhere.

## SAE to Q and charge

The column bench on the extracted column (`signoff run signoff/column.toml`) gives SAE to Q of 0.95 ns at slow, 0.85 to 0.95 ns at typical and 0.84 ns at fast for reads with a full signal. The stored 1s of that bench arrive at SAE at slow about 10 mV short of refl and are read right only after 1.65 to 1.75 ns, because the bench fires SAE a fixed 4 ns after RWL. A first output latch with PMOS set devices against static keepers took 4.05 ns at slow, because the set devices fought the keepers while both latch outputs dipped (wide layout, extracted).

The charge from VINT a read, with Q flipping into 20 fF, is 0.14 pC at fast (sa_offset).
