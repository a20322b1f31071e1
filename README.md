# elmwood-cache: gain-cell eDRAM macro on SKY130

elmwood-cache is a 16 x 16 two-transistor gain-cell eDRAM macro on SKY130 for an accelerator's
scratchpad. It stores 16 words of 16 bits and runs from any external rail VEXT between 1.6 and
3.6 V at 0 to 70 C. A two-way internal supply makes the rail VINT for the 1.8 V array and
periphery. Above a switching point near 1.75 V a series limiter regulates VINT to 1.55 V, and
below it a direct PMOS switch ties VINT to VEXT. This is the universal-VCC scheme of "Circuit
Techniques for 1.5–3.6-V Battery-Operated 64-Mb DRAM" (Sections II and IV), applied to a
gain-cell memory.

Every block is a hand-written SPICE subcircuit in `cir/`, simulated at transistor level in ngspice
on the PDK's models. This first cut is the schematic with estimated wire loads. The column is not
drawn yet.

```
 VEXT ──┬──────────────┬────────────────┐
        │              │                │
   bias_gen ──► vext_detector ─DCE─► vint_switch ─┐
        │              │                          │
        └────► vint_limiter (EA + pass) ──────────┼──► VINT ── vint_decap
 VREF ──┴──────────────┘                          │
                                                  ▼
 CLK WE A[3:0] D[15:0] ──► control ─► row_decoder ─► wwl/rwl drivers ─► 16 x gc_column ──► Q[15:0]
                        (each column: 16 gc_cell, rbl_precharge, write_driver, sense_amp)
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VEXT | supply | 1.6 to 3.6 V | External rail |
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

@RESULTS@

## Running it

The project needs ngspice, Python 3 with the packages in `requirements.txt`, and `signoff`, the
sign-off command installed on the design machines. `signoff` runs every bench at every corner that
the specification names and holds each figure to its limit. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

On a fresh machine, this runs the main job, the checkerboard pattern at the typical corner, and
prints its bit errors:

    make setup pattern

This runs the tests of the measurement code:

    make setup test

`bash .ci/run` does what CI does: it installs the Python packages, runs the tests, runs
`signoff run` on each configuration in `signoff/` and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cir/` | One block a file, as a SPICE subcircuit |
| `bench/` | ngspice testbenches, and the stimulus that `python3 -m edram.stimulus` generates |
| `edram/` | Measurement code that the benches call |
| `tests/` | pytest tests of the measurement code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | The sign-off configuration, the specification's limits and the list of open items |
| `notes/` | One note for each design failure met, with its cause and fix |
| `doc/` | The design review table |
