# Read energy above 15 pJ with the completion-ended read

Failing case: the sign-off run of read_energy (typical, extracted column, all ones) gave 16.04 pJ against the 15 pJ limit. The first cut drew about 4.1 pC (6.42 pJ). `signoff sim signoff/edram.toml read_energy --corner typical` on commit 39fb5b6 (extracted column) gives the same 16.04 pJ (q_read 11.26 pC, q_idle 0.69 pC, VINT 1.518 V).

## Where the charge goes

The run's own deck and netlist were rerun with a zero-volt source in the VINT connection of every core instance, of every group of devices in the control, and of every group of devices in each extracted column (typical, extracted column, ngspice batch). The read cycle is 22.32 to 22.34 us and the idle cycle 22.36 to 22.38 us, as in the bench.

| Branch | Read cycle (pC) | Idle cycle (pC) |
|---|---|---|
| Sense amplifiers, enable chain to the latch clock (16) | 2.569 | -0.011 |
| Sense amplifiers, StrongARM latch and its reset (16) | 1.840 | 0.008 |
| Sense amplifiers, preamplifier loads and tail (16) | 1.064 | 0.011 |
| Sense amplifiers, output latch and Q driver (16) | 0.662 | 0.003 |
| Sense amplifiers, local reference node (16) | 0.171 | 0.000 |
| Read bitline precharge (16) | 0.602 | 0.002 |
| Write drivers and column wiring to VINT (16) | -0.019 | 0.006 |
| Control, SAE driver | 0.817 | 0.000 |
| Control, replica write pulse | 0.267 | 0.003 |
| Control, earliest-SAE chain | 0.245 | -0.003 |
| Control, DONE pull-up and its inverters | 0.234 | 0.000 |
| Control, PCB driver | 0.234 | -0.001 |
| Control, clock buffers | 0.202 | 0.001 |
| Control, end timer | 0.195 | 0.009 |
| Control, read state | 0.169 | 0.000 |
| Control, replica read path and detector | 0.148 | 0.001 |
| Control, RPH driver | 0.092 | 0.001 |
| Control, timeout | 0.074 | -0.001 |
| Control, other (delayed clock, REN, registers, write strobes) | 0.106 | 0.007 |
| sa_ref divider and its inverter | 0.506 | 0.000 |
| Write bitline park | 0.165 | 0.005 |
| RWL driver of row 5 | 0.103 | 0.001 |
| RWL drivers of the other 15 rows | -0.006 | 0.003 |
| Row decoder | 0.068 | 0.001 |
| WWL drivers | 0.000 | 0.001 |
| Total through vprobe | 10.510 | 0.049 |

The sixteen sense amplifiers draw 6.31 pC, 60 % of the read. Their energy is the switched capacitance of the extracted layout. The enable chain draws 0.16 pC a column, of which the latch-clock driver alone takes 53 fC. The latch draws 0.115 pC a column, most of it when it resets, because the reset devices recharge orr, xr, xb and, through the input pair whose gates return to VINT once the preamplifier is off, the tail node to about 0.93 V. The preamplifier draws its 14 uA for as long as SAE is high, 6.0 to 11.3 ns after CLK.

The unselected cells draw nothing measurable. The fifteen unselected RWL drivers deliver -0.006 pC in all, and the bitline of a 1 is still at 0.23 V when the read ends, so its recharge is only the 0.60 pC of sixteen 25 fF bitlines. The cause given in the first version of this note, unselected cells feeding the discharged bitline for the length of the read, is therefore not the one.

At typical the read state lasts 8.9 ns (rs 1.86 to 10.77 ns after CLK). The 8 ns timeout therefore fires near the end of every read and toggles the nine stages of the end timer, which costs 0.27 pC with the timeout itself, although the replica tripped at 4.0 ns. The SAE driver's 0.82 pC is its load and not a crossover current: with the output stage split into a PMOS on the NAND output and an NMOS held off through the read, the probed deck drew 0.84 pC there (typical, extracted column).

## Run-to-run scatter of the bench

Two effects move e_read_pj by about 1 pJ each without any change to the read, so a change of the circuit must be judged with the branch currents, not by the figure alone.

The read of ones flips Q only in the columns whose Q held 0, and each flip costs about 0.07 pC (the 20 fF load, the output latch and the driver). Before the read Q holds whatever the output latches powered up to, and that moves with any change to the netlist, even the probes: 5 of 16 columns flipped in the probed run and all 16 in the sign-off run, which drew 0.75 pC more, all of it between 9 and 10 ns when Q changes.

After the clock stops the time step grows to about 10 ns, and the current through vprobe alternates in sign from one time point to the next (+84, -47, +83, -53 and +69 uA in the sign-off run). The idle cycle holds two or three such points, so q_idle takes whatever values they give: 0.69 pC in the sign-off run and 0.12 pC in the probed run, against about 0.05 pC from the mean of neighbouring points. The -1.4 pC idle charge of the withdrawn reference attempt below is probably the same ringing.

With every Q flipping and the idle charge at 0.05 pC, the read of commit 39fb5b6 is about 17.1 pJ.

## Smaller reference current, tried and withdrawn

sa_ref's divider was lengthened by 1.54 (upper leg 3.54 um, lower units 6.16 um), which lowers its current from about 200 to 130 uA while REN is high. `signoff sim signoff/edram.toml read_energy --corner typical` (extracted column, control with the replica pulse from the clock's fall) gave 18.5 pJ against 15.8 pJ for the same tree with the divider as drawn. The idle cycle that the bench subtracts then returned charge to VINT (-1.4 pC against +0.03 pC). The explanation given at the time was that, with a time constant near 1 ns for its 0.6 pF, the divider no longer settles VREF_SA and the sixteen local references within the read. The probed run shows that, with the divider as drawn, refl comes within 5 mV of its final level only about 3.3 ns after REN rises, 0.7 ns before SAE, so a smaller divider current leaves it short of its level at SAE. The divider is back as drawn.

The replica write pulse from the clock's fall alone moved the figure from 16.0 to 15.8 pJ (same bench, sim).

## Timer held after the replica trips, SAE ended by DONE, tried and withdrawn

Two changes in the control were made together. The timeout's charging device took waitn instead of rsx as its gate, so that the timer charges only while the read waits for the replica and then holds its level until rs falls. The SAE gate became a four-input NAND of rs, early, trip and donen (4 um devices, as strong as the three of 3 um before), so that SAE falls when DONE rises instead of 0.5 ns after rs falls.

| Run (extracted column) | Commit 39fb5b6 | This attempt |
|---|---|---|
| read_energy, typical | 16.04 pJ | 14.97 pJ (q_read 9.98 pC, q_idle 0.13 pC) |
| access, slow | 10.59 ns (fastest 10.19 ns) | 10.61 ns (fastest 10.16 ns) |
| pattern, fs_cold, VEXT 3.6 V | 0 of 512 errors, 48 bits under 60 mV (weakest 21.0 mV), 16 of 256 lost in the reads of ones | 0 of 512 errors, 56 bits under 60 mV (weakest -23.0 mV), 8 of 256 lost in the reads of ones |

The probed deck of this attempt (typical, extracted column, 5 of 16 Q flipping as in the probed run above) drew 10.25 pC against 10.51 pC. The end timer no longer ran (0.195 pC saved) and the timeout drew 0.054 pC less. The NAND did nothing: donen, which now drives a NAND input through the 0.42 um NMOS of its inverter, fell 0.45 ns after DONE crossed VINT/2, so SAE still fell at 11.30 ns and rs fell 0.3 ns later than before (11.07 ns). The change is worth about 0.4 pJ, and the figure's fall to 14.97 pJ came mostly from the scatter above. It was withdrawn because access at slow became 0.02 ns slower and the pattern at fs_cold had more weak bits, the weakest of them on the wrong side of the reference at SAE.

## Same timer, NAND ordered for speed, tried and withdrawn

The second attempt kept the timer change and the four-input NAND, put early on the device next to the output (early is the last input at typical and slow, so the nodes below it are already empty when it switches), and widened the NMOS of the DONE inverter to 1.26 um, so that donen falls about 0.2 ns after DONE crosses VINT/2 rather than 0.45 ns.

| Run (extracted column) | Commit 39fb5b6 | This attempt |
|---|---|---|
| read_energy, typical | 16.04 pJ | 16.46 pJ (q_read 10.94 pC, q_idle 0.10 pC) |
| access, slow | 10.59 ns (fastest 10.19 ns) | 10.59 ns (fastest 10.21 ns) |
| pattern, fs_cold, VEXT 3.6 V | 0 of 512 errors, 48 bits under 60 mV (weakest 21.0 mV), 16 of 256 lost in the reads of ones | 16 of 512 errors, 48 bits under 60 mV (weakest 23.4 mV), 16 of 256 lost in the reads of ones |

The probed deck (typical, extracted column, 6 of 16 Q flipping) drew 10.28 pC, 0.30 pC less than commit 39fb5b6 at equal flips, about 0.45 pJ. SAE fell at 11.05 ns instead of 11.28 ns, only 0.23 ns earlier, because saen still rises through the NAND's 1.68 um PMOS into the 30 um output stage in about 0.5 ns, so the preamplifiers saved only 0.06 pC. In the pattern at fs_cold the first read (320 ns) had no sense enable within its cycle and kept the previous word, and the read at 960 ns lost 8 ones. The cause was not traced. The attempt was withdrawn because the figure stayed over 15 pJ and the pattern lost bits.

## What is left

To read a word of ones in 15 pJ, with every Q flipping and the true idle charge, the read must draw about 1.3 pC less than today's 11.2 pC. That is half of everything the control draws and more than any change of its timing can save. The timer change alone saves 0.25 pC at typical without touching the sense path, but it was only run together with the NAND, so it must be checked on its own, at fs_cold above all, before it is taken up. The rest must come from the sixteen drawn sense amplifiers, which must draw about a quarter less, and that needs the smaller, pitch-matched amplifier that the column floorplan calls for in any case.
