# Extracted bitline and reference capacitance of the drawn column

The read timing was sized with estimated wire loads of 13 fF on each bitline (crbl and cwbl in the first cir/gc_column.sp). The first extraction of the drawn column (`signoff extract signoff/column.toml gc_column`, capacitance only) gave far more on the read bitline.

| Layout | rbl wire | wbl wire | Slow corner, weakest signal at SAE |
|---|---|---|---|
| Read bitline under the capacitor plate, one long channel under a single device row pair | 33.8 fF | 30.5 fF | not run |
| Write driver moved above the array, resistors under the NMOS row | 26.3 fF | 23.2 fF | -3.6 mV |
| Read bitline beside the plate instead of under it | 25.3 fF | 23.2 fF | not run |
| Channel packed, both rbl gate contacts on the channel side | 22.7 fF | 23.7 fF | 16.9 mV |
| Latch inputs next to the preamplifier, bitlines 0.2 um wide | 21.8 fF | 23.7 fF | not run |
| Read device moved under the read bitline, no met1 jog | 19.4 fF | 23.7 fF | 38 mV |
| Read bitline and read device at the edge of the cell, beyond the storage-node via stack | 17.2 fF | 23.8 fF | see below |

The signal column is the column bench (bench/column_drawn.sp, SAE 4 ns after RWL falls) on the extracted netlist at the slow corner, with the first sense amplifier and its signal taken against VREF_SA.

Cause: the read bitline crosses every cell's word lines and storage-node wiring and runs 70 um of met2, which alone gives about 0.8 fF a cell (13 fF over 16 cells). The periphery adds the channel track, the stubs to the precharge and to the eight input fingers, and 1.8 fF of fringe to the preamplifier's tail. The write bitline runs under the VSS plate of the storage capacitors and picks up 13.8 fF to VSS there.

Fix: the layout changes in the table. The read bitline does not come down to 13 fF in this cell, because its 70 um in the array alone carry about 10 fF.

## With the frozen sense amplifier

| Net | Extracted wire capacitance | Schematic estimate |
|---|---|---|
| rbl (read bitline) | 17.2 fF, of which 8.5 fF to VSS, 1.8 fF to the preamplifier tail, 1.05 fF to VINT, 0.65 fF to PCB, 0.47 fF to wbl | 13 fF |
| wbl (write bitline) | 23.8 fF, of which 14.3 fF to VSS | 13 fF |
| xsa refl (local reference) | 15.4 fF, of which 3.4 fF to VINT and 3.0 fF to VSS, on top of the 20 fF MIM | none |

Column bench at the slow corner, SAE 4 ns after RWL falls, signal against the local reference refl:

| Netlist | Weakest signal at SAE | Read errors |
|---|---|---|
| Schematic with the 13 fF estimates added back | 199 mV | 0 |
| Schematic without wire loads | 212 mV | 0 |
| Extracted, read bitline beside the plate (19.6 fF) | 54 mV (51 mV at half the maximum step) | 0 |
| Extracted, read bitline at the edge of the cell (17.2 fF) | 75 mV (71 mV at half the maximum step) | 0 |

The weakest reads are stored ones. Three things take the signal down in the extracted column. The precharged bitline sits about 50 mV above VINT once PCB rises (12 mV in the schematic), mostly from 0.65 fF of wire between PCB and rbl. The bitline carries 4 fF more than the estimate. The stored 1 is about 15 mV lower, because the storage node picks up 0.13 fF of wire to WWL0 and drops further when WWL falls, and the read device works near threshold at the cold corners, so its current falls by about a third. A storage-node route midway between the word lines was tried and was worse (75 to 69 mV at slow), because it traded the WWL coupling for RWL coupling.

The read timing and the local reference load (cref, sized so that both inputs take the same kick) must be checked against these extracted figures.
