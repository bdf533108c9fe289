"""POR floorplan and area table"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from aberset.por import floorplan
from aberset.por.floorplan import FloorplanError

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "gds" / "por.gds"

# wells and implants of sky130A: nwell, hvi, nsdm, psdm
MARKERS = {(64, 20), (75, 20), (93, 44), (94, 20)}

# cells of the hand case: name, box (x0, y0, x1, y1) in um, placement (x, y, rotation)
HAND_CELLS = [
    ("matched_pair_a", (0, 0, 10, 4), [("xpair", 2, 2, 0)]),
    ("por_one", (-1, -0.5, 7, 2), [("xone", 20, 2, 0)]),
    ("por_two", (0, 0, 3, 5), [("xtwo", 35, 10, 1)]),
    ("capacitor_array_c", (0, 0, 6, 5), [("xcap", 40, 12, 0)]),
]
HAND_BLOCK = (0, 0, 50, 20)


def write_gds(path, cells, block=HAND_BLOCK, top_name="por", named=True):
    """A top cell with a box of its own and the given children, each with one box on metal1."""
    layout = db.Layout()
    layout.dbu = 0.001
    metal1 = layout.layer(68, 20)
    top = layout.create_cell(top_name)
    if block:
        top.shapes(layout.layer(65, 44)).insert(db.DBox(*block))
        top.shapes(layout.layer(70, 20)).insert(db.DBox(block[0] + 1, block[3] - 2, block[2] - 1, block[3] - 1.6))
    for name, box, placements in cells:
        child = layout.create_cell(name)
        child.shapes(metal1).insert(db.DBox(*box))
        for instance_name, x, y, rotation in placements:
            instance = top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(rotation, False, x, y)))
            if named:
                instance.set_property(floorplan.NAME_PROPERTY, instance_name)
    layout.write(str(path))
    return path


def run(*args):
    result = subprocess.run([sys.executable, "-m", "aberset.por.floorplan", *map(str, args)], cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def read_table(path):
    return floorplan.table(*floorplan.read(path))


# Hand case

def test_hand_areas(tmp_path):
    plan = read_table(write_gds(tmp_path / "hand.gds", HAND_CELLS))
    areas = {part.name: part.area for part in plan.parts}
    print(areas)
    # 10 x 4, 8 x 2.5, 3 x 5 turned upright, 6 x 5
    assert areas == {"xpair": 40.0, "xone": 20.0, "xtwo": 15.0, "xcap": 30.0}
    two = next(part for part in plan.parts if part.name == "xtwo")
    assert (two.box.left, two.box.bottom, two.box.width(), two.box.height()) == (30.0, 10.0, 5.0, 3.0)

    kinds = {kind: area for kind, (_, area) in plan.by_kind().items()}
    print(kinds)
    assert kinds == {"detector matched parts": 40.0, "transistor rows": 35.0, "capacitors": 30.0}
    assert plan.block_area == 1000.0
    assert plan.parts_area == 105.0
    assert plan.spare == pytest.approx(0.895, abs=1e-12)


def test_hand_case_from_the_command_line(tmp_path):
    gds = write_gds(tmp_path / "hand.gds", HAND_CELLS)
    png = tmp_path / "hand.png"
    result = run("--gds", gds, "--png", png)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert lines[-1] == "floorplan: block 50.000 x 20.000 um, 1000.00 um2, parts 105.00 um2"
    assert any(line.split() == ["routing", "and", "spacing", "895.00", "89.5", "%"] for line in lines)
    assert png.is_file()


# Inputs that must fail

def test_missing_gds(tmp_path):
    result = run("--gds", tmp_path / "none.gds", "--png", tmp_path / "none.png")
    assert result.returncode != 0
    assert f"no GDS at {tmp_path / 'none.gds'}" in result.stderr
    assert not (tmp_path / "none.png").exists()


def test_garbled_gds(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    result = run("--gds", garbled, "--png", tmp_path / "garbled.png")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_no_por_cell(tmp_path):
    gds = write_gds(tmp_path / "other.gds", HAND_CELLS, top_name="bandgap")
    result = run("--gds", gds, "--png", tmp_path / "other.png")
    assert result.returncode != 0
    assert "holds no cell por (top cells: bandgap)" in result.stderr


def test_por_without_instances(tmp_path):
    gds = write_gds(tmp_path / "empty.gds", [])
    result = run("--gds", gds, "--png", tmp_path / "empty.png")
    assert result.returncode != 0
    assert "cell por places no instance" in result.stderr
    assert not (tmp_path / "empty.png").exists()


@pytest.mark.parametrize("name", ["inverter_x1", "pnp_array", "xpor_row", "Mirror_n"])
def test_unknown_cell_name(tmp_path, name):
    cells = HAND_CELLS + [(name, (0, 0, 2, 2), [("xodd", 10, 10, 0)])]
    result = run("--gds", write_gds(tmp_path / "odd.gds", cells), "--png", tmp_path / "odd.png")
    assert result.returncode != 0
    assert f"cell {name} is of no known kind" in result.stderr


def test_unnamed_instance(tmp_path):
    gds = write_gds(tmp_path / "unnamed.gds", HAND_CELLS, named=False)
    with pytest.raises(FloorplanError, match="has no name") as error:
        read_table(gds)
    print(error.value)


def test_every_prefix_has_its_kind():
    found = {prefix: floorplan.kind_of(f"{prefix}x") for prefixes in floorplan.KINDS.values() for prefix in prefixes}
    print(found)
    assert found["pnp_array_"] == found["resistor_array_"] == "resistors and PNP"
    assert found["matched_pair_"] == found["mirror_"] == "detector matched parts"
    assert found["capacitor_array_"] == "capacitors"
    assert found["por_"] == "transistor rows"


# Picture

def test_png_under_the_limit(tmp_path):
    gds = write_gds(tmp_path / "hand.gds", HAND_CELLS)
    layout, top = floorplan.read(gds)
    plan = floorplan.table(layout, top)
    metal = floorplan.routing(layout, top)
    assert [len(metal[name]) for name in floorplan.ROUTING] == [1, 0]
    png = tmp_path / "hand.png"
    size = floorplan.draw(plan, metal, png)
    print(png, size, "bytes")
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert size == png.stat().st_size < floorplan.PNG_LIMIT


def test_png_just_over_the_limit(tmp_path, monkeypatch):
    gds = write_gds(tmp_path / "hand.gds", HAND_CELLS)
    layout, top = floorplan.read(gds)
    plan, metal = floorplan.table(layout, top), floorplan.routing(layout, top)
    size = floorplan.draw(plan, metal, tmp_path / "first.png")
    monkeypatch.setattr(floorplan, "PNG_LIMIT", size)
    assert floorplan.draw(plan, metal, tmp_path / "same.png") == size
    monkeypatch.setattr(floorplan, "PNG_LIMIT", size - 1)
    with pytest.raises(FloorplanError, match="over the limit") as error:
        floorplan.draw(plan, metal, tmp_path / "over.png")
    print(error.value)


def test_png_without_matplotlib(tmp_path, monkeypatch):
    gds = write_gds(tmp_path / "hand.gds", HAND_CELLS)
    layout, top = floorplan.read(gds)
    monkeypatch.setitem(sys.modules, "matplotlib", None)
    with pytest.raises(FloorplanError, match="matplotlib is missing") as error:
        floorplan.draw(floorplan.table(layout, top), floorplan.routing(layout, top), tmp_path / "none.png")
    print(error.value)


# Built block

def built():
    if not BUILT.is_file():
        pytest.fail(f"{BUILT} is missing; run make build first")
    return floorplan.read(BUILT)


def drawn_box(layout, cell, trans=None):
    """Bounding box of the cell without its wells and implants, in um."""
    box = db.Box()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in MARKERS:
            box += cell.bbox_per_layer(index)
    if trans is not None:
        box = box.transformed(trans)
    return box.to_dtype(layout.dbu)


def sides(box, outline):
    """How far each side of box lies outside the outline: left, bottom, right, top."""
    return (outline.x0 - box.left, outline.y0 - box.bottom, box.right - outline.x1, box.top - outline.y1)


def test_built_block(tmp_path):
    built()
    result = run("--gds", BUILT, "--png", tmp_path / "por.png")
    assert result.returncode == 0
    layout, top = floorplan.read(BUILT)
    plan = floorplan.table(layout, top)
    print(plan.last())
    assert 0 < plan.parts_area < plan.block_area
    assert result.stdout.splitlines()[-1] == plan.last()


def test_built_instances_match_the_layout():
    from aberset.por.layout import PorLayout

    layout, top = built()
    instances = {instance.property(floorplan.NAME_PROPERTY): instance for instance in top.each_inst()}
    placed = PorLayout().placed
    assert sorted(instances) == sorted(item.name for item in placed)
    for item in placed:
        instance = instances[item.name]
        assert instance.cell.name == item.cell.name
        outline = item.outline
        whole = [round(value, 3) + 0.0 for value in sides(instance.dbbox(), outline)]
        drawn = sides(drawn_box(layout, instance.cell, instance.cplx_trans), outline)
        print(f"{item.name:<14}{item.cell.name:<34} past the outline (left, bottom, right, top): {whole}")
        # the outline holds the wells and implants, which reach at most the p rows' nwell past the rest
        assert all(abs(value) <= 0.01 for value in whole)
        assert all(-0.33 - 0.01 <= value <= 0.01 for value in drawn)


def test_built_block_outline():
    from aberset.por.layout import PorLayout

    layout, top = built()
    outline = PorLayout().outline
    whole = [round(value, 3) + 0.0 for value in sides(top.dbbox(), outline)]
    print("por past its outline (left, bottom, right, top):", whole)
    assert all(-0.01 <= value <= 0.33 + 0.01 for value in whole)
    assert all(abs(value) <= 0.01 for value in sides(drawn_box(layout, top), outline))


def test_built_boxes_equal_the_outlines():
    from aberset.por.layout import PorLayout

    _, top = built()
    instances = {instance.property(floorplan.NAME_PROPERTY): instance for instance in top.each_inst()}
    for item in PorLayout().placed:
        assert all(abs(value) <= 0.01 for value in sides(instances[item.name].dbbox(), item.outline)), item.name
