"""Bit errors of the pattern bench"""

import numpy
import pytest

from edram import pattern, stimulus, waves

START = 1000.0
VINT = 1.55


def table_for(reads, wrong=None, level=None, delay_ns=5.0, end_ns=None):
    """Q waveforms that show each read word delay_ns after its cycle starts; one bit may be forced."""
    end_ns = end_ns or START + reads[-1][0] + 20.0
    time_ns = numpy.arange(0.0, end_ns, 0.1)
    table = {"time": time_ns * 1e-9, "v(vint)": numpy.full(time_ns.shape, VINT)}
    for bit in range(stimulus.WORD_BITS):
        values = numpy.zeros(time_ns.shape)
        for index, (start, word) in enumerate(reads):
            shown = START + start + delay_ns
            level_now = VINT * (word >> bit & 1)
            if wrong == (index, bit):
                level_now = VINT - level_now if level is None else level
            values[time_ns >= shown] = level_now
        table[f"v(q{bit})"] = values
    return table


READS = stimulus.expected_reads(stimulus.pattern_cycles())


def test_clean_run_reads_512_bits():
    assert pattern.score(table_for(READS), READS, START)[:2] == (0, 512)


def test_one_flipped_bit_is_one_error():
    errors, bits_read, misses = pattern.score(table_for(READS, wrong=(7, 3)), READS, START)
    assert (errors, bits_read) == (1, 512)
    assert "Q3" in misses[0]


def test_undecided_level_is_an_error_and_not_read():
    errors, bits_read, _ = pattern.score(table_for(READS, wrong=(0, 0), level=0.5 * VINT), READS, START)
    assert (errors, bits_read) == (1, 511)


def test_late_output_misses_its_sample():
    errors, bits_read, _ = pattern.score(table_for(READS, delay_ns=19.5), READS, START)
    # Each read then still shows the word of the read before, and the two differ in every bit
    assert errors >= 16 * (len(READS) - 2)


def test_cut_run_counts_unsampled_bits_as_errors():
    errors, bits_read, misses = pattern.score(table_for(READS, end_ns=START + READS[10][0] + 10.0), READS, START)
    assert bits_read == 10 * 16
    assert errors == (len(READS) - 10) * 16
    assert "not sampled" in misses[-1]


def test_missing_output_column_fails():
    table = table_for(READS)
    del table["v(q15)"]
    with pytest.raises(waves.WaveError, match="q15"):
        pattern.score(table, READS, START)


def test_main_fails_on_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["pattern"])
    assert pattern.main() == 1
    assert "no such waveform file" in capsys.readouterr().err


def test_group_errors_count_each_group_alone():
    results = [(0, 16, []), (3, 16, []), (1, 15, []), (0, 16, []), (2, 16, [])]
    groups = {"a": [(0, 0)], "b": [(1, 2)], "c": [(3, 3)], "d": [(1, 1), (4, 4)]}
    assert pattern.group_errors(results, groups) == {"a": 0, "b": 4, "c": 0, "d": 5}
    assert pattern.group_errors(results, {"late": [(2, 3)], "early": [(0, 1)]}) == {"late": 1, "early": 3}


def test_group_beyond_the_reads_is_refused():
    with pytest.raises(ValueError, match="spans"):
        pattern.group_errors([(0, 16, [])], {"a": [(0, 1)]})


def test_read_sequence_groups_cover_every_read_once():
    cycles, _, _, groups, _ = stimulus.reads_plan()
    reads = stimulus.expected_reads(cycles)
    spans = sorted(span for name in groups for span in groups[name])
    assert spans[0][0] == 0 and spans[-1][1] == len(reads) - 1
    assert all(this[1] + 1 == after[0] for this, after in zip(spans, spans[1:]))
    # The first read of the sequence is the first after power-up and reads a row of ones
    assert reads[groups["first"][0][0]][1] == 0xFFFF


def test_flipped_bit_lands_in_its_group():
    cycles, _, _, groups, _ = stimulus.reads_plan()
    reads = stimulus.expected_reads(cycles)
    index = groups["pause"][1][0] + 1
    results = pattern.score_each(table_for(reads, wrong=(index, 2), end_ns=START + reads[-1][0] + 40.0), reads, START)
    found = pattern.group_errors(results, groups)
    assert found["pause"] == 1
    assert sum(found.values()) == 1


def run_bench_main(table, monkeypatch, capsys, tmp_path):
    """Figures printed by the pattern bench's scoring for a table of Q waveforms."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["pattern"])
    monkeypatch.setattr(waves, "read_table", lambda path: table)
    assert pattern.main() == 0
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


BENCH_READS = stimulus.expected_reads(stimulus.pattern_bench_cycles())
BENCH_START = stimulus.START_NS["pattern"]


def bench_table(wrong=None):
    global START
    saved, START = START, BENCH_START
    try:
        return table_for(BENCH_READS, wrong=wrong)
    finally:
        START = saved


def test_bench_counts_the_pattern_and_the_ones_apart(monkeypatch, capsys, tmp_path):
    figures = run_bench_main(bench_table(), monkeypatch, capsys, tmp_path)
    assert figures == {"bit_errors": "0", "bits_read": "512", "ones_errors": "0", "ones_bits_read": "256"}


def test_bench_error_in_the_ones_stays_out_of_the_pattern(monkeypatch, capsys, tmp_path):
    figures = run_bench_main(bench_table(wrong=(40, 5)), monkeypatch, capsys, tmp_path)
    assert (figures["bit_errors"], figures["ones_errors"]) == ("0", "1")


def test_bench_error_in_the_pattern_stays_out_of_the_ones(monkeypatch, capsys, tmp_path):
    figures = run_bench_main(bench_table(wrong=(31, 0)), monkeypatch, capsys, tmp_path)
    assert (figures["bit_errors"], figures["ones_errors"]) == ("1", "0")


def test_bench_reads_of_ones_follow_the_pattern():
    assert len(BENCH_READS) == 48
    assert all(word == 0xFFFF for _, word in BENCH_READS[32:])
    assert BENCH_READS[32][0] == 80 * stimulus.PERIOD_NS
