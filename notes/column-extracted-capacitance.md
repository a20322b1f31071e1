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

The signal column is the column bench (bench/column_drawn.sp, SAE 4 ns after RWL falls) on the extracted netlist at the slow corner, with the first sense amplifier and its signal taken against VREF_SA.

Cause: the read bitline crosses every cell's word lines and storage-node wiring and runs 70 um of met2, which alone gives about 0.8 fF a cell (13 fF over 16 cells). The periphery adds the channel track, the stubs to the precharge and to the eight input fingers, and 1.8 fF of fringe to the preamplifier's tail. The write bitline runs under the VSS plate of the storage capacitors and picks up 13.8 fF to VSS there.

Fix: the layout changes in the table. The read bitline cannot come down to 13 fF in this cell, because the array part alone is about that.

## With the frozen sense amplifier

| Net | Extracted wire capacitance | Schematic estimate |
|---|---|---|
| rbl (read bitline) | 19.6 fF, of which 9.5 fF to VSS, 1.8 fF to the preamplifier tail, 0.9 fF to VINT, 0.85 fF to wbl, 0.77 fF to PCB | 13 fF |
| wbl (write bitline) | 23.7 fF, of which 13.8 fF to VSS | 13 fF |
| xsa refl (local reference) | 15.6 fF, of which 3.3 fF to VINT and 2.9 fF to VSS, on top of the 20 fF MIM | none |

Column bench at the slow corner, SAE 4 ns after RWL falls, signal against the local reference refl:

| Netlist | Weakest signal at SAE | Read errors |
|---|---|---|
| Schematic with the 13 fF estimates added back | 199 mV | 0 |
| Schematic without wire loads | 212 mV | 0 |
| Extracted | 54 mV (51 mV at half the maximum step) | 0 |

The weakest reads are stored ones. In the extracted column the precharged bitline sits 54 mV above VINT when PCB rises (12 mV in the schematic), because of the 0.77 fF from PCB, and the bitline then falls 0.29 V in the 4 ns where the schematic falls 0.43 V. The read timing and the local reference load (cref, sized so that both inputs take the same kick) must be checked against these extracted figures.
