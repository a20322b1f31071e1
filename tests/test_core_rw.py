"""Scoring of the core_rw bench"""

from pathlib import Path

import numpy
import pytest

from edram import core_rw, stimulus, waves

VINT = 1.55
READS = stimulus.expected_reads(core_rw.cycles())
LOG = "No. of Data Rows : 15435\nTotal analysis time (seconds) = 923.801\n"


def table_for(reads, wrong=None, delay_ns=5.0):
    """Q waveforms that show each read word delay_ns after its cycle starts, with one bit inverted."""
    time_ns = numpy.arange(0.0, core_rw.START_NS + reads[-1][0] + 20.0, 0.1)
    table = {"time": time_ns * 1e-9, "v(vint)": numpy.full(time_ns.shape, VINT)}
    for bit in range(stimulus.WORD_BITS):
        values = numpy.zeros(time_ns.shape)
        for index, (start, word) in enumerate(reads):
            level = VINT * (word >> bit & 1)
            if wrong == (index, bit):
                level = VINT - level
            values[time_ns >= core_rw.START_NS + start + delay_ns] = level
        table[f"v(q{bit})"] = values
    return table


def write_run(folder, table, log=LOG):
    """A run folder as the bench leaves it: the wrdata table and the ngspice log."""
    names = list(table)
    rows = numpy.column_stack([table[name] for name in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows)
    (folder / "core_rw.dat").write_text(text + "\n")
    if log is not None:
        (folder / "run.log").write_text(log)


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setattr("sys.argv", ["core_rw"])
    status = core_rw.main()
    return status, capsys.readouterr()


def test_sequence_reads_two_words_then_the_pattern():
    print("checking the read sequence")
    assert len(READS) == core_rw.WORD_READS + 32
    assert [word for _, word in READS[:2]] == [core_rw.FIRST_WORD, core_rw.SECOND_WORD]
    assert READS[2] == (4 * stimulus.PERIOD_NS + 16 * stimulus.PERIOD_NS, stimulus.checkerboard(0))


def test_stimulus_starts_the_clock_at_the_first_cycle():
    print("checking the stimulus text")
    text = core_rw.stimulus_text()
    clock = next(line for line in text.splitlines() if line.startswith("vsrc_clk"))
    assert "PWL(0n 0 20n 0 20.2n {vio}" in clock
    assert "end_ns=1380" in text


def test_clean_run_has_no_errors():
    print("scoring a clean run")
    (word_errors, word_bits, _), (errors, bits, _) = core_rw.score(table_for(READS))
    assert (word_errors, word_bits, errors, bits) == (0, 32, 0, 512)


def test_flipped_bit_counts_in_its_own_part():
    print("scoring one flipped bit in each part")
    word, checker = core_rw.score(table_for(READS, wrong=(1, 4)))
    assert (word[0], checker[0]) == (1, 0)
    word, checker = core_rw.score(table_for(READS, wrong=(20, 4)))
    assert (word[0], checker[0]) == (0, 1)


def test_late_outputs_are_errors():
    print("scoring outputs that arrive after the sample time")
    word, checker = core_rw.score(table_for(READS, delay_ns=19.5))
    assert word[0] > 0 and checker[0] > 0


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    print("running the scoring script on a clean run")
    write_run(tmp_path, table_for(READS, wrong=(3, 0)))
    status, output = run_main(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert "word_bit_errors = 0" in output.out
    assert "bit_errors = 1" in output.out
    assert "bits_read = 512" in output.out
    assert "cpu_s = 923.801" in output.out


def test_main_fails_without_data(tmp_path, monkeypatch, capsys):
    print("running the scoring script with no table")
    (tmp_path / "run.log").write_text(LOG)
    status, output = run_main(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "no such waveform file" in output.err


def test_main_fails_on_garbled_data(tmp_path, monkeypatch, capsys):
    print("running the scoring script on a garbled table")
    (tmp_path / "core_rw.dat").write_text("time v(vint) v(q0)\n0 1.55\n1e-9 1.55 0 0\n")
    (tmp_path / "run.log").write_text(LOG)
    status, output = run_main(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "values where" in output.err


def test_main_fails_without_analysis_time(tmp_path, monkeypatch, capsys):
    print("running the scoring script on a log with no analysis time")
    write_run(tmp_path, table_for(READS), log="ngspice stopped\n")
    status, output = run_main(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "analysis time" in output.err


def test_missing_output_column_fails():
    print("scoring a table without Q15")
    table = table_for(READS)
    del table["v(q15)"]
    with pytest.raises(waves.WaveError, match="q15"):
        core_rw.score(table)


def test_include_file_is_current():
    print("comparing bench/core_rw.inc with the stimulus it is generated from")
    path = Path(__file__).resolve().parent.parent / "bench" / "core_rw.inc"
    assert path.read_text() == core_rw.stimulus_text()
