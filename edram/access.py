"""Read access time of the access bench."""

import argparse
import os
import sys
from pathlib import Path

from . import stimulus, waves


class AccessError(Exception):
    """A toggling output that never crossed within its cycle."""


def access_times(table, reads, first_cycle_ns, vio):
    """Clock-to-Q times in ns of every bit that toggles, as (read start ns, bit, delay ns).

    The clock is taken at the pin crossing vio/2 upwards and Q at VINT/2 in the expected direction,
    within the same cycle.
    """
    time = waves.column(table, "time")
    clock = waves.column(table, "v(clk)")
    vint = waves.column(table, "v(vint)")
    outputs = [waves.column(table, f"v(q{bit})") for bit in range(stimulus.WORD_BITS)]
    found = []
    for (start_ns, word), (_, before) in zip(reads[1:], reads[:-1]):
        begin = (first_cycle_ns + start_ns) * 1e-9
        end = begin + stimulus.PERIOD_NS * 1e-9
        edge = waves.first_crossing(time, clock, vio / 2, begin - 1e-9, rising=True)
        if edge is None or edge > end:
            raise AccessError(f"read at {start_ns:g} ns: the clock never rises at the pin")
        rail = waves.value_at(time, vint, edge)
        for bit in range(stimulus.WORD_BITS):
            new, old = word >> bit & 1, before >> bit & 1
            if new == old:
                continue
            crossing = waves.first_crossing(time, outputs[bit], rail / 2, edge, rising=bool(new))
            if crossing is None or crossing > end:
                raise AccessError(f"read at {start_ns:g} ns: Q{bit} never went to {new} within the cycle")
            found.append((start_ns, bit, (crossing - edge) * 1e9))
    if not found:
        raise AccessError("no read toggles any output, so no access time was measured")
    return found


def main():
    parser = argparse.ArgumentParser(description="Measure the slowest clock-to-Q time of an access run.")
    parser.add_argument("--data", help="wrdata table (default: access.dat in $SIGNOFF_DIR)")
    options = parser.parse_args()
    path = Path(options.data or Path(os.environ.get("SIGNOFF_DIR", "."), "access.dat"))
    vio = os.environ.get("SIGNOFF_VIO")
    print(f"reading {path}", file=sys.stderr)
    try:
        if vio is None:
            raise AccessError("SIGNOFF_VIO is not set, so the clock threshold is unknown")
        table = waves.read_table(path)
        reads = stimulus.expected_reads(stimulus.access_cycles())
        found = access_times(table, reads, stimulus.START_NS["access"], float(vio))
    except (waves.WaveError, AccessError, ValueError) as error:
        print(f"access: {error}", file=sys.stderr)
        return 1
    start, bit, slowest = max(found, key=lambda item: item[2])
    print(f"slowest: Q{bit} in the read at {start:g} ns", file=sys.stderr)
    print(f"t_access_ns = {slowest:.4f}")
    print(f"t_access_fastest_ns = {min(item[2] for item in found):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
