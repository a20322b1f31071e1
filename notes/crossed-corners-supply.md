# Crossed corners of the supply unit

Each supply bench was run once, on the schematic, at four cases outside the locked corner list, on the first read path. This note keeps that run and the mends that followed; the latest run of every block, with a fifth case, is in crossed-corners.md. The cases are defined in sweeps/crossed.toml, which includes signoff/edram.toml:

| Corner | Process | Temperature | VEXT | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 70 C | 1.6 V | typical |
| ff_cold_low | ff | 0 C | 1.6 V | typical |
| ff_rc_high | ff | 70 C | 3.6 V | high |
| ss_rc_low | ss | 0 C | 1.6 V | low |

Run one bench at one case with `signoff sim sweeps/crossed.toml BENCH --corner NAME --samples 0`. limiter_ac and burst run at VEXT 1.9 and 3.6 V whatever the corner's own VEXT, and supply_sweep sweeps VEXT itself, so the corner's VEXT matters only for startup and detector.

## Results

| Figure (limit) | ss_hot | ff_cold_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|
| limiter_ac pm_deg, worst (at least 45) | 55.2 | 62.7 | 62.5 | 54.5 |
| limiter_ac gain_margin_db, worst (at least 10) | 11.2 | 17.0 | 16.1 | 15.0 |
| limiter_ac unity_crossings (at most 1) | 1 | 1 | 1 | 1 |
| limiter_ac 1 mA crossover at VEXT 3.6 V (MHz) | 10.5 | 5.0 | 4.6 | 9.7 |
| burst vint_min_v, VEXT 1.9 V (at least 1.49) | **1.4885** | 1.5075 | 1.4975 | 1.5001 |
| burst vint_min_v, VEXT 3.6 V (at least 1.49) | 1.4982 | 1.5133 | 1.5048 | 1.5076 |
| burst t_wake_ns, VEXT 3.6 V (under 20) | 4.9 | 3.5 | 3.0 | 4.0 |
| supply_sweep vint_min_v (at least 1.40) | **1.3873** | 1.4525 | 1.4547 | **1.3952** |
| supply_sweep vint_max_v (at most 1.90) | 1.769 | 1.769 | 1.763 | 1.771 |
| detector vext_rise_v (at most 1.85) | 1.751 | 1.752 | 1.750 | 1.752 |
| detector delay_ns (under 200) | 63 | 59 | 58 | 66 |
| startup t_settle_us, 10 us ramp (at most 10) | 0.81 | 0.67 | **11.13** | 0.81 |

Figures in bold miss their limit. Startup was run on the 10 us ramp only. At the three cases with VEXT 1.6 V it stays in direct mode and settles with the bias.

## Misses of the first run

The burst at ss_hot, VEXT 1.9 V, falls 1.5 mV below 1.49 V. The slow, hot corner needs the most gate drive for 250 uA at the lowest VEXT, and the burst at the locked fast corner (70 C) is also the closest there (1.4932 V).

supply_sweep misses at ss_hot (1.3873 V) and ss_rc_low (1.3952 V), both on the 250 uA step at VEXT 3.6 V with the clock stopped. The limiter meets that step in its standby state until the load wake fires near 40 uA, and at ss the standby loop gain is lowest. The locked corners pass with 25 to 40 mV of margin.

startup at ff_rc_high on the 10 us ramp settles in 11.13 us. It is the same miss as at typical and fs_cold (limiter-startup-ramp-tracking-gm.md): VINT rises above target after the takeover window closes and returns only at the divider's rate.

At ss_hot and ss_rc_low the 1 mA crossover at VEXT 3.6 V is 9.7 to 10.5 MHz, because the fade threshold in bias units sits higher against the replica there and the wake is not wholly faded at 1 mA. The margins still hold.

## After the wider divider

The feedback divider now draws 3.2 uA (limiter-startup-ramp-tracking-gm.md). The cases that missed were run again on the schematic:

| Case (limit) | Before | After |
|---|---|---|
| burst vint_min_v, ss_hot, VEXT 1.9 V (at least 1.49) | 1.4885 | 1.4960 |
| supply_sweep vint_min_v, ss_hot (at least 1.40) | 1.3873 | 1.4135 |
| supply_sweep vint_min_v, ss_rc_low (at least 1.40) | 1.3952 | 1.4308 |
| startup t_settle_us, ff_rc_high, 10 us ramp (at most 10) | 11.13 | **10.25** |

Every case but the startup at ff_rc_high now meets its limit. The supply_sweep minimum at ss_hot keeps only 13 mV of margin. The larger standing current in the pass device also widens the burst margin at the locked fast corner, VEXT 1.9 V, which now reads 1.5008 V in place of 1.4932 V.

startup at ff_rc_high still misses by 0.25 us. The high resistor corner raises the divider's resistance, so VINT falls back from the overshoot more slowly than at the locked corners. A divider 1.41 um wide would double its current again, at roughly 3 uA more standby current (estimated from the width ratio). It was not run.
