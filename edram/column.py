"""Read errors and the weakest read signal of the drawn column bench."""

import argparse
import os
import sys
from pathlib import Path

from . import waves

CYCLE_NS = 20.0
ROWS = 16
# Sample Q late in each read cycle, just before the next one starts.
SAMPLE_NS = 19.0


def expected_reads():
    """(cycle, row, bit) of every read: the checkerboard, then its inverse."""
    first = [(ROWS + row, row, 1 - row % 2) for row in range(ROWS)]
    second = [(3 * ROWS + 1 + row, row, row % 2) for row in range(ROWS)]
    return first + second


def score(table, reads):
    """Read errors, bits read, the weakest bitline-to-reference signal at SAE in mV, and the misses.

    The reference is the sense amplifier's local node (refl), which floats from SAE on. The
    signal is positive on the right side of it. A read whose SAE never rises or
    whose Q lies outside the table is an error, and its signal is not known, so it fails the run.
    """
    time = waves.column(table, "time")
    vint = waves.column(table, "v(vint)")
    sae = waves.column(table, "v(sae)")
    output = waves.column(table, "v(q)")
    reference = waves.column(table, "refl")
    bitline = waves.column(table, "rbl")
    errors, bits_read, weakest, misses = 0, 0, None, []
    for cycle, row, bit in reads:
        start = cycle * CYCLE_NS * 1e-9
        end = start + CYCLE_NS * 1e-9
        if end > time[-1]:
            raise waves.WaveError(f"the table ends at {time[-1] * 1e9:.1f} ns, before the read of row {row} in cycle {cycle}")

        # signal at the rising edge of SAE
        rail = waves.value_at(time, vint, start)
        when = waves.first_crossing(time, sae, rail / 2, start, rising=True)
        if when is None or when > end:
            raise waves.WaveError(f"SAE does not rise in cycle {cycle}")
        signal = waves.value_at(time, reference, when) - waves.value_at(time, bitline, when)
        signal = signal if bit else -signal
        weakest = signal if weakest is None else min(weakest, signal)

        # data out before the next cycle
        level = waves.value_at(time, output, start + SAMPLE_NS * 1e-9)
        got = waves.logic_level(level, rail)
        if got is None:
            errors += 1
            misses.append(f"row {row}, cycle {cycle}: Q undecided at {level:.3f} V")
            continue
        bits_read += 1
        if got != bit:
            errors += 1
            misses.append(f"row {row}, cycle {cycle}: {got} where {bit} was written, signal {signal * 1e3:.1f} mV")
    return errors, bits_read, weakest * 1e3, misses


def main():
    parser = argparse.ArgumentParser(description="Count the read errors of the drawn column bench.")
    parser.add_argument("--data", help="wrdata table (default: column.dat in $SIGNOFF_DIR)")
    options = parser.parse_args()
    path = Path(options.data or Path(os.environ.get("SIGNOFF_DIR", "."), "column.dat"))
    print(f"reading {path}", file=sys.stderr)
    try:
        errors, bits_read, weakest, misses = score(waves.read_table(path), expected_reads())
    except (waves.WaveError, ValueError) as error:
        print(f"column: {error}", file=sys.stderr)
        return 1
    for miss in misses:
        print(f"miss: {miss}", file=sys.stderr)
    print(f"read_errors = {errors}")
    print(f"bits_read = {bits_read}")
    print(f"weakest_signal_mv = {weakest:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
