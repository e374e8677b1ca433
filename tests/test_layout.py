from pathlib import Path

import klayout.db as db
import pytest

from layout import merge_parallel, resistor_markers

PSD, SALICIDE_BLOCK, NSD, EXTBLOCK, METAL1 = (14, 0), (28, 0), (7, 0), (111, 0), (8, 0)


def write(path, cells):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, shapes in cells.items():
        cell = layout.create_cell(name)
        for pair, box in shapes:
            cell.shapes(layout.layer(*pair)).insert(db.Box(*box))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    layout.write(str(path))


def region(path, name, pair):
    layout = db.Layout()
    layout.read(str(path))
    return db.Region(layout.cell(name).shapes(layout.layer(*pair)))


def test_rppd_gets_extblock_over_implant_and_salicide_block(tmp_path):
    source, result = tmp_path / "in.gds", tmp_path / "out.gds"
    write(source, {"rppd_A": [(PSD, (-180, -610, 680, 1110)), (SALICIDE_BLOCK, (-200, 0, 700, 500))]})
    resistor_markers.main([str(source), str(result)])
    expected = db.Region(db.Box(-180, -610, 680, 1110)) + db.Region(db.Box(-200, 0, 700, 500))
    assert (region(result, "rppd_A", EXTBLOCK) ^ expected).is_empty()
    assert region(result, "rppd_A", NSD).is_empty()


def test_rhigh_gets_nsd_as_well(tmp_path):
    source, result = tmp_path / "in.gds", tmp_path / "out.gds"
    write(source, {"rhigh_B": [(PSD, (0, 0, 500, 2000))], "rppd_A": [(PSD, (0, 0, 500, 900))]})
    resistor_markers.main([str(source), str(result)])
    assert region(result, "rhigh_B", NSD).area() == 500 * 2000
    assert region(result, "rhigh_B", EXTBLOCK).area() == 500 * 2000
    assert region(result, "rppd_A", NSD).is_empty()


def test_other_cells_are_left_alone(tmp_path):
    source, result = tmp_path / "in.gds", tmp_path / "out.gds"
    write(source, {"rppd_A": [(PSD, (0, 0, 500, 900))], "npn13G2": [(PSD, (0, 0, 700, 700))]})
    resistor_markers.main([str(source), str(result)])
    assert region(result, "npn13G2", EXTBLOCK).is_empty()


def test_resistor_without_implant_fails(tmp_path):
    source = tmp_path / "in.gds"
    write(source, {"rppd_A": [(METAL1, (0, 0, 500, 900))]})
    with pytest.raises(SystemExit) as failure:
        resistor_markers.main([str(source), str(tmp_path / "out.gds")])
    assert "no pSD" in str(failure.value)


def test_layout_without_resistors_fails(tmp_path):
    source = tmp_path / "in.gds"
    write(source, {"npn13G2": [(PSD, (0, 0, 700, 700))]})
    with pytest.raises(SystemExit):
        resistor_markers.main([str(source), str(tmp_path / "out.gds")])


def test_garbled_stream_fails(tmp_path):
    source = tmp_path / "in.gds"
    source.write_bytes(b"not a stream file")
    with pytest.raises(SystemExit):
        resistor_markers.main([str(source), str(tmp_path / "out.gds")])


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        resistor_markers.main([str(tmp_path / "none.gds"), str(tmp_path / "out.gds")])


# EXTRACTION

def test_parallel_fingers_merge_with_their_mean_junctions():
    source = Path(__file__).parent / "cases" / "extraction" / "fingers.spice"
    lines = merge_parallel.merge(source.read_text().splitlines())
    merged = [line for line in lines if line.startswith("XM")]
    assert len(merged) == 3
    tail = next(line for line in merged if line.split()[1:5] == ["TAIL", "IN", "VSS", "VSS"])
    assert tail.endswith("m=3") and "w=3.35u" in tail and "pre_layout=0" in tail
    assert "as=7e-13" in tail and "ad=6e-13" in tail
    assert sum(line.startswith("X5") or line.startswith("X6") for line in lines) == 2
    assert lines.index(merged[-1]) < lines.index(".ends pair")


def test_grouped_finger_is_refused():
    with pytest.raises(ValueError):
        merge_parallel.merge([".subckt a D G S B",
                              "X0 D G S B sg13_lv_nmos w=1u l=0.13u m=2", ".ends a"])
