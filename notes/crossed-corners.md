# Crossed corners

Each block's shortest bench was run once, outside CI, at cases that the specification's ranges allow but the locked corners do not cross. The supply benches and the core benches use sweeps/crossed.toml, which includes signoff/edram.toml and adds four corners; `make crossed` runs them all. The locked corners stay as they are.

| Corner | Process | Temperature | VEXT | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 70 C | 1.6 V | typical |
| ff_cold_low | ff | 0 C | 1.6 V | typical |
| ff_rc_high | ff | 70 C | 3.6 V | high |
| ss_rc_low | ss | 0 C | 1.6 V | low |

## What failed

| Block | Bench | Case | Result | Note |
|---|---|---|---|---|
| Limiter | startup | ff_rc_high, 10 us ramp | settles in 10.25 us against 10 us: the high resistor corner slows the divider that pulls VINT back after the overshoot | crossed-corners-supply.md |
| Column (extracted) | column (signoff/column.toml) | fs, 0 C, SAE 4 ns after RWL | 16 ones lost | column-extracted-read-time.md |
| Column (extracted) | column | ss, 0 C, VINT 1.49 V | 16 ones lost even with SAE 7 ns after RWL | column-extracted-read-time.md |
| Core read path (extracted column) | core_read | ss_hot, reads at VINT 1.40 V | 16 of 256 bits lost: SAE 10.32 ns and Q 16.83 ns after CLK, three reads past the cycle | below |
| Core read path (extracted column) | core_read | ss_rc_low, the weakest 1 (written at 1.49 V, held 100 us, read at 1.90 V) and reads at 1.40 V | 64 of 256 bits lost: 40 weak ones (SAE 7.27 ns) and 24 at 1.40 V (SAE 12.05 ns, Q 17.97 ns) | below |

## What was mended

With the first access-woken limiter, supply_sweep missed at ss_hot (1.387 V) and ss_rc_low (1.395 V) on the 250 uA step with the clock stopped, the burst missed at ss_hot, VEXT 1.9 V (1.4885 V), and startup missed at ff_rc_high (11.13 us). The feedback divider, widened to 3.2 uA for the locked startup row, mended the first three: 1.4135 V, 1.4308 V and 1.4960 V.

## What passed

limiter_ac (phase margin at least 54.5 degrees, gain margin at least 11.2 dB, one unity crossing) and detector (rising point 1.750 to 1.752 V) at all four cases. The control's input buffers register every input with vio 1.62 V against VINT 1.90 V at fast and with vio 1.98 V against VINT 1.40 V at slow (input_levels, schematic), after the fix in input-buffer-leak.md.

## Core read at the crossed corners

`make crossed` ran core_read at the four cases (`signoff sim sweeps/crossed.toml core_read --corner CASE`, extracted column, control with the replica pulse from the clock's fall and five replica cells, stimulus with its rise times kept after 100 us; notes/stimulus-edges-after-100us.md). The bench reads after power-up, back-to-back ones, a 10 us pause, the weakest 1, and at both ends of VINT.

| Case | Bit errors | Worst signal at SAE | Slowest Q after CLK |
|---|---|---|---|
| ss_hot | 16 of 256, at VINT 1.40 V | 33.8 mV (1.40 V) | 16.83 ns |
| ff_cold_low | 0 | 101 mV | 12.96 ns |
| ff_rc_high | 0 | 186 mV (1.40 V) | 10.05 ns |
| ss_rc_low | 64 of 256: 40 weakest ones, 24 at 1.40 V | -173 mV (1.40 V) | 17.97 ns |

Cause: at ss the read path is slowest at the bottom of the VINT range. At 1.40 V the replica trips late, so the timeout starts SAE 10.3 ns (ss_hot) and 12.1 ns (ss_rc_low) after CLK, and the extracted sense amplifier needs some 6 ns more, which runs Q past 15 ns and the read past the cycle. The weakest 1 at ss_rc_low (SAE 7.3 ns) has the same cause as at slow and fs_cold on the locked corners (weakest-one-sense-time.md): the replica, written at the present VINT, fires too early for a cell written at 1.49 V. Both cases need the faster sense amplifier and a VINT-independent bound on SAE; they stay listed as crossed-core in signoff/pending. In the macro's pattern runs at the locked corners VINT stayed at 1.487 V or above, but 1.40 V is inside the specified range.

## Not run

The macro benches (pattern, reads, refresh) at the crossed cases, for their CPU time.
