# Drawn column with the second sense amplifier

The column is drawn with the existing single-row placer, so the periphery still lies side by side in one NMOS row, one channel and one PMOS row under the array. It passes DRC in KLayout and Magic, matches in LVS (`signoff run signoff/column.toml`), and the planted floating storage plate is still caught by LVS.

| Figure | Value |
|---|---|
| Size | 50.76 x 90.67 um |
| Area | 4602 um^2 |
| Read bitline wire (extracted, capacitance only) | 16.8 fF |
| refl wire, on top of the 22 fF MIM | 9.7 fF |
| SAE wire and gates a column | 7.9 fF |

The row column_width (floorplan.width_um at most 6.6 um) fails at 50.76 um. A layout at the pitch needs the periphery folded into about six stacked device rows for the sense amplifier and three for the write driver, because a 6.6 um row holds at most two PMOS strips at the placer's 0.7 um stub pitch (met3 pads of 0.38 um under met4 stubs). Nets that cross from one row pair to the next then need met4 risers clear of the PMOS stubs, and VINT a riser through the array clear of the cell's met4 strap (x from 5.9 to 6.2 um). That work has not been started.
