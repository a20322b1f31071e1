"""Read sequence with its clock pauses and changes of supply mode"""

from pathlib import Path

import numpy
import pytest

from edram import pattern, stimulus, waves

VINT = 1.55
START = stimulus.START_NS["reads"]
CASES = Path(__file__).parent / "cases"


def table_for(reads, start, stale=None, end_ns=None, delay_ns=5.0):
    """Q waveforms that show each read word delay_ns into its cycle; read number stale shows nothing new."""
    end_ns = end_ns or start + reads[-1][0] + 20.0
    time_ns = numpy.arange(0.0, end_ns, 0.5)
    table = {"time": time_ns * 1e-9, "v(vint)": numpy.full(time_ns.shape, VINT)}
    for bit in range(stimulus.WORD_BITS):
        values = numpy.zeros(time_ns.shape)
        for index, (begin, word) in enumerate(reads):
            if index != stale:
                values[time_ns >= start + begin + delay_ns] = VINT * (word >> bit & 1)
        table[f"v(q{bit})"] = values
    return table


def vext_at(supply, time_ns):
    times, levels = zip(*supply)
    return numpy.interp(time_ns, times, levels)


def crossing(supply, level, after_ns, rising):
    """First time after after_ns at which the VEXT plan crosses level."""
    for (t0, v0), (t1, v1) in zip(supply, supply[1:]):
        if t1 <= after_ns or v0 == v1:
            continue
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            return t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    raise AssertionError(f"VEXT never crosses {level} V after {after_ns} ns")


# Read sequence plan

def test_read_sequence_starts_with_ones_and_pauses_as_planned():
    cycles, _, marks, groups, _ = stimulus.reads_plan()
    print(f"reads: {len(cycles)} cycles")
    assert [cycle.kind for cycle in cycles[:9]] == ["write"] * 8 + ["read"]
    reads = stimulus.expected_reads(cycles)
    assert reads[0] == (160.0, 0xFFFF)
    assert stimulus.reads_marks()["first_read_ns"] == 160.0
    # 9 cycles of ones and 16 of limiter words end at 500 ns, then 10 us with no clock edge
    starts = [time for time, _ in reads]
    assert starts[groups["pause"][0][0]] == 500.0 + 10000.0
    assert "long_pause" not in groups


def test_reads_after_each_change_start_on_the_hand_computed_cycle():
    marks = stimulus.reads_marks()
    # Fall: 10600 + (3.6 - 1.6834) / 0.2e-3 + 96 + 100 = 20379 ns, next cycle 20380 ns
    assert marks["direct_read_ns"] == 20380.0
    # Rise: 31640 + (1.7515 - 1.74) / 0.2e-3 + 96 + 100 = 31893.5 ns, next cycle 31900 ns
    assert marks["limiter_read_ns"] == 31900.0


@pytest.mark.parametrize("delay_ns", [50.0, 160.0])
@pytest.mark.parametrize("shift_v", [-0.002, 0.002])
def test_first_read_follows_dce_at_every_corner(delay_ns, shift_v):
    cycles, supply, marks, _, _ = stimulus.reads_plan()
    fall = crossing(supply, stimulus.FALL_POINT_V + shift_v, 0.0, rising=False) + delay_ns
    rise = crossing(supply, stimulus.RISE_POINT_V + shift_v, fall, rising=True) + delay_ns
    print(f"delay {delay_ns} ns, shift {shift_v} V: DCE falls at {fall:.1f} ns, rises at {rise:.1f} ns")
    assert 0 < marks["direct_read_ns"] - fall < 200
    assert 0 < marks["limiter_read_ns"] - rise < 200
    assert cycles[int(marks["direct_read_ns"] // stimulus.PERIOD_NS)].kind == "read"
    assert cycles[int(marks["limiter_read_ns"] // stimulus.PERIOD_NS)].kind == "read"


def test_vext_plan_keeps_slew_and_range():
    supply = stimulus.reads_supply(START)
    times, levels = map(numpy.array, zip(*supply))
    assert numpy.all(numpy.diff(times) > 0)
    slews = numpy.abs(numpy.diff(levels)) / numpy.diff(times)
    # Power-up in 10 us, then 0.2 V/us on every ramp
    assert slews[0] == pytest.approx(3.6e-4)
    assert set(numpy.round(slews[1:], 9)) == {0.0, 0.2e-3}
    assert levels[1:].min() == stimulus.VEXT_LOW and levels.max() == stimulus.VEXT_HIGH
    assert stimulus.VEXT_BELOW_RISE < stimulus.RISE_POINT_V


def test_limiter_words_are_read_in_each_mode_at_their_vext():
    cycles, supply, marks, groups, _ = stimulus.reads_plan()
    reads = stimulus.expected_reads(cycles)
    limiter_words = [stimulus.checkerboard(row) for row in stimulus.LIMITER_ROWS]
    times = [time for time, _ in reads]
    mode = [index for first, last in groups["mode"] for index in range(first, last + 1)]
    below_rise = [times[index] for index in mode if vext_at(supply, times[index]) == pytest.approx(stimulus.VEXT_BELOW_RISE)]
    firsts = {"direct": marks["direct_read_ns"], "below rise": below_rise[0], "limiter": marks["limiter_read_ns"]}
    for name, first in firsts.items():
        index = times.index(first)
        print(f"{name}: first read at {first:g} ns, VEXT {vext_at(supply, first):.3f} V")
        assert [word for _, word in reads[index:index + 4]] == limiter_words
    assert len(below_rise) == 8
    assert 1.6 < vext_at(supply, marks["direct_read_ns"]) < stimulus.FALL_POINT_V
    assert vext_at(supply, marks["limiter_read_ns"]) > stimulus.RISE_POINT_V
    # Each short pause is read in its own mode
    pauses = [times[first] for first, _ in groups["pause"]]
    assert vext_at(supply, pauses[0]) == stimulus.VEXT_HIGH
    assert vext_at(supply, pauses[1]) == stimulus.VEXT_LOW


def test_read_include_carries_vext_and_marks():
    text = stimulus.stimulus_text("reads", START)
    marks = text.splitlines()[2]
    for mark in ["direct_read_ns=42380", "limiter_read_ns=53900", "first_read_ns=22160", "refresh_read_ns=142660"]:
        assert f" {mark}" in marks
    assert "vvext vext 0 PWL(0n 0 10000n 3.6 32600n 3.6 42600n 1.6 " in text


def test_ramp_inside_power_up_is_refused():
    with pytest.raises(ValueError, match="inside the power-up"):
        stimulus.reads_supply(-2000.0)


# Scoring of the read sequence

READS = stimulus.expected_reads(stimulus.reads_cycles())


def test_clean_read_run_reads_every_bit():
    assert pattern.score(table_for(READS, START), READS, START)[:2] == (0, len(READS) * 16)


def test_stale_first_read_after_change_counts_every_bit():
    index = [time for time, _ in READS].index(stimulus.reads_marks()["direct_read_ns"])
    # The word before is 0x5555 (row 3 of the pause reads) and the word due is 0xAAAA, so all 16 bits are wrong
    assert READS[index - 1][1] ^ READS[index][1] == 0xFFFF
    errors, bits_read, misses = pattern.score(table_for(READS, START, stale=index), READS, START)
    assert (errors, bits_read) == (16, len(READS) * 16)
    assert misses[0].startswith(f"read at {READS[index][0]:g} ns")


def test_run_cut_before_the_refresh_reads_fails_them():
    end = START + stimulus.reads_marks()["refresh_read_ns"]
    errors, bits_read, _ = pattern.score(table_for(READS, START, end_ns=end), READS, START)
    assert errors == 8 * 16
    assert bits_read == (len(READS) - 8) * 16


def test_read_bench_prints_every_group(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["pattern", "--sequence", "reads"])
    monkeypatch.setattr(waves, "read_table", lambda path: table_for(READS, START))
    assert pattern.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures["bit_errors"] == "0" and figures["bits_read"] == str(len(READS) * 16) == "752"
    assert figures["refresh_bits_read"] == "128" and "march_bits_read" not in figures


def test_garbled_read_table_fails(monkeypatch, capsys):
    monkeypatch.setattr("sys.argv", ["pattern", "--sequence", "reads", "--data", str(CASES / "garbled_wave.dat")])
    assert pattern.main() == 1
    assert "garbled_wave.dat:3" in capsys.readouterr().err


# March, continuous access and the refresh interval

def group_reads(name, part="switching"):
    cycles, _, _, groups, _ = stimulus.reads_plan(part)
    reads = stimulus.expected_reads(cycles)
    return [reads[index] for first, last in groups[name] for index in range(first, last + 1)]


def test_march_reads_ones_and_zeros_by_turns_and_each_row_after_its_write():
    cycles = stimulus.switching_cycles()
    march = group_reads("march")
    print("march words:", [f"{word:#06x}" for _, word in march])
    assert [word for _, word in march] == [0xFFFF, 0x0000] * 4
    first = int(march[0][0] // stimulus.PERIOD_NS)
    # Eight writes straight before the first read, then each row read in the cycle after its write
    assert [cycle.kind for cycle in cycles[first - 8:first]] == ["write"] * 8
    for time, _ in march[4:]:
        index = int(time // stimulus.PERIOD_NS)
        assert cycles[index - 1].kind == "write" and cycles[index - 1].row == cycles[index].row


def test_march_runs_at_the_top_of_vext():
    supply = stimulus.reads_plan("switching")[1]
    for time, _ in group_reads("march"):
        assert vext_at(supply, time) == stimulus.VEXT_HIGH


@pytest.mark.parametrize("name", ["fall", "rise"])
def test_access_windows_run_every_cycle(name):
    cycles, _, marks, _, spans = stimulus.reads_plan("switching")
    first = int(marks[f"{name}_window_ns"] // stimulus.PERIOD_NS)
    last = int(marks[f"{name}_window_end_ns"] // stimulus.PERIOD_NS)
    kinds = [cycle.kind for cycle in cycles[first:last]]
    print(f"{name}: {len(kinds)} cycles from {marks[f'{name}_window_ns']:g} ns")
    assert kinds == ["write", "read"] * (len(kinds) // 2)
    assert [start for start, _ in spans[name]] == [index * stimulus.PERIOD_NS for index in range(first, last, 2)]
    # Ones and zeros by turns, so that every Q flips in every read
    words = [word for _, word in group_reads(name)]
    assert words[:4] == [0xFFFF, 0x0000, 0xFFFF, 0x0000]


@pytest.mark.parametrize("delay_ns", [50.0, 160.0])
@pytest.mark.parametrize("shift_v", [-0.02, 0.02])
def test_access_windows_hold_each_change_at_every_corner(delay_ns, shift_v):
    _, supply, marks, _, _ = stimulus.reads_plan("switching")
    fall = crossing(supply, stimulus.FALL_POINT_V + shift_v, marks["fall_window_ns"] - 1000.0, rising=False) + delay_ns
    rise = crossing(supply, stimulus.RISE_POINT_V + shift_v, fall, rising=True) + delay_ns
    print(f"delay {delay_ns} ns, shift {shift_v} V: DCE falls at {fall:.1f} ns, rises at {rise:.1f} ns")
    assert marks["fall_window_ns"] + 100 < fall < marks["fall_window_end_ns"] - 100
    assert marks["rise_window_ns"] + 100 < rise < marks["rise_window_end_ns"] - 1000


def test_access_windows_ramp_at_the_slew_limit():
    _, supply, marks, _, _ = stimulus.reads_plan("switching")
    for name in ("fall", "rise"):
        begin, end = marks[f"{name}_window_ns"], marks[f"{name}_window_end_ns"]
        slew = abs(vext_at(supply, end) - vext_at(supply, begin)) / (end - begin)
        print(f"{name}: VEXT {vext_at(supply, begin):.3f} to {vext_at(supply, end):.3f} V")
        assert slew == pytest.approx(stimulus.SLEW_V_PER_NS)
    # Each window starts well on the near side of its switching point and ends past it
    assert vext_at(supply, marks["fall_window_ns"]) > stimulus.FALL_POINT_V + 0.03
    assert vext_at(supply, marks["fall_window_end_ns"]) < stimulus.FALL_POINT_V - 0.03
    assert vext_at(supply, marks["rise_window_ns"]) < stimulus.RISE_POINT_V - 0.03
    assert vext_at(supply, marks["rise_window_end_ns"]) > stimulus.RISE_POINT_V + 0.2


def test_refresh_reads_follow_one_interval_after_the_last_write():
    cycles, _, marks, _, _ = stimulus.reads_plan()
    last_write = max(index for index, cycle in enumerate(cycles) if cycle.kind == "write") * stimulus.PERIOD_NS
    refresh = group_reads("refresh", "reads")
    print(f"last write at {last_write:g} ns, first refresh read at {refresh[0][0]:g} ns")
    assert refresh[0][0] == marks["refresh_read_ns"]
    assert 0 <= refresh[0][0] - last_write - stimulus.REFRESH_INTERVAL_NS < stimulus.PERIOD_NS
    assert len(refresh) * stimulus.WORD_BITS == 128
    # The limiter and direct words come back, so both data are read after the interval
    rows = [cycles[int(time // stimulus.PERIOD_NS)].row for time, _ in refresh]
    assert rows == [*stimulus.LIMITER_ROWS, *stimulus.DIRECT_ROWS]
    assert {word for _, word in refresh} == {0x5555, 0xAAAA}


# Lowest VINT during the writes of the windows

SPANS = stimulus.switching_write_spans()
SWITCH_START = stimulus.START_NS["switching"]
SWITCH_READS = stimulus.expected_reads(stimulus.switching_cycles())


def dipped(table, dips):
    """The table with VINT pulled down to each (time in ns from the first cycle, level)."""
    time_ns = table["time"] * 1e9
    vint = table["v(vint)"].copy()
    for when, level in dips:
        vint[numpy.abs(time_ns - (START + when)) < 0.26] = level
    return table | {"v(vint)": vint}


def test_write_vint_minimum_finds_a_dip_in_a_write():
    table = table_for(SWITCH_READS, SWITCH_START)
    start, _ = SPANS["rise"][5]
    low = pattern.write_vint_minimum(dipped(table, [(start + 7.0, 1.47)]), SPANS["rise"], START)
    assert low == pytest.approx(1.47)
    # The same dip in the read cycle after that write is not a write's
    later = pattern.write_vint_minimum(dipped(table, [(start + 27.0, 1.47)]), SPANS["rise"], START)
    assert later == pytest.approx(VINT)


@pytest.mark.parametrize("order", [(1.47, 1.52), (1.52, 1.47)])
def test_write_vint_minimum_takes_the_lower_of_two_dips(order):
    table = table_for(SWITCH_READS, SWITCH_START)
    dips = [(SPANS["fall"][2][0] + 5.0, order[0]), (SPANS["fall"][9][0] + 5.0, order[1])]
    assert pattern.write_vint_minimum(dipped(table, dips), SPANS["fall"], START) == pytest.approx(1.47)


def test_write_vint_minimum_without_vint_fails():
    table = table_for(SWITCH_READS, SWITCH_START)
    del table["v(vint)"]
    with pytest.raises(waves.WaveError, match="no column v\\(vint\\)"):
        pattern.write_vint_minimum(table, SPANS["rise"], START)


def test_write_vint_minimum_past_the_table_fails():
    table = table_for(SWITCH_READS, SWITCH_START, end_ns=START + SPANS["rise"][3][0])
    with pytest.raises(waves.WaveError, match="outside the table"):
        pattern.write_vint_minimum(table, SPANS["rise"], START)


def test_switching_bench_prints_every_group_and_both_write_minima(monkeypatch, capsys, tmp_path):
    table = dipped(table_for(SWITCH_READS, SWITCH_START), [(SPANS["rise"][0][0] + 3.0, 1.43)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["pattern", "--sequence", "switching"])
    monkeypatch.setattr(waves, "read_table", lambda path: table)
    assert pattern.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    print(figures)
    assert figures["bit_errors"] == "0" and figures["bits_read"] == str(len(SWITCH_READS) * 16)
    assert figures["march_bits_read"] == "128" and "refresh_bits_read" not in figures
    assert (figures["rise_vint_write_min_v"], figures["fall_vint_write_min_v"]) == ("1.4300", "1.5500")


def test_write_vint_minimum_without_writes_fails():
    with pytest.raises(ValueError, match="no write cycles"):
        pattern.write_vint_minimum(table_for(SWITCH_READS, SWITCH_START), [], START)
