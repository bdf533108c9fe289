"""Bandgap floorplan and routing"""

import itertools
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from aberset.bandgap import floorplan
from aberset.bandgap.block import Bandgap
from aberset.bandgap.layout import INPUTS, NOISY, PORTS, BandgapLayout, Wire
from aberset.por.floorplan import NAME_PROPERTY, FloorplanError
from aberset.por.layout import GAP
from aberset.primitives.mos_row import RowStack
from aberset.route import PITCH, Grid
from aberset.magic import Rect

AREA_LIMIT = 40000
ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "gds" / "bandgap.gds"

MATCHED = ("xsources", "xpair", "xpnp", "xres")


@pytest.fixture(scope="module")
def layout():
    print("layout: placing and routing the bandgap")
    found = BandgapLayout()
    found.router
    return found


def centre(item) -> float:
    outline = item.outline
    return (outline.x0 + outline.x1) / 2


# Placement

def test_outline_and_area_figure(layout):
    outline = layout.outline
    print(f"layout: {outline.width:.1f} x {outline.height:.1f} um, {layout.area:.0f} um2")
    assert layout.area == pytest.approx(outline.width * outline.height)
    for item in layout.placed:
        assert layout.ring.inner.x0 < item.outline.x0 and item.outline.x1 < layout.ring.inner.x1
        assert layout.ring.inner.y0 < item.outline.y0 and item.outline.y1 < layout.ring.inner.y1


def test_area_under_the_limit(layout):
    print(f"layout: {layout.area:.0f} um2 against {AREA_LIMIT} um2")
    assert layout.area <= AREA_LIMIT


def test_matched_cells_share_one_axis(layout):
    placed = {item.name: item for item in layout.placed}
    for name in MATCHED:
        print(f"layout: {name} centred at {centre(placed[name]):.3f} um")
        assert centre(placed[name]) == pytest.approx(layout.axis, abs=0.006)


def test_side_parts_mirror_each_other(layout):
    placed = {item.name: item for item in layout.placed}
    for left, right in (("xsink_a", "xsink_b"), ("xcascode_a", "xcascode_b")):
        assert centre(placed[left]) + centre(placed[right]) == pytest.approx(2 * layout.axis, abs=0.011)
        assert placed[left].outline.y0 == pytest.approx(placed[right].outline.y0)


def test_pnp_array_sits_between_its_neighbours(layout):
    placed = {item.name: item for item in layout.placed}
    pnp = placed["xpnp"].outline
    assert placed["xamplifier_p"].outline.x1 < pnp.x0 < pnp.x1 < placed["xcomp"].outline.x0
    assert placed["xpair"].outline.y1 < pnp.y0 and pnp.y1 < placed["xres"].outline.y0


def test_nothing_overlaps(layout):
    for first, second in itertools.combinations(layout.placed, 2):
        a, b = first.outline, second.outline
        apart = max(a.x0 - b.x1, b.x0 - a.x1, a.y0 - b.y1, b.y0 - a.y1)
        assert apart >= GAP - 1e-6, f"{first.name} and {second.name} are {apart:.2f} um apart"


def test_rows_sit_on_the_lattice(layout):
    for item in layout.placed:
        row = getattr(item.cell, "row", None)
        if row is None:
            continue
        if isinstance(row, RowStack):
            heights = [height for _, height, _, _ in row.tracks()]
        else:
            heights = [row.bottom_track(net) for net in row.bottom_nets] + [row.top_track(net) for net in row.top_nets]
        for height in heights:
            steps = (item.y + height) / PITCH
            assert abs(steps - round(steps)) < 1e-6, f"{item.name} has a track off the lattice"


# Devices

def drawn_devices(layout) -> Counter:
    found = Counter()
    for item in layout.placed:
        row = getattr(item.cell, "row", None)
        if row is None or not item.cell.name.startswith("bandgap_"):
            continue
        rows = row.rows if isinstance(row, RowStack) else [row]
        for member in rows:
            for index, device in enumerate(member.devices):
                found[(device.name.split("_")[0], member.width(index), member.length(index), member.kind)] += 1
    return found


def test_every_schematic_device_is_drawn(layout):
    wanted = Counter()
    for _, stacks in Bandgap(layout.sizes).groups():
        for stack in stacks:
            kind = "p" if "pfet" in stack.device else "n"
            size = stack.size
            wanted[(stack.name, size.w, size.l, kind)] += size.series * size.fingers
    drawn = drawn_devices(layout)
    print(f"layout: {sum(drawn.values())} single devices drawn, {sum(wanted.values())} in the schematic")
    assert drawn == wanted


def test_every_cell_is_placed_once(layout):
    names = [item.cell.name for item in layout.placed if not item.cell.name.startswith("bandgap_")]
    assert sorted(names) == sorted(cell.name for cell in Bandgap(layout.sizes).cells().values())


# Routing

def test_every_net_is_routed(layout):
    routed = set(layout.router.routes) | set(INPUTS)
    text = layout.spice()
    wanted = set()
    for line in text.splitlines():
        if line.startswith("x"):
            fields = [field for field in line.split() if "=" not in field]
            wanted.update(fields[1:-1])
    # series nodes inside a row or a stack need no route
    inner = {net for net in wanted if any(net.startswith(f"{name}_") for name in
                                          ("bias1", "bias2", "sinkd", "sinka", "sinkb", "cascd", "loada", "loadb",
                                           "sup"))}
    missing = wanted - inner - routed
    print(f"layout: {len(routed)} nets routed")
    assert not missing, f"nets with no route: {sorted(missing)}"


def test_inputs_run_the_same_length(layout):
    wires = layout.input_wires
    lengths = {net: wire.length(layout.grid) for net, wire in wires.items()}
    print(f"layout: input wires {lengths}")
    assert set(lengths) == set(INPUTS)
    assert lengths["a"] == lengths["b"] > 0


def test_inputs_run_side_by_side(layout):
    wires = layout.input_wires
    down = {net: [segment for segment in wire.segments if segment[0] == 1] for net, wire in wires.items()}
    (_, top_a, end_a), = down["a"]
    (_, top_b, end_b), = down["b"]
    assert (top_a[1], end_a[1]) == (top_b[1], end_b[1])
    assert 1 <= top_a[0] - top_b[0] <= 2


def test_pg_and_vdd_keep_off_the_inputs(layout):
    grid = layout.grid
    near = [set(), set()]
    for wire in layout.input_wires.values():
        for layer, rect in layout.wire_rects(wire):
            near[layer].update(grid.nodes_near(rect, PITCH + 0.3))
    for net in NOISY:
        route = layout.router.routes[net]
        taken = {(node[0], node[1:]) for path in route.paths for node in path}
        close = [node for layer, node in taken if node in near[layer]]
        assert not close, f"{net} runs beside an input at {close[:3]}"


def test_wire_length_counts_both_layers():
    grid = Grid(Rect(0, 0, 10, 10))
    wire = Wire("a", [(0, (1, 2), (4, 2)), (1, (4, 2), (4, 0))])
    assert wire.length(grid) == pytest.approx(5 * PITCH)
    other = Wire("b", [(0, (4, 2), (1, 2)), (1, (1, 2), (1, 1))])
    assert other.length(grid) == pytest.approx(4 * PITCH)
    assert other.length(grid) < wire.length(grid)


def test_ports_are_labelled_on_metal(layout):
    shapes = layout.port_shapes()
    assert sorted(net for net, _, _ in shapes) == sorted(PORTS)
    assert all(layer.startswith("metal") for _, layer, _ in shapes)
    text = layout.magic_tcl()
    for net in PORTS:
        assert f"label {net} FreeSans" in text


# Floorplan picture and table

def write_gds(path: Path, cells: list[str], top: str = "bandgap") -> None:
    gds = db.Layout()
    gds.dbu = 0.001
    parent = gds.create_cell(top)
    layer = gds.layer(66, 20)
    for index, name in enumerate(cells):
        child = gds.create_cell(name)
        child.shapes(layer).insert(db.Box(0, 0, 10000, 5000))
        instance = parent.insert(db.CellInstArray(child.cell_index(), db.Trans(index * 20000, 0)))
        instance.set_property(NAME_PROPERTY, f"x{index}")
    gds.write(str(path))


def test_floorplan_table_by_kind(tmp_path):
    path = tmp_path / "bandgap.gds"
    write_gds(path, ["pnp_array_r8", "bandgap_startup_p", "capacitor_array_w1"])
    plan = floorplan.table(*floorplan.read(path, floorplan.TOP), floorplan.KINDS)
    assert plan.by_kind() == {"PNP and resistors": (1, 50.0), "capacitor": (1, 50.0), "start-up rows": (1, 50.0)}
    assert plan.block_area == pytest.approx(50 * 5)


def test_floorplan_refuses_an_unknown_cell(tmp_path):
    path = tmp_path / "bandgap.gds"
    write_gds(path, ["por_logic_n"])
    with pytest.raises(FloorplanError, match="no known kind"):
        floorplan.table(*floorplan.read(path, floorplan.TOP), floorplan.KINDS)


def test_floorplan_fails_without_its_block(tmp_path):
    path = tmp_path / "por.gds"
    write_gds(path, ["pnp_array_r8"], top="por")
    assert floorplan.main(["--gds", str(path), "--png", str(tmp_path / "plan.png")]) == 1
    assert floorplan.main(["--gds", str(tmp_path / "missing.gds"), "--png", str(tmp_path / "plan.png")]) == 1
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a gds")
    assert floorplan.main(["--gds", str(garbled), "--png", str(tmp_path / "plan.png")]) == 1


@pytest.mark.skipif(not BUILT.is_file(), reason="build/gds/bandgap.gds is written by make build")
def test_built_block_matches_the_layout(layout, tmp_path):
    gds, top = floorplan.read(BUILT, floorplan.TOP)
    plan = floorplan.table(gds, top, floorplan.KINDS)
    print("\n".join(plan.lines()))
    assert sorted(part.name for part in plan.parts) == sorted(item.name for item in layout.placed)
    assert floorplan.main(["--gds", str(BUILT), "--png", str(tmp_path / "plan.png")]) == 0
