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

## What was mended

With the first access-woken limiter, supply_sweep missed at ss_hot (1.387 V) and ss_rc_low (1.395 V) on the 250 uA step with the clock stopped, the burst missed at ss_hot, VEXT 1.9 V (1.4885 V), and startup missed at ff_rc_high (11.13 us). The feedback divider, widened to 3.2 uA for the locked startup row, mended the first three: 1.4135 V, 1.4308 V and 1.4960 V.

## What passed

limiter_ac (phase margin at least 54.5 degrees, gain margin at least 11.2 dB, one unity crossing) and detector (rising point 1.750 to 1.752 V) at all four cases. The control's input buffers register every input with vio 1.62 V against VINT 1.90 V at fast and with vio 1.98 V against VINT 1.40 V at slow (input_levels, schematic), after the fix in input-buffer-leak.md.

## Not run

The core read bench (core_read) at the four cases, and the macro benches. Each core_read run takes 15 to 19 CPU-minutes, and these runs wait for the read timing on the extracted column to be closed.
