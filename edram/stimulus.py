"""Cycle stimulus for the macro benches."""

import argparse
import dataclasses
import math
from pathlib import Path

PERIOD_NS = 20.0
EDGE_NS = 0.2
WORD_BITS = 16
ROWS = 16
ADDRESS_BITS = 4


@dataclasses.dataclass(frozen=True)
class Cycle:
    """One clock cycle: a write of word to row, a read of row, or no clock edge at all."""

    kind: str
    row: int = 0
    word: int = 0

    def __post_init__(self):
        if self.kind not in ("write", "read", "idle"):
            raise ValueError(f"unknown cycle kind {self.kind!r}")
        if not 0 <= self.row < ROWS:
            raise ValueError(f"row {self.row} is outside 0 to {ROWS - 1}")
        if not 0 <= self.word < 1 << WORD_BITS:
            raise ValueError(f"word {self.word:#x} does not fit in {WORD_BITS} bits")


def checkerboard(row, inverse=False):
    """Bit b of row r is 1 where r + b is odd, or even for the inverse."""
    word = sum(1 << bit for bit in range(WORD_BITS) if (row + bit + inverse) % 2)
    return word


def pattern_cycles():
    """Checkerboard and its inverse, each written to all rows and read back."""
    cycles = []
    for inverse in (False, True):
        cycles += [Cycle("write", row, checkerboard(row, inverse)) for row in range(ROWS)]
        cycles += [Cycle("read", row) for row in range(ROWS)]
    return cycles


def ones_cycles():
    """All ones written to all rows, then every row read back to back."""
    return [Cycle("write", row, 0xFFFF) for row in range(ROWS)] + [Cycle("read", row) for row in range(ROWS)]


def pattern_bench_cycles():
    """The pattern, then the array of ones, in one run from one power-up."""
    return pattern_cycles() + ones_cycles()


def pattern_bench_groups():
    """Reads of the checkerboard pair and of the array of ones, as (first, last) read indices."""
    pattern_reads = len(expected_reads(pattern_cycles()))
    ones_reads = len(expected_reads(ones_cycles()))
    return {"pattern": [(0, pattern_reads - 1)], "ones": [(pattern_reads, pattern_reads + ones_reads - 1)]}


def pattern_bench_marks():
    """Spans of the three write bursts and of the reads of ones, in ns from the first cycle."""
    cycles = pattern_bench_cycles()
    starts = {kind: [index * PERIOD_NS for index, cycle in enumerate(cycles) if cycle.kind == kind]
              for kind in ("write", "read")}
    writes = starts["write"]
    bursts = [writes[index:index + ROWS] for index in range(0, len(writes), ROWS)]
    if len(bursts) != 3:
        raise ValueError(f"the pattern bench has {len(bursts)} write bursts, not 3")
    marks = {}
    for number, burst in enumerate(bursts, start=1):
        marks[f"write{number}_from_ns"] = burst[0]
        marks[f"write{number}_to_ns"] = burst[-1] + PERIOD_NS
    ones = pattern_bench_groups()["ones"][0]
    marks["ones_from_ns"] = starts["read"][ones[0]]
    marks["ones_to_ns"] = starts["read"][ones[1]] + PERIOD_NS
    return marks


def access_cycles():
    """Reads that toggle every Q in both directions: all zeros, all ones, all zeros."""
    return [Cycle("write", 0, 0x0000), Cycle("write", ROWS - 1, 0xFFFF),
            Cycle("read", 0), Cycle("read", ROWS - 1), Cycle("read", 0)]


def standby_cycles():
    """Checkerboard written to all rows, after which the clock stops low."""
    return [Cycle("write", row, checkerboard(row)) for row in range(ROWS)]


ENERGY_ZEROS_ROW = 0
ENERGY_ONES_ROW = 5


def energy_cycles():
    """Ones written to every row but one, which holds zeros; that row is read, then a row of ones.

    The read of zeros leaves every Q low, so every Q flips in the read of ones, whatever the output
    latches powered up to.
    """
    cycles = [Cycle("write", row, 0x0000 if row == ENERGY_ZEROS_ROW else 0xFFFF) for row in range(ROWS)]
    return cycles + [Cycle("read", ENERGY_ZEROS_ROW), Cycle("read", ENERGY_ONES_ROW)]


# The core has settled this long after the read of ones
ENERGY_SETTLED_NS = 500.0


def energy_marks():
    """The read of ones, the idle cycle after it and a settled idle cycle, in ns from the first cycle."""
    cycles = energy_cycles()
    read_ns = (len(cycles) - 1) * PERIOD_NS
    return {"read_from_ns": read_ns, "tail_from_ns": read_ns + PERIOD_NS, "tail_to_ns": read_ns + 2 * PERIOD_NS,
            "settled_from_ns": read_ns + ENERGY_SETTLED_NS, "settled_to_ns": read_ns + ENERGY_SETTLED_NS + PERIOD_NS}


def idle_cycles():
    """No clock edge at all: every input held low."""
    return []


# VEXT plan of the read sequence
VEXT_HIGH = 3.6
VEXT_LOW = 1.6
VEXT_BELOW_RISE = 1.74
SLEW_V_PER_NS = 0.2e-3
POWER_UP_NS = 10000.0

# Typical detector switching points, and the delay from the crossing to DCE on a 0.2 V/us ramp.
# With the 50 ns maximum step of the macro benches, DCE came 56 to 130 ns after the crossing.
FALL_POINT_V = 1.6834
RISE_POINT_V = 1.7515
DETECTOR_DELAY_NS = 96.0

# The first read after a change of mode starts this long after the typical DCE edge, rounded up to
# the cycle grid. The five corners move DCE by -25 to +25 ns from typical, so the read follows the
# change at each of them and still starts within 0.2 us of it.
MODE_MARGIN_NS = 100.0

LIMITER_ROWS = range(0, 4)
DIRECT_ROWS = range(4, 8)
ONES_ROWS = range(8, 16)

# Clock pauses: a short one in each mode, and one refresh interval at the end
SHORT_PAUSE_NS = 10000.0
REFRESH_INTERVAL_NS = 100000.0

# March rows, and the rows read back after the refresh interval
MARCH_ROWS = range(0, 8)
REFRESH_ROWS = [*LIMITER_ROWS, *DIRECT_ROWS]

# Continuous access runs from this long before the typical DCE edge of a ramp to this long after
# it. The corners move DCE by -40 to +35 ns from typical, so every window holds the change. After
# the rise the window also covers the limiter's answer to the access load and the takeover sink.
WINDOW_BEFORE_NS = 300.0
FALL_WINDOW_AFTER_NS = 300.0
RISE_WINDOW_AFTER_NS = 1200.0


def reads_plan(part="reads"):
    """Cycles, VEXT corners, marks and named groups of reads of the read sequence or of the switching sequence.

    The read sequence writes ones to half the rows and reads one of them, so its first read is the
    first after power-up. It then reads words after a short clock pause in limiter mode, straight
    after the change to direct mode, after a short pause in direct mode, at the top of direct mode,
    and straight after the change back to limiter mode, and last the limiter and direct words after
    one refresh interval.
    The switching sequence runs a March sequence at the top of VEXT, then the host accesses the macro
    every cycle while VEXT falls through the falling point and rises through the rising point.
    VEXT corners are (ns, volts) from the first cycle, which starts at VEXT_HIGH. The clock is
    stopped on every ramp except where a read follows a change of mode or a window of continuous
    access runs. Groups map a name to (first, last) spans of read indices. Write spans map a name
    to the (start, end) of each write cycle, in ns from the first cycle.
    """
    cycles, supply, marks, groups, write_spans = [], [], {}, {}, {}
    level = VEXT_HIGH

    def now():
        return len(cycles) * PERIOD_NS

    def wait_until(time_ns):
        cycles.extend(Cycle("idle") for _ in range(max(0, math.ceil((time_ns - now()) / PERIOD_NS - 1e-9))))

    def writes(rows, word=None, inverse=False):
        cycles.extend(Cycle("write", row, checkerboard(row, inverse) if word is None else word) for row in rows)

    def reads(name, rows):
        first = sum(cycle.kind == "read" for cycle in cycles)
        cycles.extend(Cycle("read", row) for row in rows)
        groups.setdefault(name, []).append((first, first + len(rows) - 1))

    def ramp(target):
        nonlocal level
        start = now()
        if not supply or start > supply[-1][0]:
            supply.append((start, level))
        end = start + abs(target - level) / SLEW_V_PER_NS
        supply.append((end, target))
        level = target
        return start, end

    def march():
        # Write a burst of ones and zeros, then read ones and zeros by turns
        cycles.extend(Cycle("write", row, 0xFFFF if row % 2 == 0 else 0x0000) for row in MARCH_ROWS)
        reads("march", MARCH_ROWS[:4])

        # Write each row and read it at once, with data that flips both the cell and Q
        for row in reversed(MARCH_ROWS[:4]):
            cycles.append(Cycle("write", row, 0x0000 if row % 2 == 0 else 0xFFFF))
            reads("march", [row])

    def continuous(name, change, until):
        # Write a row and read it back in the next cycle, ones and zeros by turns, from before the
        # typical DCE edge until after it
        wait_until(change - WINDOW_BEFORE_NS)
        marks[f"{name}_window_ns"] = now()
        marks[f"{name}_change_ns"] = change
        pair = 0
        while now() < until:
            row = pair % ROWS
            write_spans.setdefault(name, []).append((now(), now() + PERIOD_NS))
            cycles.append(Cycle("write", row, 0xFFFF if pair % 2 == 0 else 0x0000))
            reads(name, [row])
            pair += 1
        marks[f"{name}_window_end_ns"] = now()

    if part == "switching":
        # Run a March sequence at the top of VEXT
        march()

        # Fall through the falling point with an access every cycle
        start, end = ramp(VEXT_LOW)
        change = start + (VEXT_HIGH - FALL_POINT_V) / SLEW_V_PER_NS + DETECTOR_DELAY_NS
        continuous("fall", change, change + FALL_WINDOW_AFTER_NS)
        wait_until(end)

        # Rise through the rising point with an access every cycle
        start, end = ramp(VEXT_HIGH)
        change = start + (RISE_POINT_V - VEXT_LOW) / SLEW_V_PER_NS + DETECTOR_DELAY_NS
        continuous("rise", change, change + RISE_WINDOW_AFTER_NS)
        return cycles, supply, marks, groups, write_spans

    # Fill half the array with ones and read one of them
    writes(ONES_ROWS, word=0xFFFF)
    reads("first", [ONES_ROWS[0]])

    # Load VINT with writes and reads, so that the ones of the limiter words see the lowest VINT
    writes(LIMITER_ROWS, inverse=True)
    reads("limiter", LIMITER_ROWS)
    writes(LIMITER_ROWS)
    reads("limiter", LIMITER_ROWS)

    # Pause the clock in limiter mode
    wait_until(now() + SHORT_PAUSE_NS)
    reads("pause", [LIMITER_ROWS[1], *LIMITER_ROWS])

    # Fall into direct mode and read at once
    start, end = ramp(VEXT_LOW)
    wait_until(start + (VEXT_HIGH - FALL_POINT_V) / SLEW_V_PER_NS + DETECTOR_DELAY_NS + MODE_MARGIN_NS)
    marks["direct_read_ns"] = now()
    reads("mode", LIMITER_ROWS)

    # Write more rows at the low end, and pause the clock in direct mode
    wait_until(end)
    writes(DIRECT_ROWS, inverse=True)
    wait_until(now() + SHORT_PAUSE_NS)
    reads("pause", [DIRECT_ROWS[1], *DIRECT_ROWS])

    # Read every row at the highest direct-mode VINT
    _, end = ramp(VEXT_BELOW_RISE)
    wait_until(end)
    reads("mode", [*LIMITER_ROWS, *DIRECT_ROWS])

    # Rise into limiter mode and read at once
    start, end = ramp(VEXT_HIGH)
    wait_until(start + (RISE_POINT_V - VEXT_BELOW_RISE) / SLEW_V_PER_NS + DETECTOR_DELAY_NS + MODE_MARGIN_NS)
    marks["limiter_read_ns"] = now()
    reads("mode", [*LIMITER_ROWS, *DIRECT_ROWS])

    # Hold the clock low for one refresh interval after the last write, then read
    last_write = max(index for index, cycle in enumerate(cycles) if cycle.kind == "write") * PERIOD_NS
    wait_until(last_write + REFRESH_INTERVAL_NS)
    marks["refresh_read_ns"] = now()
    reads("refresh", REFRESH_ROWS)
    return cycles, supply, marks, groups, write_spans


def reads_cycles():
    return reads_plan()[0]


def reads_marks():
    """First read after each change of mode, the first read after the refresh interval, and the
    first read of all, which ends the writes of ones, in ns from the first cycle."""
    cycles, _, marks, groups, _ = reads_plan()
    starts = [index * PERIOD_NS for index, cycle in enumerate(cycles) if cycle.kind == "read"]
    return marks | {"first_read_ns": starts[groups["first"][0][0]]}


def switching_cycles():
    return reads_plan("switching")[0]


def switching_marks():
    """The edges of the access windows and the typical changes of mode, in ns from the first cycle."""
    return reads_plan("switching")[2]


def switching_groups():
    return reads_plan("switching")[3]


def switching_write_spans():
    return reads_plan("switching")[4]


def switching_supply(start_ns):
    ramps = [(start_ns + time, level) for time, level in reads_plan("switching")[1]]
    return [(0.0, 0.0), (POWER_UP_NS, VEXT_HIGH), *ramps]


def reads_groups():
    return reads_plan()[3]


def reads_write_spans():
    return reads_plan()[4]


def reads_supply(start_ns):
    """VEXT corners in absolute ns: power-up to VEXT_HIGH, then the ramps of the read sequence."""
    ramps = [(start_ns + time, level) for time, level in reads_plan()[1]]
    if ramps[0][0] < POWER_UP_NS:
        raise ValueError(f"the first ramp starts at {ramps[0][0]:g} ns, inside the power-up")
    return [(0.0, 0.0), (POWER_UP_NS, VEXT_HIGH), *ramps]


SEQUENCES = {"pattern": pattern_bench_cycles, "access": access_cycles, "standby": standby_cycles, "energy": energy_cycles,
             "idle": idle_cycles, "reads": reads_cycles, "switching": switching_cycles}
MARKS = {"reads": reads_marks, "switching": switching_marks, "pattern": pattern_bench_marks, "energy": energy_marks}
GROUPS = {"reads": reads_groups, "switching": switching_groups, "pattern": pattern_bench_groups}
# Group whose reads alone make up bit_errors and bits_read, where a sequence has one
MAIN_GROUP = {"pattern": "pattern"}
SUPPLIES = {"reads": reads_supply, "switching": switching_supply}
# Write cycles over which the lowest VINT is judged, by name
WRITE_SPANS = {"switching": switching_write_spans}


def expected_reads(cycles):
    """The start time in ns (from the first cycle) and the expected word of every read.

    A read of a row that was never written has no expected word and is refused.
    """
    stored, reads = {}, []
    for index, cycle in enumerate(cycles):
        if cycle.kind == "write":
            stored[cycle.row] = cycle.word
        elif cycle.kind == "read":
            if cycle.row not in stored:
                raise ValueError(f"cycle {index} reads row {cycle.row}, which no earlier cycle wrote")
            reads.append((index * PERIOD_NS, stored[cycle.row]))
    return reads


def ns_text(time):
    """A time in ns as SPICE text, to 0.1 ps at any length of run."""
    return f"{time:.10g}"


def _pwl(points):
    """A PWL source body from (time in ns, level) pairs, dropping repeated levels."""
    kept = [points[0]]
    for time, level in points[1:]:
        if level != kept[-1][1]:
            kept.append((time, kept[-1][1]))
            kept.append((time + EDGE_NS, level))
    return "PWL(" + " ".join(f"{ns_text(time)}n {level}" for time, level in kept) + ")"


def waveforms(cycles, start_ns):
    """PWL bodies of CLK, WE, A and D, each level 0 or '{vio}'.

    CLK rises at the start of each non-idle cycle and falls half a period later. WE, A and D
    change at the falling edge before their cycle, so setup and hold are both half a period.
    """
    high = "{vio}"
    clock = [(0.0, 0)]
    inputs = {name: [(0.0, 0)] for name in ["WE", *(f"A{bit}" for bit in range(ADDRESS_BITS)), *(f"D{bit}" for bit in range(WORD_BITS))]}
    for index, cycle in enumerate(cycles):
        begin = start_ns + index * PERIOD_NS
        change = begin - PERIOD_NS / 2
        levels = {"WE": cycle.kind == "write"}
        levels |= {f"A{bit}": cycle.row >> bit & 1 for bit in range(ADDRESS_BITS)}
        levels |= {f"D{bit}": cycle.word >> bit & 1 for bit in range(WORD_BITS)} if cycle.kind == "write" else {}
        for name, level in levels.items():
            inputs[name].append((change, high if level else 0))
        if cycle.kind != "idle":
            clock += [(begin, high), (begin + PERIOD_NS / 2, 0)]
    return {"CLK": _pwl(clock)} | {name: _pwl(points) for name, points in inputs.items()}


def stimulus_text(name, start_ns):
    """The include file of one sequence: a source for each input pin, fed through 1 kOhm by the deck.

    Sequences with marks also get them as parameters, and a sequence with a VEXT plan gets its VEXT source.
    """
    cycles = SEQUENCES[name]()
    lines = [f"* Stimulus of the {name} sequence, generated by python3 -m edram.stimulus; do not edit",
             f".param first_cycle_ns={ns_text(start_ns)} cycles={len(cycles)} end_ns={ns_text(start_ns + len(cycles) * PERIOD_NS)}"]
    if name in MARKS:
        lines.append(".param " + " ".join(f"{mark}={ns_text(start_ns + time)}" for mark, time in MARKS[name]().items()))
    if name in SUPPLIES:
        corners = " ".join(f"{ns_text(time)}n {level:g}" for time, level in SUPPLIES[name](start_ns))
        lines += [f".param vext_high={VEXT_HIGH:g} power_up_ns={POWER_UP_NS:g}", f"vvext vext 0 PWL({corners})"]
    for pin, body in waveforms(cycles, start_ns).items():
        lines.append(f"vsrc_{pin.lower()} src_{pin.lower()} 0 {body}")
    return "\n".join(lines) + "\n"


START_NS = {"pattern": 22000.0, "access": 22000.0, "standby": 22000.0, "energy": 22000.0, "idle": 0.0,
            "reads": 22000.0, "switching": 22000.0}


def main():
    parser = argparse.ArgumentParser(description="Write the stimulus include files of the macro benches.")
    parser.add_argument("--out", default="bench/stimulus", help="folder for the .inc files")
    options = parser.parse_args()
    folder = Path(options.out)
    folder.mkdir(parents=True, exist_ok=True)
    for name, start in START_NS.items():
        path = folder / f"{name}.inc"
        path.write_text(stimulus_text(name, start))
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
