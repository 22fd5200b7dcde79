import glob
import os

import klayout.db as db
import pytest

from manifest import ManifestError, compare

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
CELLS = ["cml_bias", "cml_buf_x1", "cml_clkbuf", "cml_latch", "cml_dff", "cml2cmos"]


@pytest.mark.parametrize("cell", CELLS)
def test_gds_matches_manifest(cell):
    gds = os.path.join(ROOT, "build", "gds", f"{cell}.gds")
    manifest = os.path.join(ROOT, "build", "gds", f"{cell}.manifest.json")
    assert os.path.isfile(gds) and os.path.isfile(manifest), f"{cell} is not built"
    assert compare(gds, manifest) == []


def test_every_built_cell_is_listed():
    built = {os.path.basename(p)[:-4] for p in glob.glob(os.path.join(ROOT, "build", "gds", "*.gds"))}
    assert built <= set(CELLS)


@pytest.fixture
def two_boxes(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("two_boxes")
    metal1 = layout.layer(8, 0)
    top.shapes(metal1).insert(db.Box(0, 0, 160, 450))
    top.shapes(metal1).insert(db.Box(1000, 200, 1300, 700))
    top.shapes(layout.layer(1, 0)).insert(db.Box(-100, -50, 200, 250))
    path = tmp_path / "two_boxes.gds"
    layout.write(str(path))
    return path


def case(name):
    return os.path.join(CASES, name)


def test_matching_case_passes(two_boxes):
    assert compare(two_boxes, case("two_boxes.json")) == []


def test_count_off_by_one_is_found(two_boxes):
    assert compare(two_boxes, case("two_boxes_count.json")) == ["(8, 0): 2 polygons, manifest 3"]


def test_box_off_is_found(two_boxes):
    problems = compare(two_boxes, case("two_boxes_box.json"))
    assert len(problems) == 1 and "box" in problems[0]


def test_layer_missing_from_manifest_is_found(two_boxes):
    assert compare(two_boxes, case("two_boxes_one_layer.json")) == ["(1, 0): in the GDS, not in the manifest"]


@pytest.mark.parametrize("name", ["garbled.json", "no_layers.json", "no_such_file.json"])
def test_bad_manifest_fails(two_boxes, name):
    with pytest.raises(ManifestError):
        compare(two_boxes, case(name))


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(ManifestError):
        compare(garbled, case("two_boxes.json"))
