"""Scoring of the core_read bench."""

import math

import numpy
import pytest

from edram import core_read, stimulus, waves

RAIL = 1.55
STEP_NS = 0.05


def synthetic(plan, q_ns=6.0, end_ns=8.0, sae_ns=4.0, signals_mv=None, flip=None):
    """A table in which every read behaves as told, with Q and the strobes at known times."""
    end = plan.now()
    time_ns = numpy.arange(0.0, end + STEP_NS / 2, STEP_NS)
    table = {"time": time_ns * 1e-9, "v(vint)": numpy.full_like(time_ns, RAIL)}
    sae = numpy.zeros_like(time_ns)
    pcb = numpy.zeros_like(time_ns)
    outputs = numpy.zeros((stimulus.WORD_BITS, len(time_ns)))
    lines = numpy.full((stimulus.WORD_BITS, len(time_ns)), RAIL)
    references = numpy.full((stimulus.WORD_BITS, len(time_ns)), RAIL - 0.2)
    reads = stimulus.expected_reads(plan.cycles)
    signals_mv = signals_mv or [100.0] * len(reads)
    previous = 0
    for number, ((start, word), signal) in enumerate(zip(reads, signals_mv)):
        if flip is not None and flip[0] == number:
            word ^= 1 << flip[1]
        inside = (time_ns >= start) & (time_ns < start + core_read.PERIOD_NS)
        sae[inside & (time_ns >= start + sae_ns) & (time_ns < start + end_ns)] = RAIL
        pcb[inside & (time_ns >= start) & (time_ns < start + end_ns)] = RAIL
        for bit in range(stimulus.WORD_BITS):
            now, before = word >> bit & 1, previous >> bit & 1
            ramp = numpy.clip((time_ns - start - q_ns) / 0.2 + 0.5, 0, 1)
            level = before + (now - before) * ramp
            outputs[bit][inside] = RAIL * level[inside]
            offset = -signal if now else signal
            lines[bit][inside] = RAIL - 0.2 + offset * 1e-3
        previous = word
        after = time_ns >= start + core_read.PERIOD_NS
        for bit in range(stimulus.WORD_BITS):
            outputs[bit][after] = RAIL * (word >> bit & 1)
    table["v(xcore.sae)"] = sae
    table["v(xcore.pcb)"] = pcb
    for bit in range(stimulus.WORD_BITS):
        table[f"v(q{bit})"] = outputs[bit]
        table[f"v(xcore.xcol{bit}.rbl)"] = lines[bit]
        table[f"v(xcore.xcol{bit}.xsa_refl)"] = references[bit]
    return table


def figures(results):
    return dict(core_read.summary(results))


def test_clean_run():
    print("scoring a clean synthetic run")
    plan = core_read.mismatch_plan()
    found = figures(core_read.judge(synthetic(plan), plan, 0.0))
    assert found["bit_errors"] == 0
    assert found["bits_read"] == 8 * stimulus.WORD_BITS
    assert found["t_q_max_ns"] == pytest.approx(6.0, abs=0.06)
    assert found["t_end_max_ns"] == pytest.approx(8.0, abs=0.06)
    assert found["high_sae_ns"] == pytest.approx(4.0, abs=0.06)
    assert found["signal_min_mv"] == pytest.approx(100.0, abs=0.5)
    assert found["late_reads"] == 0


def test_flipped_bit():
    print("scoring a run with one wrong bit")
    plan = core_read.mismatch_plan()
    found = figures(core_read.judge(synthetic(plan, flip=(5, 3)), plan, 0.0))
    assert found["bit_errors"] == 1
    assert found["high_errors"] == 1
    assert found["low_errors"] == 0


def test_late_read():
    print("scoring a run whose Q settles after 15 ns")
    plan = core_read.mismatch_plan()
    found = figures(core_read.judge(synthetic(plan, q_ns=16.0, end_ns=18.0), plan, 0.0))
    assert found["t_q_max_ns"] == pytest.approx(16.0, abs=0.06)
    assert found["late_reads"] == 8


@pytest.mark.parametrize("order", [(30.0, 80.0), (80.0, 30.0)])
def test_weakest_signal_in_both_orders(order):
    print(f"picking the weakest signal from {order}")
    plan = core_read.mismatch_plan()
    signals = [100.0] * 8
    signals[1], signals[6] = order
    found = figures(core_read.judge(synthetic(plan, signals_mv=signals), plan, 0.0))
    assert found["signal_min_mv"] == pytest.approx(30.0, abs=0.5)
    assert found["low_signal_mv"] == pytest.approx(order[0], abs=0.5)
    assert found["high_signal_mv"] == pytest.approx(order[1], abs=0.5)


def test_missing_sense_enable():
    print("scoring a run in which SAE never rises")
    plan = core_read.mismatch_plan()
    table = synthetic(plan)
    table["v(xcore.sae)"] = numpy.zeros_like(table["time"])
    found = figures(core_read.judge(table, plan, 0.0))
    assert math.isinf(found["signal_min_mv"]) and found["signal_min_mv"] < 0


def test_missing_column():
    print("scoring a table without the precharge strobe")
    plan = core_read.mismatch_plan()
    table = synthetic(plan)
    del table["v(xcore.pcb)"]
    with pytest.raises(waves.WaveError):
        core_read.judge(table, plan, 0.0)


def test_garbled_file(tmp_path):
    print("reading a garbled table")
    path = tmp_path / "core_read.dat"
    path.write_text("time v(vint)\n0 1.55\n1e-9 oops\n")
    with pytest.raises(waves.WaveError):
        waves.read_table(path)


def test_stimulus_has_every_pin():
    print("writing the mismatch stimulus")
    text = core_read.stimulus_text("mismatch")
    for pin in ["clk", "we", "a0", "a3", "d0", "d15"]:
        assert f"vsrc_{pin} src_{pin} 0 PWL(" in text
    assert "vvint vint 0 PWL(0n 1.49" in text
    assert "vgrid grid 0 PWL(" in text
