"""Clock-to-Q time of the access bench"""

import numpy
import pytest

from edram import access, stimulus

START = 1000.0
VINT = 1.6
VIO = 1.62


def table_for(delays, stuck=None):
    """Reads of the access sequence; delays[k][bit] is the clock-to-Q time of read k in ns."""
    reads = stimulus.expected_reads(stimulus.access_cycles())
    time_ns = numpy.arange(0.0, START + reads[-1][0] + 20.0, 0.01)
    table = {"time": time_ns * 1e-9, "v(vint)": numpy.full(time_ns.shape, VINT)}
    clock = numpy.zeros(time_ns.shape)
    for start, _ in reads:
        clock[(time_ns >= START + start + 0.1) & (time_ns < START + start + 10.0)] = VIO
    table["v(clk)"] = clock
    for bit in range(stimulus.WORD_BITS):
        values = numpy.zeros(time_ns.shape)
        for index, (start, word) in enumerate(reads):
            if stuck == bit and index > 0:
                continue
            values[time_ns >= START + start + 0.1 + delays[index][bit]] = VINT * (word >> bit & 1)
        table[f"v(q{bit})"] = values
    return table, reads


def even(delay):
    return [[delay] * 16 for _ in range(3)]


def test_known_delay_is_measured():
    table, reads = table_for(even(3.0))
    found = access.access_times(table, reads, START, VIO)
    assert len(found) == 32
    assert max(item[2] for item in found) == pytest.approx(3.0, abs=0.02)


@pytest.mark.parametrize("slow_read", [1, 2])
def test_slowest_bit_is_picked_in_either_read(slow_read):
    delays = even(2.0)
    delays[slow_read][9] = 6.5
    table, reads = table_for(delays)
    start, bit, slowest = max(access.access_times(table, reads, START, VIO), key=lambda item: item[2])
    assert (bit, slowest) == (9, pytest.approx(6.5, abs=0.02))
    assert start == reads[slow_read][0]


def test_stuck_output_fails():
    table, reads = table_for(even(2.0), stuck=4)
    with pytest.raises(access.AccessError, match="Q4"):
        access.access_times(table, reads, START, VIO)


def test_output_after_the_cycle_fails():
    table, reads = table_for(even(21.0))
    with pytest.raises(access.AccessError, match="within the cycle"):
        access.access_times(table, reads, START, VIO)


def test_main_needs_vio(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VIO", raising=False)
    monkeypatch.setattr("sys.argv", ["access"])
    assert access.main() == 1
    assert "SIGNOFF_VIO" in capsys.readouterr().err
