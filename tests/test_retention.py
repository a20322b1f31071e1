"""Retention bench"""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from edram import retention

ROOT = Path(__file__).resolve().parent.parent


def environment_files(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return {
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_VDD": "3.6",
        "SIGNOFF_CORNER": "fast",
        "SIGNOFF_SEED": "",
        "SIGNOFF_VIO": "1.98",
    }


def test_vint_follows_vext():
    assert retention.vint_for(1.6) == pytest.approx(1.6)
    assert retention.vint_for(3.6) == pytest.approx(1.55)
    with pytest.raises(retention.RetentionError):
        retention.vint_for(0.0)


def test_environment_reads_every_name(tmp_path):
    env = retention.environment(environment_files(tmp_path))
    assert env["vdd"] == pytest.approx(3.6)
    assert env["dir"] == tmp_path


def test_missing_environment_fails(tmp_path):
    env = environment_files(tmp_path)
    del env["SIGNOFF_NETLIST"]
    with pytest.raises(retention.RetentionError, match="SIGNOFF_NETLIST"):
        retention.environment(env)


def test_absent_header_file_fails(tmp_path):
    env = environment_files(tmp_path)
    env["SIGNOFF_HEADER"] = str(tmp_path / "absent.spice")
    with pytest.raises(retention.RetentionError, match="names no file"):
        retention.environment(env)


def test_missing_vio_fails(tmp_path):
    env = environment_files(tmp_path)
    del env["SIGNOFF_VIO"]
    with pytest.raises(retention.RetentionError, match="SIGNOFF_VIO"):
        retention.environment(env)


def test_garbled_supply_fails(tmp_path):
    env = environment_files(tmp_path)
    env["SIGNOFF_VDD"] = "3.6V"
    with pytest.raises(retention.RetentionError, match="not a number"):
        retention.environment(env)


def test_parse_figures_reads_values():
    text = "Circuit\nsn1_0               =  8.607412e-01\ntrip3 = 1.35\nother = 2\n"
    values = retention.parse_figures(text, ["sn1_0", "trip3"])
    assert values == {"sn1_0": pytest.approx(0.8607412), "trip3": pytest.approx(1.35)}


def test_parse_figures_missing_value_fails():
    with pytest.raises(retention.RetentionError, match="trip4"):
        retention.parse_figures("trip3 = 1.35\n", ["trip3", "trip4"])


def test_parse_figures_garbled_value_fails():
    with pytest.raises(retention.RetentionError, match="garbled"):
        retention.parse_figures("trip3 = 1.3.5\n", ["trip3"])


def test_parse_figures_not_finite_fails():
    with pytest.raises(retention.RetentionError, match="not finite"):
        retention.parse_figures("trip3 = nan\n", ["trip3"])


def test_offset_sigma_known_answer():
    # offsets of 0, +2, -2, +4 and -4 mV have a sample sigma of sqrt(10) mV
    trips = [1.000, 1.002, 0.998, 1.004, 0.996]
    assert retention.offset_sigma_mv(trips, 1.0) == pytest.approx(math.sqrt(10), rel=1e-6)
    assert retention.offset_sigma_mv(list(reversed(trips)), 1.0) == pytest.approx(math.sqrt(10), rel=1e-6)


def test_offset_sigma_needs_two_amplifiers():
    with pytest.raises(retention.RetentionError):
        retention.offset_sigma_mv([1.0], 1.0)


def test_decay_rate_sign_and_scale():
    # 0.1 mV lost in 8 us is 12.5 mV/ms
    falling = retention.decay_rate_mv_per_ms((8.0, 16.0, 24.0), (0.8608, 0.8607, 0.8606))
    assert falling == pytest.approx(12.5, rel=1e-6)
    rising = retention.decay_rate_mv_per_ms((8.0, 16.0, 24.0), (0.8606, 0.8607, 0.8608))
    assert rising == pytest.approx(-12.5, rel=1e-6)


def test_decay_rate_out_of_order_fails():
    with pytest.raises(retention.RetentionError, match="time order"):
        retention.decay_rate_mv_per_ms((8.0, 24.0, 16.0), (0.86, 0.85, 0.84))


def test_rate_from_current():
    assert retention.rate_from_current_mv_per_ms(1e-12, 1e-15) == pytest.approx(1000.0)
    assert retention.rate_from_current_mv_per_ms(200e-15, 20e-15) == pytest.approx(10.0)
    with pytest.raises(retention.RetentionError):
        retention.rate_from_current_mv_per_ms(1e-12, 0.0)


def test_crossing_interpolates_in_either_order():
    levels = [0.5, 0.6, 0.7, 0.8]
    signals = [0.0, 0.1, 0.2, 0.3]
    assert retention.crossing(levels, signals, 0.05) == pytest.approx(0.55)
    assert retention.crossing(levels[::-1], signals[::-1], 0.05) == pytest.approx(0.55)


def test_crossing_falling_signal():
    levels = [0.0, 0.1, 0.2, 0.3]
    signals = [0.2, 0.2, 0.1, 0.0]
    assert retention.crossing(levels, signals, 0.05) == pytest.approx(0.25)


def test_crossing_outside_table_is_none():
    assert retention.crossing([0.5, 0.6], [0.1, 0.2], 0.5) is None


def test_crossing_mismatched_table_fails():
    with pytest.raises(retention.RetentionError):
        retention.crossing([0.5, 0.6, 0.7], [0.1, 0.2], 0.15)


def test_retention_takes_the_shorter_level():
    assert retention.retention_us(100.0, 50.0) == 50.0
    assert retention.retention_us(50.0, 100.0) == 50.0
    assert retention.retention_us(None, 70.0) == 70.0
    assert retention.retention_us(None, None) is None


def test_crossing_time_of_a_falling_one():
    # stopped at 1.2 ms with the 1 at its limit
    assert retention.crossing_time_us(1200.0, 0.549, 0.55, falls=True) == 1200.0
    # stopped by the other level: the 1 is still above its limit
    assert retention.crossing_time_us(1200.0, 0.60, 0.55, falls=True) is None


def test_crossing_time_of_a_rising_zero():
    assert retention.crossing_time_us(300.0, 0.451, 0.45, falls=False) == 300.0
    assert retention.crossing_time_us(300.0, 0.30, 0.45, falls=False) is None


def test_crossing_time_at_the_cap_without_crossing_is_none():
    cap = retention.HOLD_CAP_US
    assert retention.crossing_time_us(cap, 0.70, 0.55, falls=True) is None
    assert retention.crossing_time_us(cap, 0.50, None, falls=True) is None


def test_sense_timing_known_answer():
    rwl, sense = retention.sense_timing(60.1, 61.3, 64.8)
    assert rwl == pytest.approx(1.2)
    assert sense == pytest.approx(3.5)


def test_sense_timing_out_of_order_fails():
    with pytest.raises(retention.RetentionError, match="out of order"):
        retention.sense_timing(60.1, 64.8, 61.3)
    with pytest.raises(retention.RetentionError, match="out of order"):
        retention.sense_timing(62.0, 61.3, 64.8)


def test_core_ports_read_the_continued_subckt_line(tmp_path):
    path = tmp_path / "core.sp"
    path.write_text("* core\n.subckt edram_core VINT VSS CLK\n+ WE A0 Q0\nx1 a b c\n.ends\n")
    assert retention.core_ports(path) == ["VINT", "VSS", "CLK", "WE", "A0", "Q0"]


def test_core_ports_of_a_file_without_the_core_fails(tmp_path):
    path = tmp_path / "other.sp"
    path.write_text("* other\n.subckt other a b\n.ends\n")
    with pytest.raises(retention.RetentionError, match="no edram_core"):
        retention.core_ports(path)


def test_core_deck_drives_every_pin_and_refuses_unknown_ports(tmp_path):
    env = retention.environment(environment_files(tmp_path))
    ports = retention.core_ports(ROOT / "cir" / "edram_core.sp")
    deck = retention.core_deck(env, 1.55, 1.8, ports)
    assert "rsrc_clk src_clk clk 1k" in deck
    assert "edram_core.sp" in deck
    with pytest.raises(retention.RetentionError, match="PORB"):
        retention.core_deck(env, 1.55, 1.8, ports + ["PORB"])


def test_offset_deck_has_separate_instances(tmp_path):
    env = retention.environment(environment_files(tmp_path))
    deck = retention.offset_deck(env, 1.55, 30)
    instances = [line.split()[0] for line in deck.splitlines() if line.startswith("xsa")]
    assert len(set(instances)) == 30
    assert ".param MC_MM_SWITCH=1" in deck
    assert " m=" not in deck


def test_hold_deck_lowers_gmin(tmp_path):
    env = retention.environment(environment_files(tmp_path))
    deck = retention.hold_deck(env, 1.55, 0.86, -0.1, 0.55, 0.45)
    assert f".include {env['header']}" in deck
    assert f".include {env['netlist']}" in deck
    assert "gmin=1e-15" in deck
    assert "wbl_park" in deck
    assert "pwl" not in deck
    assert "stop when v(xcol.xcell0_sn) < 0.55" in deck
    assert "stop when v(xcol.xcell1_sn) > 0.45" in deck


def test_ngspice_ignored_line_fails(tmp_path):
    with pytest.raises(retention.RetentionError, match="ignored"):
        retention.run_ngspice("Broken deck\nr1 a 0\n.control\nop\n.endc\n.end\n", "broken", tmp_path)


def test_ngspice_failed_measure_fails(tmp_path):
    deck = ("Short run\nv1 a 0 1\nr1 a 0 1k\n.control\ntran 1n 2n\n"
            "meas tran late find v(a) at=5n\n.endc\n.end\n")
    with pytest.raises(retention.RetentionError, match="errors"):
        retention.run_ngspice(deck, "short", tmp_path)


def test_ngspice_result_is_read(tmp_path):
    deck = "Divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 1k\n.control\nop\necho \"vb = $&v(b)\"\n.endc\n.end\n"
    log = retention.run_ngspice(deck, "divider", tmp_path)
    assert retention.parse_figures(log, ["vb"])["vb"] == pytest.approx(1.0)


def test_command_without_environment_fails():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "edram.retention"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing environment" in result.stderr
    assert "retention_us" not in result.stdout
