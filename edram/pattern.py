"""Bit errors of the pattern bench."""

import argparse
import os
import sys
from pathlib import Path

from . import stimulus, waves

# Sample Q late in each read cycle, just before the next rising edge.
SAMPLE_NS = 19.0


def score_each(table, reads, first_cycle_ns):
    """Errors, bits read and misses of every expected read, in order.

    A bit whose sample time lies outside the table, or whose level is undecided, is an error and
    is not counted as read.
    """
    time = waves.column(table, "time")
    vint = waves.column(table, "v(vint)")
    outputs = [waves.column(table, f"v(q{bit})") for bit in range(stimulus.WORD_BITS)]
    results = []
    for start_ns, word in reads:
        errors, bits_read, misses = 0, 0, []
        when = (first_cycle_ns + start_ns + SAMPLE_NS) * 1e-9
        if not time[0] <= when <= time[-1]:
            results.append((stimulus.WORD_BITS, 0, [f"read at {start_ns:g} ns: not sampled"]))
            continue
        rail = waves.value_at(time, vint, when)
        for bit, values in enumerate(outputs):
            level = waves.value_at(time, values, when)
            expected = word >> bit & 1
            got = waves.logic_level(level, rail)
            if got is None:
                errors += 1
                misses.append(f"read at {start_ns:g} ns, Q{bit}: undecided at {level:.3f} V")
                continue
            bits_read += 1
            if got != expected:
                errors += 1
                misses.append(f"read at {start_ns:g} ns, Q{bit}: {got} where {expected} was written")
        results.append((errors, bits_read, misses))
    return results


def score(table, reads, first_cycle_ns):
    """Bit errors, bits read and misses summed over every expected read."""
    results = score_each(table, reads, first_cycle_ns)
    errors = sum(result[0] for result in results)
    bits_read = sum(result[1] for result in results)
    misses = [miss for result in results for miss in result[2]]
    return errors, bits_read, misses


def group_results(results, spans):
    """The results of the reads inside the given (first, last) spans, in order."""
    picked = []
    for first, last in spans:
        if not 0 <= first <= last < len(results):
            raise ValueError(f"spans reads {first} to {last} of {len(results)}")
        picked += results[first:last + 1]
    return picked


def group_errors(results, groups):
    """Bit errors of each named group of reads, given as a list of (first, last) read indices."""
    found = {}
    for name, spans in groups.items():
        try:
            found[name] = sum(result[0] for result in group_results(results, spans))
        except ValueError as error:
            raise ValueError(f"group {name} {error}") from None
    return found


def write_vint_minimum(table, spans, first_cycle_ns):
    """Lowest VINT over the given (start, end) write cycles, in ns from the first cycle."""
    if not spans:
        raise ValueError("no write cycles to judge")
    time = waves.column(table, "time")
    vint = waves.column(table, "v(vint)")
    return min(waves.minimum_between(time, vint, (first_cycle_ns + start) * 1e-9, (first_cycle_ns + end) * 1e-9)
               for start, end in spans)


def main():
    parser = argparse.ArgumentParser(description="Count the bit errors of a pattern run.")
    parser.add_argument("--sequence", default="pattern", choices=sorted(stimulus.SEQUENCES))
    parser.add_argument("--data", help="wrdata table (default: pattern.dat in $SIGNOFF_DIR)")
    options = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = Path(options.data or Path(folder, "pattern.dat"))
    print(f"reading {path}", file=sys.stderr)
    try:
        table = waves.read_table(path)
        reads = stimulus.expected_reads(stimulus.SEQUENCES[options.sequence]())
        results = score_each(table, reads, stimulus.START_NS[options.sequence])
        spans = stimulus.GROUPS[options.sequence]() if options.sequence in stimulus.GROUPS else {}
        groups = group_errors(results, spans)
        main_group = stimulus.MAIN_GROUP.get(options.sequence)
        counted = group_results(results, spans[main_group]) if main_group else results
        write_spans = stimulus.WRITE_SPANS[options.sequence]() if options.sequence in stimulus.WRITE_SPANS else {}
        write_minima = {name: write_vint_minimum(table, cycles, stimulus.START_NS[options.sequence])
                        for name, cycles in write_spans.items()}
    except (waves.WaveError, ValueError) as error:
        print(f"pattern: {error}", file=sys.stderr)
        return 1
    misses = [miss for result in results for miss in result[2]]
    for miss in misses[:40]:
        print(f"miss: {miss}", file=sys.stderr)
    print(f"bit_errors = {sum(result[0] for result in counted)}")
    print(f"bits_read = {sum(result[1] for result in counted)}")
    for name, count in groups.items():
        if name == main_group:
            continue
        print(f"{name}_errors = {count}")
        print(f"{name}_bits_read = {sum(result[1] for result in group_results(results, spans[name]))}")
    for name, low in write_minima.items():
        print(f"{name}_vint_write_min_v = {low:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
