import klayout.db as db
import pytest

from edram import floorplan


def write_cell(path, name, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    layer = layout.layer(68, 20)
    for x1, y1, x2, y2 in boxes:
        cell.shapes(layer).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))


def test_width_and_height_of_known_boxes(tmp_path):
    print("checking a 6.6 x 20 um cell built from two boxes")
    path = tmp_path / "cell.gds"
    write_cell(path, "gc_column", [(0, 0, 6.6, 1), (1, 5, 2, 20)])
    width, height = floorplan.cell_size_um(path, "gc_column")
    assert width == pytest.approx(6.6, abs=1e-3)
    assert height == pytest.approx(20.0, abs=1e-3)


def test_wide_and_tall_are_not_swapped(tmp_path):
    print("checking that width and height keep their axes both ways round")
    for (x2, y2) in ((13.2, 3.0), (3.0, 13.2)):
        path = tmp_path / f"cell_{x2}.gds"
        write_cell(path, "gc_column", [(0, 0, x2, y2)])
        assert floorplan.cell_size_um(path, "gc_column") == pytest.approx((x2, y2), abs=1e-3)


def test_printed_figures(tmp_path, capsys):
    print("checking the printed figures")
    path = tmp_path / "cell.gds"
    write_cell(path, "gc_column", [(-1, 0, 5.6, 2)])
    assert floorplan.main(["--gds", str(path)]) == 0
    out = capsys.readouterr().out
    assert "width_um = 6.600" in out
    assert "height_um = 2.000" in out


def test_missing_file_fails(tmp_path):
    print("checking that a missing layout fails")
    assert floorplan.main(["--gds", str(tmp_path / "none.gds")]) == 1


def test_missing_cell_fails(tmp_path):
    print("checking that a layout without the cell fails")
    path = tmp_path / "cell.gds"
    write_cell(path, "other", [(0, 0, 1, 1)])
    with pytest.raises(floorplan.FloorplanError):
        floorplan.cell_size_um(path, "gc_column")


def test_garbled_file_fails(tmp_path):
    print("checking that a garbled layout fails")
    path = tmp_path / "cell.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(floorplan.FloorplanError):
        floorplan.cell_size_um(path, "gc_column")


def test_empty_cell_fails(tmp_path):
    print("checking that an empty cell fails")
    path = tmp_path / "cell.gds"
    write_cell(path, "gc_column", [])
    with pytest.raises(floorplan.FloorplanError):
        floorplan.cell_size_um(path, "gc_column")


def test_netlist_must_define_the_cell(tmp_path):
    print("checking the netlist check with and without the cell")
    good = tmp_path / "good.spice"
    good.write_text("* extracted\n.subckt gc_column VINT VSS\n.ends\n")
    floorplan.check_netlist(good, "gc_column")
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt sense_amp VINT VSS\n.ends\n")
    with pytest.raises(floorplan.FloorplanError):
        floorplan.check_netlist(bad, "gc_column")
    with pytest.raises(floorplan.FloorplanError):
        floorplan.check_netlist(tmp_path / "none.spice", "gc_column")
