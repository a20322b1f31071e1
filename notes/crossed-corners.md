# Crossed corners

Each block's shortest bench was run once, outside CI, at cases that the specification's ranges allow but the locked corners do not cross. sweeps/crossed.toml includes signoff/edram.toml and adds five corners and one row, crossed_core_read (core_read bit errors, at most 0). `make -k -j7 crossed` runs the 65 runs, seven at once; -k keeps it going past the runs that miss. The locked corners stay as they are.

| Corner | Process | Temperature | VEXT | Resistors and capacitors | Crossing |
|---|---|---|---|---|---|
| ss_hot | ss | 70 C | 1.6 V | typical | slow transistors, hot |
| ff_cold_low | ff | 0 C | 1.6 V | typical | fast transistors, cold, low supply |
| ff_hot_low | ff | 70 C | 1.6 V | typical | fast and hot at low supply |
| ff_rc_high | ff | 70 C | 3.6 V | high | fast transistors against slow passives |
| ss_rc_low | ss | 0 C | 1.6 V | low | slow and cold transistors against fast passives |

## The run on the second read path

`make -k -j7 crossed` (extracted column where the bench holds it, every other block schematic) took 36 minutes on this machine, with 92 CPU-minutes of ngspice analysis, of which core_read took 85. The burst target was then given `--at vdd=1.9,3.6`, because its mismatch samples run at the corner's own VEXT unless told, and at 1.6 V the limiter is off and the wake figures have no event to measure; the five burst targets were rerun that way (below).

| Bench | Figure (limit) | ss_hot | ff_cold_low | ff_rc_high | ss_rc_low | ff_hot_low |
|---|---|---|---|---|---|---|
| limiter_ac | phase margin, worst (at least 45 deg) | 60.7 | 71.7 | 71.6 | 58.7 | 68.5 |
| limiter_ac | gain margin, worst (at least 10 dB) | 10.16 | 15.97 | 15.12 | 13.97 | 16.53 |
| burst | VINT minimum, VEXT 1.9 and 3.6 V (at least 1.49 V) | 1.496 | 1.512 | 1.503 | 1.506 | 1.502 |
| burst | regulated VINT over 10 samples, VEXT 1.9 and 3.6 V (1.40 to 1.90 V) | 1.5399 to 1.5587 | 1.5408 to 1.5584 | 1.5398 to 1.5588 | 1.5409 to 1.5583 | 1.5398 to 1.5586 |
| supply_sweep | VINT minimum (at least 1.40 V) | 1.472 | 1.503 | 1.491 | 1.486 | 1.488 |
| supply_sweep | VINT maximum (at most 1.90 V) | 1.760 | 1.754 | 1.754 | 1.754 | 1.753 |
| detector | rising point (at most 1.85 V) | 1.751 | 1.752 | 1.750 | 1.752 | 1.750 |
| detector | delay (under 200 ns) | 63 | 59 | 58 | 66 | 54 |
| startup | settling, 10 us ramp (at most 10 us) | 0.87 | 0.75 | 1.25 | 0.85 | 0.65 |
| cell_vth | read device threshold (V) | 0.587 | 0.578 | 0.523 | 0.640 | 0.523 |
| park_burst | VPARK highest in the burst, idle (V) | 0.434, 0.240 | 0.452, 0.246 | 0.431, 0.250 | 0.455, 0.248 | 0.432, 0.250 |
| sa_kick | kickback shift (at most 10 mV) | **14.07** | 2.89 | 2.48 | **12.92** | 8.63 |
| sa_ref | VREF_SA error at VINT 1.40, 1.55, 1.90 V (within 20 mV) | -3.6, -5.0, 1.3 | -3.8, -6.4, -9.7 | -4.8, -8.7, -12.3 | -2.7, -3.5, 2.8 | -4.2, -8.1, -12.1 |
| sa_ref | VW error at VINT 1.55 and 1.90 V (within 15 mV) | 0.5, **15.1** | 5.8, 14.1 | 6.7, **22.3** | -2.5, 6.4 | 6.4, **19.8** |
| control_timing | replica trip after RWL (ns) | 3.50 | 2.46 | 1.47 | **never** | 1.34 |
| control_timing | backstop SAE after CLK (ns) | 10.74 | 9.57 | 11.55 | 8.88 | 9.65 |
| input_levels | inputs registered wrongly | 0 | 0 | 0 | 0 | 0 |
| column_rw | bit errors (0); stored 1 at VINT 1.55 V | 0; 0.812 V | 0; 0.806 V | 0; 0.849 V | 0; 0.770 V | 0; 0.849 V |
| column_rw | signal of the 1 at the bench's fixed SAE (mV) | 243 | 435 | 806 | 28 | 778 |
| core_read | bit errors of 256 (0) | 0 | 0 | 0 | **8** | 0 |
| core_read | smallest signal at SAE (mV) | 29.9 | 53.4 | 81.9 | -111.6 | 69.5 |
| core_read | slowest Q after CLK (ns) | 12.16 | 10.59 | 12.65 | 12.62 | 10.74 |

Figures in bold miss their limit or stop the block working as designed. crossed_core_read printed its miss at ss_rc_low (8 bits) in a second run of that case. Both sa_ref rows are the block budgets of the architecture, not locked rows. The first read after a 0.5 V step of VINT with REN low misses as it does at the locked corners: +16.7 to +28.9 mV after a fall and -13.2 to -35.4 mV after a rise, 3 ns after REN (listed as sa-ref-accuracy).

## What failed

| Block | Case | Result | Cause |
|---|---|---|---|
| Core read path | ss_rc_low, row written and read at VINT 1.40 V | 8 of 256 bits lost, every 1 of that row, signal -112 mV at SAE | below |
| Core read path | ss_rc_low, the weakest 1 (written at 1.49 V, held 100 us, read at 1.90 V) | read right, but 18 mV on the wrong side of refl at SAE, 7.70 ns after CLK | below |
| Control | ss_rc_low | the replica never trips (it holds 0.623 V against a read threshold of 0.640 V); the backstop raises SAE 8.88 ns after CLK and the end timer ends the read 1.7 ns later, before DONE rises, so the bench's DONE and trip figures find nothing | below |
| Sense amplifier | ss_hot and ss_rc_low | kickback shift 14.07 and 12.92 mV against 10 mV (ideal 25 fF bitline) | the same row misses at sf_cold and fs_cold on the locked corners (sense-amp-second-design.md); not analysed further at these cases |
| Sense reference | VINT 1.90 V at ss_hot, ff_rc_high and ff_hot_low | VW 15.1 to 22.3 mV above 1.47 V against 15 mV | VW's error already grows toward the top of VINT at the locked corners (+12.8 mV at typical and +11.9 mV at slow, read-path-second-design.md); not analysed further at these cases |

Cause of the ss_rc_low cases: this corner puts the weakest cell beside the fastest timer. Slow transistors at 0 C give the read device its highest threshold (0.640 V) and the write device its highest (0.775 V with its body effect), so the stored 1 is the lowest of the five cases (0.770 V after a write at VINT 1.55 V in column_rw, against 0.812 V at ss_hot). The smaller storage MIM of the low capacitor corner may add to this; the two were not separated. A 1 written at VINT 1.40 V then sits near or below the read device's threshold and moves its bitline too little, and the replica, written at VW, never trips. The backstop is an RC ramp of a res_high_po resistor and a MIM capacitor, so the low resistor and capacitor corners make it the shortest of the five cases, 8.88 ns against 10.74 ns at ss_hot. At the locked slow corner the same transistors meet the high resistor and capacitor corners, where by its construction the backstop is at its longest (not measured in this run).

What would mend them, not tried here: a higher stored 1 (a boosted write word line, which the specification leaves to later work), or a backstop that follows the cell current rather than the passives. The read timers already have three recorded attempts (read-timers-over-vint.md) and the sense-amplifier kickback seventeen, so no fourth change was made. All five cases stay listed as crossed-core in signoff/pending.

## What passed

Every row of the supply unit at all five cases: phase and gain margin, one unity crossing, the burst, the regulated level over mismatch, the supply sweep, the detector's rising point and start-up. The start-up at ff_rc_high that settled in 10.25 us on the first read path now settles in 1.25 us. The control's input buffers register every input at every case. The column reads both bits right at every case, and the core read path reads all 256 bits at ss_hot, ff_cold_low, ff_rc_high and ff_hot_low. At ss_hot the reads at VINT 1.40 V kept only 29.9 mV of signal at SAE, under the 60 mV that the sense margin asks of the pattern.

## The run on the first read path

With the first read path core_read lost 16 of 256 bits at ss_hot and 64 at ss_rc_low, both at VINT 1.40 V, where the replica tripped late and the timeout raised SAE 10.3 and 12.1 ns after CLK. ff_cold_low and ff_rc_high read every bit. The supply unit's misses of that time and their mends are in crossed-corners-supply.md.

## Not run

The macro benches (pattern, reads, refresh) at the crossed cases, for their CPU time; retention and sa_offset, which run as commands rather than decks.
