"""Read errors and weakest signal of the drawn column bench"""

import numpy
import pytest

from edram import column, waves

VINT = 1.55
REFERENCE = VINT - 0.2
READS = column.expected_reads()


def table_for(reads, signals=None, wrong=None, level=None, sae_at_ns=5.1, end_ns=None):
    """Waveforms in which each read shows its bit on Q 7 ns into its cycle and its bitline
    sits signals[index] volts on the right side of the reference at SAE."""
    signals = signals or [0.25] * len(reads)
    end_ns = end_ns or (reads[-1][0] + 1) * column.CYCLE_NS + 1.0
    time_ns = numpy.arange(0.0, end_ns, 0.05)
    table = {
        "time": time_ns * 1e-9,
        "v(vint)": numpy.full(time_ns.shape, VINT),
        "refl": numpy.full(time_ns.shape, REFERENCE),
        "v(sae)": numpy.zeros(time_ns.shape),
        "v(q)": numpy.zeros(time_ns.shape),
        "rbl": numpy.full(time_ns.shape, VINT),
    }
    for index, (cycle, _, bit) in enumerate(reads):
        start = cycle * column.CYCLE_NS
        inside = (time_ns >= start) & (time_ns < start + column.CYCLE_NS)
        table["v(sae)"][inside & (time_ns >= start + sae_at_ns) & (time_ns < start + 9.9)] = VINT
        shown = bit if wrong != index else 1 - bit
        later = time_ns >= start + 7.0
        table["v(q)"][later] = VINT * shown if (wrong != index or level is None) else level
        table["rbl"][inside] = REFERENCE - signals[index] if bit else REFERENCE + signals[index]
    return table


def test_schedule_is_a_checkerboard_and_its_inverse():
    assert len(READS) == 32
    assert [bit for _, _, bit in READS[:4]] == [1, 0, 1, 0]
    assert [bit for _, _, bit in READS[16:20]] == [0, 1, 0, 1]
    assert READS[0][0] == 16 and READS[16][0] == 49


def test_clean_run_reads_32_bits():
    errors, bits_read, weakest, misses = column.score(table_for(READS), READS)
    assert (errors, bits_read, misses) == (0, 32, [])
    assert weakest == pytest.approx(250.0, abs=1.0)


def test_flipped_bit_is_one_error():
    errors, bits_read, _, misses = column.score(table_for(READS, wrong=5), READS)
    assert (errors, bits_read) == (1, 32)
    assert "row 5" in misses[0]


def test_undecided_output_is_an_error_and_not_read():
    errors, bits_read, _, misses = column.score(table_for(READS, wrong=3, level=VINT / 2), READS)
    assert (errors, bits_read) == (1, 31)
    assert "undecided" in misses[0]


@pytest.mark.parametrize("weak", [2, 20])
def test_weakest_signal_is_the_smallest_wherever_it_lies(weak):
    signals = [0.3] * len(READS)
    signals[weak] = 0.04
    signals[31 - weak] = 0.12
    _, _, weakest, _ = column.score(table_for(READS, signals=signals), READS)
    assert weakest == pytest.approx(40.0, abs=0.5)


def test_bitline_on_the_wrong_side_gives_a_negative_signal():
    signals = [0.3] * len(READS)
    signals[1] = -0.05
    _, _, weakest, _ = column.score(table_for(READS, signals=signals), READS)
    assert weakest == pytest.approx(-50.0, abs=0.5)


def test_signal_is_taken_at_the_rising_edge_of_sae():
    table = table_for(READS)
    time_ns = table["time"] * 1e9
    start = READS[0][0] * column.CYCLE_NS
    late = (time_ns >= start + 6.0) & (time_ns < start + column.CYCLE_NS)
    table["rbl"][late] = REFERENCE + 0.1
    _, _, weakest, _ = column.score(table, READS)
    assert weakest == pytest.approx(250.0, abs=1.0)


def test_missing_sae_fails():
    table = table_for(READS)
    table["v(sae)"][:] = 0.0
    with pytest.raises(waves.WaveError, match="SAE does not rise"):
        column.score(table, READS)


def test_short_table_fails():
    with pytest.raises(waves.WaveError, match="ends at"):
        column.score(table_for(READS, end_ns=900.0), READS)


def test_missing_column_fails():
    table = table_for(READS)
    del table["rbl"]
    with pytest.raises(waves.WaveError, match="no column"):
        column.score(table, READS)


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    path = tmp_path / "column.dat"
    path.write_text("time v(vint) v(sae)\n0 1.55\n")
    monkeypatch.setattr("sys.argv", ["column", "--data", str(path)])
    assert column.main() == 1
    assert "read_errors" not in capsys.readouterr().out


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr("sys.argv", ["column", "--data", str(tmp_path / "absent.dat")])
    assert column.main() == 1
    assert "read_errors" not in capsys.readouterr().out
