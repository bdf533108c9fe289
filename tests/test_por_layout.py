"""POR floorplan and routing"""

import itertools
import re

import pytest

from aberset.por.layout import DETECTOR_NETS, GAP, PorLayout
from aberset.route import PITCH

AREA_LIMIT = 40000


@pytest.fixture(scope="module")
def layout():
    print("layout: placing and routing the POR")
    found = PorLayout()
    found.router
    return found


def schematic_nets(layout) -> set[str]:
    """Nets of the por schematic that join two or more terminals, with the detector's flattened in."""
    text = layout.spice()
    nets = set()
    for line in text.splitlines():
        if line.startswith("x") and not line.startswith("xdet "):
            fields = [field for field in line.split() if "=" not in field]
            nets.update(DETECTOR_NETS.get(net, net) for net in fields[1:-1])
    return nets


def test_area_under_the_limit(layout):
    print(f"layout: {layout.outline.width:.1f} x {layout.outline.height:.1f} um, {layout.area:.0f} um2")
    assert layout.area <= AREA_LIMIT


def test_cells_keep_apart_and_inside_the_ring(layout):
    inner = layout.ring.inner
    for item in layout.placed:
        outline = item.outline
        assert outline.x0 >= inner.x0 + GAP - 1e-6 and outline.y0 >= inner.y0 + GAP - 1e-6
        assert outline.x1 <= inner.x1 - GAP + 1e-6 and outline.y1 <= inner.y1 - GAP + 1e-6
    for first, second in itertools.combinations(layout.placed, 2):
        a, b = first.outline, second.outline
        apart = max(a.x0 - b.x1, b.x0 - a.x1, a.y0 - b.y1, b.y0 - a.y1)
        assert apart >= GAP - 1e-6, f"{first.name} and {second.name} are {apart:.2f} um apart"


def test_rows_sit_on_the_lattice(layout):
    for item in layout.placed:
        if hasattr(item.cell, "row"):
            row = item.cell.row
            for net in row.bottom_nets:
                steps = (item.y + row.bottom_track(net)) / PITCH
                assert abs(steps - round(steps)) < 1e-6, f"{item.name} track {net} is off the lattice"


def test_every_net_is_routed(layout):
    routed = set(layout.router.routes)
    # ve, vdd and vss carry the detector's nets in the flat layout under their own names
    wanted = {net for net in schematic_nets(layout) if not re.fullmatch(r"(pu|mt|m10|mpd)_\d+", net)}
    wanted |= {"a", "b", "q1", "s", "det", "y", "nb", "t", "hold", "cinv"}
    # the reset pull-down's chain is split between two rows, which this node joins
    wanted |= {"mpd_2"}
    # series joins inside a row, with no track
    wanted -= {"n1a", "n2a", "nor"}
    missing = wanted - routed
    print(f"layout: {len(routed)} nets routed")
    assert not missing, f"nets with no route: {sorted(missing)}"
