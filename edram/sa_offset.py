"""Offset of the sense amplifier under mismatch."""

import statistics
import sys

from . import retention

AMPLIFIERS = 16
# A run that signoff does not seed still draws the same mismatch every time.
DEFAULT_SEED = "11"


def offsets_from_log(text, count):
    """Decision points less their reference, in V, one an amplifier."""
    if count < 2:
        raise retention.RetentionError("the offset needs at least two amplifiers")
    names = [f"trip{index}" for index in range(count)] + [f"ref{index}" for index in range(count)]
    values = retention.parse_figures(text, names)
    offsets = [values[f"trip{index}"] - values[f"ref{index}"] for index in range(count)]
    edges = [offset for offset in offsets if abs(offset) >= 0.999 * retention.OFFSET_SEARCH_SPAN]
    if edges:
        raise retention.RetentionError(f"{len(edges)} decision points lie at the edge of the search span")
    return offsets


def summary(offsets):
    """Sigma, mean and largest magnitude of the offsets, in mV."""
    millivolts = [offset * 1e3 for offset in offsets]
    return statistics.stdev(millivolts), statistics.mean(millivolts), max(abs(value) for value in millivolts)


def main():
    try:
        env = retention.environment()
        env["seed"] = env["seed"] or DEFAULT_SEED
        vint = retention.vint_for(env["vdd"])
        print(f"sa_offset: {AMPLIFIERS} amplifiers at VINT {vint} V, seed {env['seed']}", file=sys.stderr, flush=True)
        deck = retention.offset_deck(env, vint, AMPLIFIERS)
        log = retention.run_ngspice(deck, "offset", env["dir"])
        sigma, mean, largest = summary(offsets_from_log(log, AMPLIFIERS))
    except retention.RetentionError as error:
        print(f"sa_offset: {error}", file=sys.stderr)
        return 1
    print(f"amplifiers = {AMPLIFIERS}")
    print(f"offset_sigma_mv = {sigma:.3f}")
    print(f"offset_mean_mv = {mean:.3f}")
    print(f"offset_max_mv = {largest:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
