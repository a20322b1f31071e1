# Sense amplifier of the second read path

The sense amplifier is a StrongARM latch with its inputs on RBL and on the local reference refl, a NAND set-reset latch, an output inverter and the two-device completion stack on DONE. It has 24 devices and no resistor. SAE drives the tail, the two output resets, the reference switch and the bitline dummy directly.

| Group | Devices | W/L (um) |
|---|---|---|
| Input pair | xinr, xinf | 4/0.5 each, two fingers, common-centroid over two rows with dummies |
| Tail | xtail | 4/0.5 |
| Cross-coupled pair | xnr, xnf, xpr, xpf | 4/0.5 each |
| Output resets | xrr, xrf | 0.42/0.15 |
| Reference switch, bitline dummy | xrsw, xrdum | 0.84/0.15 each |
| Reference capacitor | xcref | NMOS 3.15/1, about 26 fF |
| Completion | xdn1, xdn2 | 0.84/0.15 |
| Output latch | xs1p .. xr1n | PMOS 1.68/0.15, NMOS 2/0.15 |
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
| 9 | Tail 4/0.5 and output latch NMOS 2/0.15 (final) | 30 | 7.58 mV typical, 9.44 mV slow, 6.32 mV fast |
| 10 | Cross-coupled PMOS 3/0.5, for the charge | 30 | 10.003 mV slow, withdrawn |

A StrongARM latch has no gain ahead of its cross-coupled pair, so that pair's mismatch counts nearly in full. A longer input pair (attempt 5) did not help. Sixteen amplifiers leave the sigma uncertain by about a fifth, so the bench now reads thirty.

The trade with the bitline is the input gate. Each input device is 2 um^2. With its source floating between reads it sits near threshold, so one amplifier adds 6.4 fF to RBL at 1.45 V and 6.3 fF at 1.30 V (AC at the operating point, typical, schematic), against 22.8 fF of extracted wire and coupling on the read bitline. The 0.5 um^2 input of attempt 1 gave 22 mV of sigma.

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
| 11 | Larger cross-coupled pair | -8.3 | -0.7 | 10.6 | -1.8 | -9.8 |
| 12 | Tail 2/0.5 | -6.1 | -1.8 | -1.6 | | -6.7 |
| 13 | Tail 2/0.3 | | | -8.7 | | -9.7 |
| 14 | Tail 4/0.5 | -8.2 | | 2.0 | | |
| 15 | Capacitor 3.3/1 | 3.7 | | 14.4 | | |
| 16 | Capacitor 3.15/1, output latch NMOS 2/0.15 (final) | 0.6 | 6.2 | 8.7 | 5.4 | -0.5 |
| 17 | Cross-coupled PMOS 3/0.5, withdrawn | | | 10.2 | | |

The figures are the floating decision point against VREF_SA in mV. The tail pulls both inputs down by about 0.3 V when it fires, so a capacitance ratio off by a few percent between refl and the bench's ideal 25 fF bitline moves the decision point by tens of millivolts. The MIM capacitor follows the capacitor corner (attempt 8, slow), which the MOS capacitor does not. A tail of L = 0.5 um stops the common node from falling as far, which narrowed the spread over the corners from 20.4 to 8.7 mV (attempts 11 and 16). The row is met at all five corners, with fast closest at 8.7 mV, and about 12 mV moves with each tenth of the reference capacitor.

## SAE to Q and charge

| Figure | Typical | Slow | Fast | Run |
|---|---|---|---|---|
| SAE to Q, a 0 read with full signal | 0.94 ns | 1.04 ns | 0.88 ns | column bench, extracted, crossings interpolated |
| SAE to Q, a 1 read | 1.00 ns | 1.52 to 1.61 ns | 0.88 ns | the same |
| Charge from VINT, a read flipping Q into 20 fF | 0.147 pC | 0.153 pC | 0.152 pC | sa_offset, schematic |

A read of 1 passes three gates after the latch (both NANDs and the driver), a read of 0 two. At slow the stored 1s of the column bench reach SAE about 10 mV short of refl, 4 ns after RWL, so their time is set by the small signal. Attempts at SAE to Q: the first output latch with PMOS set devices against static keepers took 4.05 ns at slow (wide layout), because the set devices fought the keepers while both latch outputs dipped; the NAND latch 1.16 ns for a 0 read at slow on the first pitch layout; wider NAND devices (1.68/1.26) and driver 0.96 ns; the longer tail that the kickback needs 1.24 ns, won back to 0.98 ns with a 4 um tail; NAND NMOS of 2 um moved the 1 read at typical from 1.04 to 1.00 ns and the 0 read at slow from 0.98 to 1.04 ns.

The charge is over by 2 % at slow and fast. About 60 fC of it is the latch output that falls and is reset, loaded by the 2 um^2 cross-coupled gates that the offset needs. A cross-coupled PMOS of 1.5 um^2 gave 0.148 pC at slow but an offset of 10.003 mV and a kickback of 10.2 mV at fast, and was withdrawn.
