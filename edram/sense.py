"""Read signal at sense enable in the pattern bench."""

import argparse
import os
import sys
from pathlib import Path

from . import stimulus, waves

# Three sigma of the 10 mV offset budget, 20 mV, and the 10 mV kickback budget
WEAK_MV = 3 * 10.0 + 20.0 + 10.0

# Cell whose storage node is printed: row 1 of column 0 holds a 1 in the checkerboard
PROBE_ROW = 1
PROBE_COLUMN = 0


def sense_edge(table, start_ns, first_cycle_ns):
    """The rising crossing of SAE through VINT/2 within one cycle, or None."""
    time = waves.column(table, "time")
    begin = (first_cycle_ns + start_ns) * 1e-9
    edge = None
    rail = waves.value_at(time, waves.column(table, "rail"), begin) if time[0] <= begin <= time[-1] else None
    if rail is not None:
        edge = waves.first_crossing(time, waves.column(table, "sae"), rail / 2, begin, rising=True)
    if edge is None or edge > begin + stimulus.PERIOD_NS * 1e-9:
        return None
    return edge


def rise_times(table, reads, first_cycle_ns):
    """SAE's 10 to 90 % rise in ns in every read, as (read start ns, rise or None).

    The levels are shares of VINT at the start of the read. None marks a read in which SAE does
    not reach 90 % of VINT within the cycle.
    """
    time = waves.column(table, "time")
    sae = waves.column(table, "sae")
    rail = waves.column(table, "rail")
    found = []
    for start_ns, _ in reads:
        begin = (first_cycle_ns + start_ns) * 1e-9
        end = begin + stimulus.PERIOD_NS * 1e-9
        if not time[0] <= begin <= time[-1]:
            found.append((start_ns, None))
            continue
        level = waves.value_at(time, rail, begin)
        low = waves.first_crossing(time, sae, 0.1 * level, begin, rising=True)
        high = None if low is None else waves.first_crossing(time, sae, 0.9 * level, low, rising=True)
        if high is None or high > end:
            found.append((start_ns, None))
            continue
        found.append((start_ns, (high - low) * 1e9))
    return found


def signals(table, reads, first_cycle_ns):
    """The signal in mV of every bit of every read, as (read start ns, bit, signal or None).

    The signal is VREF_SA less the bitline for a stored 1, and the bitline less VREF_SA for a
    stored 0, at the rising edge of SAE. None marks a read in which SAE never rose.
    """
    time = waves.column(table, "time")
    reference = waves.column(table, "ref")
    lines = [waves.column(table, f"rbl{bit}") for bit in range(stimulus.WORD_BITS)]
    found = []
    for start_ns, word in reads:
        edge = sense_edge(table, start_ns, first_cycle_ns)
        for bit in range(stimulus.WORD_BITS):
            if edge is None:
                found.append((start_ns, bit, None))
                continue
            difference = waves.value_at(time, reference, edge) - waves.value_at(time, lines[bit], edge)
            signal = difference if word >> bit & 1 else -difference
            found.append((start_ns, bit, signal * 1e3))
    return found


def probe_cell(table, cycles, first_cycle_ns):
    """The probed storage node 1 ns after its first write ends, and at SAE of its first read.

    The second value is None where SAE never rises in that read; the read is then counted among
    the weak bits by signals().
    """
    time = waves.column(table, "time")
    node = waves.column(table, "sn")
    line = waves.column(table, "wwl")
    write = next(index for index, cycle in enumerate(cycles) if cycle.kind == "write" and cycle.row == PROBE_ROW)
    read = next(index for index, cycle in enumerate(cycles) if cycle.kind == "read" and cycle.row == PROBE_ROW)
    begin = (first_cycle_ns + write * stimulus.PERIOD_NS) * 1e-9
    rail = waves.value_at(time, waves.column(table, "rail"), begin)
    fall = waves.first_crossing(time, line, rail / 2, begin, rising=False)
    if fall is None:
        raise waves.WaveError(f"the write word line of row {PROBE_ROW} never falls after its write")
    edge = sense_edge(table, read * stimulus.PERIOD_NS, first_cycle_ns)
    at_sense = None if edge is None else waves.value_at(time, node, edge)
    return waves.value_at(time, node, fall + 1e-9), at_sense


def main():
    parser = argparse.ArgumentParser(description="Measure the read signal at sense enable of a pattern run.")
    parser.add_argument("--data", help="wrdata table (default: sense.dat in $SIGNOFF_DIR)")
    options = parser.parse_args()
    path = Path(options.data or Path(os.environ.get("SIGNOFF_DIR", "."), "sense.dat"))
    print(f"reading {path}", file=sys.stderr)
    cycles = stimulus.SEQUENCES["pattern"]()
    first = stimulus.START_NS["pattern"]
    try:
        table = waves.read_table(path)
        found = signals(table, stimulus.expected_reads(cycles), first)
        written, at_sense = probe_cell(table, cycles, first)
        rises = [rise for _, rise in rise_times(table, stimulus.expected_reads(cycles), first) if rise is not None]
    except (waves.WaveError, ValueError) as error:
        print(f"sense: {error}", file=sys.stderr)
        return 1
    measured = [signal for _, _, signal in found if signal is not None]
    if not measured:
        print("sense: SAE rose in no read", file=sys.stderr)
        return 1
    weak = [(start, bit, signal) for start, bit, signal in found if signal is None or signal < WEAK_MV]
    for start, bit, signal in weak[:20]:
        shown = "no sense enable" if signal is None else f"{signal:.1f} mV"
        print(f"weak: read at {start:g} ns, bit {bit}: {shown}", file=sys.stderr)
    if not rises:
        print("sense: SAE reached 90 % of VINT in no read", file=sys.stderr)
        return 1
    print(f"sense_signal_min_mv = {min(measured):.2f}")
    print(f"sae_rise_min_ns = {min(rises):.3f}")
    print(f"sae_rise_max_ns = {max(rises):.3f}")
    print(f"weak_bits = {len(weak)}")
    print(f"sn_written_v = {written:.4f}")
    if at_sense is None:
        print(f"probe: SAE never rises in the first read of row {PROBE_ROW}", file=sys.stderr)
    else:
        print(f"sn_at_sense_v = {at_sense:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
