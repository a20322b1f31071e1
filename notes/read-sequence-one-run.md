# Read sequence in one macro run at every corner

The read rows (first read after power-up, 10 us pauses in both modes, changes of mode, one refresh interval) were judged at typical alone, in two macro runs (reads and refresh), and no bench accessed the macro while VEXT moved through a switching point. They now share one run of the reads bench at every corner, because each macro run powers up again and a whole-macro iteration costs about 20 ms.

## Sequence

The first part is unchanged: the first read after power-up, the limiter words, a 10 us pause in limiter mode, the fall to 1.6 V with reads straight after DCE falls, a 10 us pause in direct mode, the reads at the top of direct mode (1.74 V) and the reads straight after DCE rises. Then:

| Part | VEXT | Cycles | Bits read |
|---|---|---|---|
| March: eight rows written with ones and zeros by turns, four read with ones and zeros by turns, then four rows each written and read in the next cycle with data that flips both the cell and Q | 3.6 V | 20 | 128 |
| Continuous access through the falling point: each row written and read back in the next cycle, ones and zeros by turns, from 300 ns before to 300 ns after the typical DCE edge | 1.72 to 1.60 V, falling at 0.2 V/us | 30 | 240 |
| Continuous access through the rising point, the same pairs, from 300 ns before to 1.2 us after the typical DCE edge | 1.71 to 2.02 V, rising at 0.2 V/us | 76 | 608 |
| Clock held low for one refresh interval (100 us) after the last write, then rows 8 to 15 read; they were last written during the rise, 0.67 to 0.95 us after the typical DCE edge, four with ones and four with zeros | 3.6 V | 8 | 128 |

The combined run read 1,728 bits. The bench prints, for each access window, the time from its start to the DCE edge of the corner and from that edge to its end, and the rows hold them to 100 ns (1 us for the tail of the rise), so a window that misses its change of mode fails. The lowest VINT during the writes of each window is taken from the write cycles alone (edram/pattern.py), so the droop of the reads between them does not count.

## Runs

| Corner | Bit errors (of 1,728) | first, limiter, pause, mode | march | fall | rise | refresh | Lowest write VINT, fall and rise | CPU time | Peak memory |
|---|---|---|---|---|---|---|---|---|---|
| typical | 0 | 0, 0, 0, 0 | 0 | 0 | 0 | 0 | 1.4394 V, 1.4724 V | 76.5 min (4,590 s analysis) | 2.34 GB |
| fs_cold | 472 | 0, 0, 16, 104 | 16 | 64 | 208 | 64 | 1.4690 V, 1.4794 V | 78.4 min (4,702 s user) | 2.34 GB |

All runs are `signoff sim signoff/edram.toml reads --corner CORNER` on the extracted column at commit bb27739, one thread, with one other macro run beside them. The lowest write VINT misses 1.49 V at typical in both windows (notes/write-floor-at-switching-points.md). The first read after each change of mode at typical found VREF_SA 98 mV above VINT − 0.2 V after the change to direct mode and 86 mV after the change back (direct_ref_error_mv, limiter_ref_error_mv).

At fs_cold 448 of the 472 lost bits are ones read as 0, which is the weakest stored 1 of notes/weakest-one-sense-time.md on today's read path:

- Through the falling point every read of ones before DCE falls (four reads, 279 to 39 ns before it) loses all 16 bits. Those ones were written a cycle earlier at 1.469 to 1.481 V, with the pass device out of headroom.
- Through the rising point every read of ones from 206 ns after DCE to the end of the window (thirteen reads) loses all 16 bits, written while VINT sat at 1.479 to 1.487 V and the limiter recovered.
- After the refresh interval the four rows of ones, written during that recovery, are lost; the four rows of zeros read right.
- The pause and mode reads lose the ones of the limiter words as in notes/reads-at-other-corners.md (16 and 104 bits, against 24 and 104 there).

The other 24 are zeros read as 1. The first read after the change to direct mode (20,380 ns) loses 16: Q0 stays high until about 25 ns after the edge, so the read finishes after the next rising edge. In the March, the read of row 2 straight after zeros were written over its ones (41,240 ns) returns all ones, with Q high for the whole cycle. The bench saves only VINT, DCE, SAE, VREF_SA and Q, so whether that write or that read failed is not traced. In the other March reads at fs_cold Q settles 12 to 15 ns after the edge.

## Cost

The typical run stored 29,888 time points, about 0.154 s of analysis each. By part:

| Part | Time points | Share |
|---|---|---|
| Power-up and the first part of the sequence (59 access cycles) | 9,424 | 32 % |
| March (20 cycles) | 2,439 | 8 % |
| Access through the falling point (30 cycles) | 4,026 | 13 % |
| Access through the rising point (76 cycles) | 10,075 | 34 % |
| Refresh interval, clock stopped (100 us) | 2,028 | 7 % |
| Reads after the refresh interval (8 cycles) | 1,439 | 5 % |
| Ramps with the clock stopped | 456 | 2 % |

An access cycle costs about 130 time points, 20 s of analysis, whatever the part, and an idle microsecond about 3 s. The run replaces the reads and refresh runs at typical (about 27 CPU-minutes in CI at commit aff3dbc) with five runs of about 77 CPU-minutes, so CI grows by about 360 CPU-minutes, to about 860. That is at least 107 minutes on eight cores even if perfectly packed, and about 130 minutes at the packing of today's CI run (499 CPU-minutes in 77 minutes), so it does not stay well within 120 minutes. The windows of continuous access take half of each run. The shortest that still shows both write-floor findings would end the rise 0.4 us after DCE (the lowest write came 300 ns after it) and save about 40 cycles, 13 CPU-minutes a corner. The rest must come from a cheaper iteration (fewer transistors in the read path).

## Split into two benches for CI's time

signoff schedules the runs of the locked rows first, so the 77 CPU-minute read sequence would
start about 45 minutes into the sign-off and end past CI's 120 minutes. The March sequence and the
two access windows therefore moved to a bench of their own, switching (bench/switching.sp,
sequence "switching" in edram/stimulus.py), which `make switching` runs at every corner with the
rows of sweeps/switching.toml. The read sequence keeps the first read after power-up, the pauses,
the mode changes and, at its end, the limiter and direct words read after one refresh interval
(752 bits), and stays in CI at typical.
