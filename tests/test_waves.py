"""Waveform table reader"""

from pathlib import Path

import numpy
import pytest

from edram import waves

CASES = Path(__file__).parent / "cases"


def write(path, text):
    path.write_text(text)
    return path


def test_reads_named_columns(tmp_path):
    path = write(tmp_path / "a.dat", " time v(a) V(B)\n 0 1 2\n 1e-9 3 4\n")
    table = waves.read_table(path)
    assert list(table["v(b)"]) == [2.0, 4.0]
    assert waves.value_at(table["time"], table["v(a)"], 0.5e-9) == pytest.approx(2.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(waves.WaveError, match="no such"):
        waves.read_table(tmp_path / "absent.dat")


def test_garbled_number_fails():
    with pytest.raises(waves.WaveError, match=":3:"):
        waves.read_table(CASES / "garbled_wave.dat")


def test_short_row_fails(tmp_path):
    with pytest.raises(waves.WaveError, match="2 values"):
        waves.read_table(write(tmp_path / "b.dat", "time v(a) v(b)\n0 1 2\n1 2\n"))


def test_time_must_increase(tmp_path):
    with pytest.raises(waves.WaveError, match="increase"):
        waves.read_table(write(tmp_path / "c.dat", "time v(a)\n0 1\n0 2\n"))


def test_crossing_direction_and_time():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    ramp = numpy.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert waves.first_crossing(time, ramp, 0.5, 0.0, rising=True) == pytest.approx(0.5)
    assert waves.first_crossing(time, ramp, 0.5, 0.0, rising=False) == pytest.approx(1.5)
    assert waves.first_crossing(time, ramp, 0.5, 1.6, rising=True) == pytest.approx(2.5)
    assert waves.first_crossing(time, ramp, 2.0, 0.0, rising=True) is None


def test_value_outside_table_fails():
    with pytest.raises(waves.WaveError, match="outside"):
        waves.value_at(numpy.array([0.0, 1.0]), numpy.array([0.0, 1.0]), 2.0)


def test_logic_level_near_each_rail_and_between():
    assert waves.logic_level(1.5, 1.55) == 1
    assert waves.logic_level(0.05, 1.55) == 0
    assert waves.logic_level(0.78, 1.55) is None
    # the shares are of the rail, not absolute
    assert waves.logic_level(1.2, 1.9) is None
    assert waves.logic_level(1.2, 1.6) == 1


def test_minimum_between_interpolates_both_ends():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    values = numpy.array([2.0, 0.0, 4.0, 1.0])
    print("minimum from 1.5 to 2.5:", waves.minimum_between(time, values, 1.5, 2.5))
    # Only the ends lie in the span: 2.0 at 1.5 and 2.5 at 2.5
    assert waves.minimum_between(time, values, 1.5, 2.5) == pytest.approx(2.0)
    assert waves.minimum_between(time, values, 0.5, 2.5) == pytest.approx(0.0)


def test_minimum_between_refuses_an_empty_or_outside_span():
    time = numpy.array([0.0, 1.0])
    values = numpy.array([1.0, 2.0])
    with pytest.raises(waves.WaveError, match="empty span"):
        waves.minimum_between(time, values, 0.5, 0.5)
    with pytest.raises(waves.WaveError, match="outside the table"):
        waves.minimum_between(time, values, 0.5, 1.5)
