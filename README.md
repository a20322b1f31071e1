# elmwood-cache: gain-cell eDRAM macro on SKY130

elmwood-cache is a 16 x 16 two-transistor gain-cell eDRAM macro on SKY130 for an accelerator's
scratchpad. It stores 16 words of 16 bits and runs from any external rail VEXT between 1.6 and
3.6 V at 0 to 70 C. A two-way internal supply makes the rail VINT for the 1.8 V array and
periphery. Above a switching point near 1.75 V a series limiter regulates VINT to 1.55 V, and
below it a direct PMOS switch ties VINT to VEXT. This is the universal-VCC scheme of "Circuit
Techniques for 1.5–3.6-V Battery-Operated 64-Mb DRAM" (Sections II and IV), applied to a
gain-cell memory.

Every block is a hand-written SPICE subcircuit in `cir/`, simulated at transistor level in ngspice
on the PDK's models. The memory column is drawn by `layout/gc_column.py` and every macro bench
simulates it from its capacitance extraction. The other blocks are simulated as schematics with
estimated wire loads.

```
 VEXT ──┬──────────────┬────────────────┐
        │              │                │
   bias_gen ──► vext_detector ─► dce_hold ─DCE─► vint_switch ──┐
        │              │              ▲ BUSY               │
        └────► vint_limiter (EA + pass) ───────────────────┼──► VINT ── vint_decap
 VREF ──┬──────────────┘                                   │
        │                                                  ▼
        └──► sa_ref ──► VREF_SA = VINT − VREF/10, replica write level VW
 CLK WE A[3:0] D[15:0] ──► control (replica of the weakest 1, BUSY) ─► row_decoder ─► wwl/rwl drivers
                                         ─► 16 x gc_column ──► Q[15:0]
                        (each column: 16 gc_cell, rbl_precharge, write_driver, sense_amp)
```

## Operation

A rising edge of CLK registers WE, A and D. A write raises the selected write word line for most of
the high phase. A read pulls the selected read word line low, and each sense amplifier compares its
read bitline with VREF_SA, which sa_ref holds VREF / 10 (0.12 V) below VINT. Sense enable comes
from four replica cells that are written after every read, for one write pulse, with their word
line and bitline at VW (1.47 V from VREF, or VINT where VINT is lower), so they hold what a cell
written at the lowest write VINT holds. A two-stage comparator fires SAE when the replica bitline
falls 0.27 V below VINT, and a timer fires it about 13.5 ns after the edge if the replica has not
tripped. The read ends when all 16 latches have decided (a shared completion line), or on an end
timer, and only then do the read word line and the bitline precharge return. BUSY is high for
the read state. Q holds the read word until the next read.

A change of supply mode waits for the end of a read: dce_hold passes the detector's output to
the switch, the limiter and the wake only while BUSY is low (notes/dce-hold-during-reads.md).

The first rising edge of CLK after an idle wakes the limiter, which raises its loop gain and its
second-stage current for some microseconds after the last edge. The droop of VINT under
continuous access then stays within about 60 mV of 1.55 V.

A stored 1 leaks away through its write device. The refresh interval is 100 µs: every row must be
read and rewritten within 100 µs of its last write. The retention at the fast corner and 70 C is
18 ms or more, so the interval leaves a margin of more than a hundred.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VEXT | supply | 1.6 to 3.6 V, power-up ramp of 10 µs or longer, at most 0.2 V/µs while running | External rail |
| VSS | ground | 0 V | |
| VREF | input | 1.2 V | Reference from the host bandgap, present before VEXT reaches 1.6 V |
| VINT | output | 1.40 to 1.90 V | Internal rail, brought out for probing only |
| CLK | input | 0 to vio | A rising edge starts a cycle (20 ns period, 50% duty) |
| WE | input | 0 to vio | High for a write cycle |
| A[3:0] | input | 0 to vio | Row address |
| D[15:0] | input | 0 to vio | Write data |
| Q[15:0] | output | 0 to VINT | Read data, held until the next read |

vio is the host logic rail (1.62 to 1.98 V). WE, A and D are registered on the rising edge of CLK.

## Results

The figures below are from the clean-clone run of `.ci/run` at commit 078fd50
(`signoff run signoff/edram.toml` and `signoff/column.toml`), on the extracted column, unless a
row says otherwise. The worst value over the corners that a row names is given with the point
where it occurred. Every row still missed is listed in `signoff/pending` with its cause.

| Row | Limit | Result | Worst at | Bench, run |
|---|---|---|---|---|
| Pattern bit errors, VEXT 1.6 and 3.6 V, every corner | 0 | 0 of 512 at all ten points | | pattern, CI |
| Pattern bit errors at typical, VEXT 3.3 V | 0 | 0 of 512 | typical | pattern, CI |
| Bit errors of back-to-back reads of an array of ones | 0 | 0 of 256 at all ten points | | pattern, CI |
| Lowest VINT during the pattern | at least 1.40 V | 1.487 V | typical, 3.6 V | pattern, CI |
| Highest VINT during the pattern | at most 1.90 V | 1.597 V | | pattern, CI |
| Lowest VINT during the pattern's writes | at least 1.49 V | 1.508 V | fs_cold, 3.6 V | pattern, CI |
| Bits with under 60 mV of signal at sense enable | 0 | 392 (open), all stored 1s; 0 at the other nine points | fs_cold, 3.6 V | pattern, CI |
| Read access at slow, VEXT 1.6 V | at most 8 ns | 13.55 ns (open) | slow | access, CI |
| Read energy from VINT per word, all ones | at most 15 pJ | 21.97 pJ (open) | typical | read_energy, CI |
| Standby current from VEXT at 3.3 V | at most 25 µA (8 µA stretch) | 227.8 µA (open) | typical | standby, CI |
| Retention at fast, VEXT 1.6 and 3.6 V, 3 mismatch samples | at least 5 µs (20 µs stretch) | 24.65 ms | fast | retention, CI |
| Limiter phase margin, 1 µA and 1 mA, standby and woken | at least 45° | 47.1° | | limiter_ac, CI, schematic |
| Limiter gain margin, same cases | at least 10 dB | 15.7 dB, one unity crossing | | limiter_ac, CI, schematic |
| Lowest and highest VINT, VEXT swept, 300 µA steps and held load | 1.40 to 1.90 V | 1.444 to 1.766 V | | supply_sweep, CI |
| Rising switching point, every corner and 10 mismatch samples | at most 1.85 V | 1.767 V | | detector, CI |
| Settling after VEXT reaches its final value | at most 10 µs | 1.35 µs | | startup, CI |
| Lowest VINT, burst of access from standby | at least 1.49 V | 1.5007 V | | burst, CI |
| Regulated VINT in standby, 10 mismatch samples | 1.40 to 1.90 V | 1.541 V at worst | | burst, CI |
| Read mismatch, words written at 1.49 V, 10 samples at slow and fs_cold | 0 | 0 at slow, 2 to 7 of 18 at fs_cold (open) | fs_cold, sample 2 | read_mismatch, CI |
| Sense offset sigma, 30 amplifiers | at most 10 mV | 8.65 mV | slow | sa_offset, CI, schematic amplifier |
| Charge of one sense amplifier a read | at most 0.15 pC | 0.1516 pC (open) | slow | sa_offset, CI |
| Sense decision shift by kickback | at most 10 mV | 15.87 mV (open) | fs_cold | sa_kick, CI, schematic amplifier, ideal 25 fF bitline |
| One column with the sense reference, a 1 and a 0 | 0 | 0 of 2 bits | typical | column_rw, CI |
| Column read errors, drawn column alone | 0 | 0 of 32 bits | typical, slow, fast | column, CI |
| Column width | at most 6.6 µm | 6.60 µm (1,160 µm²) | | floorplan, CI |
| Read sequence at typical (power-up, pauses, mode changes, 100 µs refresh interval) | 0 errors | 0 of 752 bits, lowest write VINT 1.530 V | typical | reads, CI |
| Pattern bit errors in limiter mode, VEXT held at 1.72 or 1.77 V after 1.80 V | 0 | 0 of 512 at each, SAE rising in 0.41 to 0.47 ns, lowest signal 148 mV | typical | pattern_hold, CI at 1.72 V; `signoff sim` at 1.77 V |

The planted fault of signoff/column.toml (a storage plate left floating) is caught by LVS. The
planted fault of signoff/edram.toml (a long drop unit in sa_ref) is not caught and is listed in
`signoff/pending`. The March sequence and continuous access through both switching points
(bench switching, `make switching`) are kept out of CI. At typical (`signoff sim`, extracted
column, commit 4825af7) they read all 976 bits. The lowest VINT during writes is 1.463 V
through the falling point, under the 1.49 V floor (open), and 1.4953 V through the rising point.
They and the read sequence (`make -j2 reads-corners`) have not been run at the other corners on
the second read path.

## The drawn column

`layout/gc_column.py` draws one column with klayout.db: the sixteen gain cells at a pitch of
4.4 µm under their 3.2 x 3.2 µm MIM storage capacitors, the write driver in three device rows
above the array, and the read-bitline precharge and the sense amplifier in eleven rows below it.
Every part is drawn within the cell's 6.6 µm width, so sixteen columns abut side by side and join
their horizontal nets (supplies, VPARK, VREF_SA, PCB, WEN, SAE, DONE, word lines) at the column's
edges. D leaves at the top edge and Q at the bottom. The input pair of the sense amplifier is
split over two rows in a common-centroid order with dummies, and its input channels order their
tracks so that the bitline and the local reference see alike neighbours. The column is
6.60 x 175.82 µm (1,160 µm², `signoff run signoff/column.toml`), against 105.1 x 99.5 µm
(10,452 µm²) for the first read path's column. On the extracted column the read bitline carries
22.8 fF of wire and 6.4 fF of amplifier input, and one column loads SAE with 34.6 fF
(notes/column-pitch-layout.md).

The picture shows the column on its side: the write driver at the left, the sixteen cells, then
the precharge and the sense amplifier at the right.

![The drawn column](doc/column_layout.png)

`make layout` writes `build/layout/gc_column.gds`, and `python3 layout/column_png.py` redraws the
picture. `signoff run signoff/column.toml` checks the drawn column alone: DRC in KLayout and
Magic, LVS against `cir/gc_column.sp`, a capacitance extraction, and a column bench at three
corners.

## Running it

The project needs ngspice, Magic, Netgen, KLayout with its Python module, Python 3 with the
packages in `requirements.txt`, and `signoff`, the sign-off command installed on the design
machines. `signoff` runs every bench at every corner that the specification names and holds each
figure to its limit. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

On a fresh machine, this draws the column and runs the main job, the checkerboard pattern and the
back-to-back reads of an array of ones at the typical corner, and prints their bit errors:

    make setup pattern

This runs the tests of the measurement code:

    make setup test

`bash .ci/run` does what CI does: it installs the Python packages, runs the tests, draws the
column, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`.
Four longer sweeps are kept out of CI. `make numerics` reruns the pattern and the read sequence with
the time step and tolerances tightened (notes/numerical-settings.md), `make -k -j7 crossed` runs each
block's shortest bench at five crossed corners, seven runs at once (36 minutes on this machine,
notes/crossed-corners.md), `make -j2 reads-corners` runs the read sequence at slow, fast, sf_cold
and fs_cold, which CI judges at typical alone because each run costs about 20 CPU-minutes, and
`make switching` runs the March sequence and continuous access through both switching points at
every corner (about 25 CPU-minutes at typical).
Three block runs are also make targets: `make mismatch` runs the read mismatch bench at slow and
fs_cold over ten samples, as CI does, `make reference` runs the block bench of the sense
reference (`bench/sa_ref.sp`) at every corner, and `make decision` steps the drawn column's read
bitline through VREF_SA with SAE rising in 0.3 and 1.2 ns and prints the bitline against refl
and Q at each step.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cir/` | One block a file, as a SPICE subcircuit |
| `layout/` | The column's layout script and the script of its picture |
| `bench/` | ngspice testbenches, and the stimulus that `python3 -m edram.stimulus` generates |
| `edram/` | Measurement code that the benches call |
| `tests/` | pytest tests of the measurement code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | The sign-off configurations, the specification's limits and the list of open items |
| `sweeps/` | The numerical settings check, the crossed corners, the read mismatch run and the candidate reference, run by hand |
| `notes/` | One note for each design failure met, with its cause and fix |
| `doc/` | The design review table and the column picture |
