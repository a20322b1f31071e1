# Column at the array's pitch

The column is 6.60 um wide and 175.82 um tall (1160 um^2), so sixteen columns abut. The periphery is drawn as one device row per channel: the sense amplifier and precharge in eleven rows under the array, the write driver in three rows above it. Every row faces the channel above it and reaches its met3 tracks on met2. Nets that appear in several channels are joined by met4 risers, and VINT and VSS run in met4 spines at the two edges (VINT also through the array, beside the read bitline).

| Run | Result |
|---|---|
| `signoff run signoff/column.toml` | DRC clean in KLayout and Magic, LVS match, floating storage plate caught, column bench 0 errors at typical, slow and fast, width 6.60 um |
| KLayout DRC of three abutted columns (the kit's deck, by hand) | no violation |

| Net (extracted, capacitance only) | Wire and coupling |
|---|---|
| rbl | 22.8 fF, plus 6.4 fF of amplifier input |
| wbl | 25.4 fF |
| refl | 12.9 fF, on top of the MOS capacitor |
| SAE | 16.6 fF |
| outr, outf | 20.2 fF, 18.1 fF |

The SAE load of one column is 34.6 fF at typical, measured as the charge of a 0 to 1.55 V step into the extracted column (gates and wire), so sixteen columns take about 0.55 pF. The 4/0.5 um tail alone is about 17 fF of it.

## Failures met on the way

The first pitch layout lost 16 of 32 bits at slow in the column bench. The read bitline carried 22.6 fF of wire, and refl had 2.8 fF of coupling to the tail against 0.6 fF on rbl, so the tail's fall kicked refl about 40 mV further than the bitline. The input channels now order their tracks as tail, xr, rbl, refl, xf, so that both inputs see alike neighbours and the tail is kept away from them, and the bitline's gate contacts sit on the side nearest the bitline.

Three abutted columns first gave 28 met4 spacing violations, between the VINT spine's via pads and the next column's VSS spine. The VSS spine moved in by 0.05 um.
