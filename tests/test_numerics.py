"""Numerical settings check"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sweeps"))
import numerics  # noqa: E402


def project_copy(tmp_path):
    (tmp_path / "signoff").mkdir(parents=True)
    (tmp_path / "signoff" / "edram.toml").write_text('include = "signoff/edram.limits.toml"\n')
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "pacer.inc").write_text("* Time-step pacer\n.param pace_ghz=1.6\nbpace pace 0 V=0\n")
    (tmp_path / "bench" / "pattern.sp").write_text("* Pattern\n.include pacer.inc\n.end\n")
    return tmp_path


def test_half_step_doubles_the_pacer(tmp_path):
    copy = project_copy(tmp_path)
    numerics.apply_setting(copy, "bench/pattern.sp", numerics.SETTINGS["half_step"])
    assert ".param pace_ghz=3.2\n" in (copy / "bench" / "pacer.inc").read_text()


def test_option_goes_under_the_title(tmp_path):
    copy = project_copy(tmp_path)
    numerics.apply_setting(copy, "bench/pattern.sp", numerics.SETTINGS["trtol"])
    lines = (copy / "bench" / "pattern.sp").read_text().splitlines()
    assert lines[:2] == ["* Pattern", ".option trtol=1"]


def test_tighter_tolerance_gets_more_time_and_the_step_does_not(tmp_path):
    copy = project_copy(tmp_path)
    numerics.apply_setting(copy, "bench/pattern.sp", numerics.SETTINGS["reltol"])
    lines = (copy / "signoff" / "edram.toml").read_text().splitlines()
    assert lines[:2] == ["patience = 3", 'include = "signoff/edram.limits.toml"']
    other = project_copy(tmp_path / "half")
    numerics.apply_setting(other, "bench/pattern.sp", numerics.SETTINGS["half_step"])
    assert "patience" not in (other / "signoff" / "edram.toml").read_text()


def test_pacer_without_its_parameter_fails(tmp_path):
    copy = project_copy(tmp_path)
    (copy / "bench" / "pacer.inc").write_text("* Time-step pacer\n")
    with pytest.raises(RuntimeError, match="pace_ghz"):
        numerics.apply_setting(copy, "bench/pattern.sp", numerics.SETTINGS["half_step"])


def test_figures_line_is_found_and_a_missing_one_fails():
    output = "running\npattern fs_cold vdd=3.6: bit_errors=0, bits_read=512\nrow pattern, met\n"
    assert numerics.figures_line(output, "pattern") == "bit_errors=0, bits_read=512"
    with pytest.raises(RuntimeError, match="no figures"):
        numerics.figures_line("row pattern, met\n", "pattern")
