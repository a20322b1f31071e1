"""Read signal at sense enable"""

import numpy
import pytest

from edram import sense, stimulus, waves

START = 1000.0
RAIL = 1.55
REF = 1.35


def table_for(cycles, signal_mv=150.0, weak=None, no_sense=None):
    """SAE rises 4 ns into every read; each bitline sits signal_mv on the right side of REF then."""
    reads = stimulus.expected_reads(cycles)
    time_ns = numpy.arange(0.0, START + len(cycles) * stimulus.PERIOD_NS, 0.1)
    table = {"time": time_ns * 1e-9, "rail": numpy.full(time_ns.shape, RAIL), "ref": numpy.full(time_ns.shape, REF)}
    sae = numpy.zeros(time_ns.shape)
    lines = {bit: numpy.full(time_ns.shape, RAIL) for bit in range(stimulus.WORD_BITS)}
    for index, (start, word) in enumerate(reads):
        begin = START + start
        window = (time_ns >= begin) & (time_ns < begin + stimulus.PERIOD_NS)
        if no_sense != index:
            sae[(time_ns >= begin + 4.0) & (time_ns < begin + 6.0)] = RAIL
        for bit in range(stimulus.WORD_BITS):
            margin = (weak[2] if weak and weak[:2] == (index, bit) else signal_mv) / 1e3
            lines[bit][window] = REF - margin if word >> bit & 1 else REF + margin
    table["sae"] = sae
    table |= {f"rbl{bit}": values for bit, values in lines.items()}
    # Row 1 written in cycle 1 (word line falls at 10 ns), read in the first pass
    wwl = numpy.zeros(time_ns.shape)
    write = next(index for index, cycle in enumerate(cycles) if cycle.kind == "write" and cycle.row == sense.PROBE_ROW)
    wwl[(time_ns >= START + write * 20.0 + 1.0) & (time_ns < START + write * 20.0 + 10.0)] = RAIL
    table["wwl"] = wwl
    read = next(index for index, cycle in enumerate(cycles) if cycle.kind == "read" and cycle.row == sense.PROBE_ROW)
    table["sn"] = numpy.select([time_ns < START + write * 20.0 + 10.5, time_ns < START + read * 20.0], [0.80, 0.74], 0.70)
    return table, reads


CYCLES = stimulus.pattern_cycles()


def test_known_signal_is_measured_for_ones_and_zeros():
    table, reads = table_for(CYCLES, signal_mv=150.0)
    found = sense.signals(table, reads, START)
    assert len(found) == 512
    assert {round(signal, 3) for _, _, signal in found} == {150.0}


@pytest.mark.parametrize("place", [(3, 2), (20, 15)])
def test_weakest_bit_is_found_anywhere(place):
    table, reads = table_for(CYCLES, weak=(*place, 12.0))
    found = sense.signals(table, reads, START)
    start, bit, signal = min(found, key=lambda item: item[2])
    assert (start, bit) == (reads[place[0]][0], place[1])
    assert signal == pytest.approx(12.0)


def test_wrong_side_gives_negative_signal():
    table, reads = table_for(CYCLES, weak=(0, 0, -40.0))
    assert min(signal for _, _, signal in sense.signals(table, reads, START)) == pytest.approx(-40.0)


def test_read_without_sense_enable_is_marked():
    table, reads = table_for(CYCLES, no_sense=5)
    missing = [item for item in sense.signals(table, reads, START) if item[2] is None]
    assert len(missing) == 16
    assert missing[0][0] == reads[5][0]


def test_probe_cell_after_write_and_at_sense():
    table, _ = table_for(CYCLES)
    written, at_sense = sense.probe_cell(table, CYCLES, START)
    assert (written, at_sense) == (pytest.approx(0.74), pytest.approx(0.70))


def test_probe_read_without_sense_enable_gives_no_level():
    # The first pass reads row r as its read r
    table, _ = table_for(CYCLES, no_sense=sense.PROBE_ROW)
    written, at_sense = sense.probe_cell(table, CYCLES, START)
    assert written == pytest.approx(0.74)
    assert at_sense is None


def test_missing_column_fails():
    table, reads = table_for(CYCLES)
    del table["ref"]
    with pytest.raises(waves.WaveError, match="ref"):
        sense.signals(table, reads, START)


def test_main_fails_on_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["sense"])
    assert sense.main() == 1
    assert "no such waveform file" in capsys.readouterr().err


def ramp_table(rises_ns):
    """SAE ramps linearly from 0 to RAIL over rise / 0.8 ns, 4 ns into each read, so that its
    10 to 90 % rise is the given one."""
    reads = [(index * stimulus.PERIOD_NS, 0) for index in range(len(rises_ns))]
    time_ns = numpy.arange(0.0, START + len(rises_ns) * stimulus.PERIOD_NS, 0.01)
    sae = numpy.zeros(time_ns.shape)
    for (start, _), rise in zip(reads, rises_ns):
        begin = START + start + 4.0
        full = rise / 0.8
        inside = (time_ns >= begin) & (time_ns < begin + 10.0)
        sae[inside] = numpy.clip((time_ns[inside] - begin) / full, 0.0, 1.0) * RAIL
    return {"time": time_ns * 1e-9, "rail": numpy.full(time_ns.shape, RAIL), "sae": sae}, reads


def test_known_rise_is_measured():
    table, reads = ramp_table([0.3, 1.2])
    found = sense.rise_times(table, reads, START)
    assert [rise for _, rise in found] == [pytest.approx(0.3, abs=0.02), pytest.approx(1.2, abs=0.02)]


@pytest.mark.parametrize("rises", [[0.4, 1.1], [1.1, 0.4]])
def test_slowest_rise_is_found_in_either_order(rises):
    table, reads = ramp_table(rises)
    found = [rise for _, rise in sense.rise_times(table, reads, START)]
    assert max(found) == pytest.approx(1.1, abs=0.02)
    assert min(found) == pytest.approx(0.4, abs=0.02)


def test_falling_edge_is_not_taken_for_a_rise():
    table, reads = ramp_table([0.5])
    time_ns = table["time"] * 1e9
    table["sae"] = numpy.clip((START + 4.625 - time_ns) / 0.625, 0.0, 1.0) * RAIL
    assert sense.rise_times(table, reads, START) == [(0.0, None)]


def test_rise_short_of_ninety_percent_is_marked():
    table, reads = ramp_table([0.5])
    table["sae"] = table["sae"] * 0.85
    assert sense.rise_times(table, reads, START) == [(0.0, None)]


def test_rise_without_sense_enable_column_fails():
    table, reads = ramp_table([0.5])
    del table["sae"]
    with pytest.raises(waves.WaveError):
        sense.rise_times(table, reads, START)
