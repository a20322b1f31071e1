# Read sequence at the other corners

The rows of the read sequence (first read after power-up, reads after 10 us clock pauses in both modes, reads straight after each change of mode) are judged at typical in CI. The reads bench was run once at each other corner, outside CI (`signoff sim signoff/edram.toml reads --corner CORNER`, extracted column, commits 39fb5b6 and 4bdc35b, same circuits).

| Corner | Bit errors of 624 | First read | After pauses (160 bits) | After mode changes (320 bits) | VREF_SA above VINT - 0.2 V at the first read into direct mode, into limiter mode |
|---|---|---|---|---|---|
| slow | 0 | 0 | 0 | 0 | 86 mV, 92 mV |
| fast | 0 | 0 | 0 | 0 | 66 mV, 101 mV |
| sf_cold | 0 | 0 | 0 | 0 | 73 mV, 86 mV |
| fs_cold | 128 | 0 | 24 | 104 | 138 mV, 91 mV |

The refresh bench (the reads after one 100 us refresh interval) read all 128 bits at slow and at fs_cold (`signoff sim signoff/edram.toml refresh --corner CORNER`, extracted column, commit 4bdc35b).

Failing case: at fs_cold every lost bit is a stored 1 read as 0, in the reads after the pause in limiter mode and in the reads at the top of direct mode and after the change back to limiter mode. These are the ones written at the lowest VINT of the sequence and read at a higher one, which is the weakest 1 of the specification.

Cause: the one described in notes/weakest-one-sense-time.md. The replica cells are rewritten at the present VINT in every cycle and the delay chains speed up with VINT, while a 1 written at a low VINT does not get stronger when VINT rises, so at the corner with the slowest NMOS the sense enable comes before the weakest 1 has moved its bitline far enough. The reference error after a change of mode (up to 138 mV, notes/reference-ratio-range.md) takes a further part of that 1's margin.

Fix: none yet. The rows stay at typical in CI, and the other corners are listed as reads-corners in signoff/pending. The refresh bench was not run at fast and sf_cold.

The rows are now judged at every corner, with the refresh interval, a March sequence and continuous access through both switching points in the same run (notes/read-sequence-one-run.md).
