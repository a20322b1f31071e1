# Read energy bench: Q history and the idle cycle

The read_energy bench moved by about 1 pJ from run to run with no change to the read (notes/read-energy-extracted.md). Two causes were found there. Q held its power-up state before the read of ones, so the number of columns that flipped changed with the netlist. In the idle cycle that was subtracted the step grew to about 10 ns and the probe current alternated in sign from point to point, so q_idle took whatever two or three points gave (0.69 pC in the sign-off run).

## Changes

The array is written with ones in every row but row 0, which holds zeros. Row 0 is read first and row 5 second, so every Q is low before the read of ones and all sixteen flip in it. The bench prints Q0 and Q15 before and after that read as a check.

The pacer is gated by SAE and by a window source over the cycles that are integrated, so that the step stays near 0.1 ns there while the clock is stopped.

## The idle cycle is the read's tail

With the step bounded, `signoff sim signoff/edram.toml read_energy --corner typical` (extracted column, commit bb27739) gave 16.49 pJ: q_read 11.12 pC, q_idle 0.214 pC, VINT 1.5115 V. Q0 and Q15 went from 0 to 1.51 V in the read. The run held 2.33 GB and took 6.2 CPU-minutes.

The same netlist was rerun with the probe current written out (ngspice, same deck). The read cycle had 264 time points (largest step 0.12 ns) and the idle cycle 235 (0.125 ns). In the idle cycle the mean current through the probe fell smoothly from 18.0 uA in its first 2 ns to 3.8 uA in its last 2 ns, and to 3.3 uA in the 10 ns after it. The 0.21 pC in that cycle is therefore not an idle charge but the end of the read, drawn while the core settles. Subtracting it takes the tail of the read away twice.

The bench now integrates the read cycle and the cycle after it, and subtracts two idle cycles taken 500 ns after the read, when the core has settled:

e_read = (q_read + q_tail − 2 q_idle) · VINT

| Run (typical, extracted column) | q_read | q_tail | q_idle | e_read |
|---|---|---|---|---|
| Read of zeros first, idle cycle right after the read subtracted (commit bb27739) | 11.12 pC | | 0.214 pC | 16.49 pJ |
| Same, tail counted, settled idle subtracted (commit b53186e) | 11.12 pC | 0.214 pC | 0.0078 pC | 17.10 pJ |

The settled idle current is 0.39 uA, so the idle term is now 0.01 pJ, and the figure agrees with the 17.1 pJ that notes/read-energy-extracted.md estimated by hand for every Q flipping and no ringing. The second run took 6.7 CPU-minutes and held 2.33 GB. The row is still missed on the read path of this commit (edram:spec:read_energy in signoff/pending).
