# LVS shorts of the drawn column

Two LVS mismatches came up while the column was drawn, both from wires of the periphery that crossed wires they must not touch. Each was seen with `signoff run signoff/column.toml --only drc,lvs` and cleared by the fix below.

## Storage node of row 0 on VINT

Failing case: "port VINT also has 1 cap_mim_m3_1 top plate, 1 nfet_01v8 gate, 1 nfet_01v8 source/drain", with one cell's storage node missing from the match.

Cause: the PMOS row began 1.2 um left of its first device, at x = 5.2 um, and its VINT rail ran over the met1 pad of the storage-node via stack of the lowest cell (x = 5.04 to 5.36 um).

Fix: the periphery rows start 1.8 um beyond the array, so that the rails begin 0.6 um clear of it (rows at 7.4 um for the 5.6 um cell of that time, 8.4 um for the final 6.6 um cell).

## VINT joined to VREF_SA and PCB

Failing case: "the ports VINT and VREF_SA are shorted; the ports VINT and PCB are shorted", with KLayout and Magic reporting met4 spacing errors in the channel.

Cause: the resistors under the NMOS row reach their tracks from below on met4, and the PMOS row reaches its tracks from above on met4. A resistor stub crossed a PMOS stub wherever the PMOS net's track lay below the resistor net's track.

Fix: the nets reached from below (VINT, VREF_SA, refl, pdr, pdb, and without VREF_SA once the frozen sense amplifier dropped its isolation resistor) take the lowest tracks of the channel, and the resistor heads start 2 um right of the first PMOS contact, so that no met4 stub from below meets one from above.
