"""PNP guard ring rule"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as db

PREFIX = "guard ring rule:"

# least spacing from a guard ring to a PNP base
MIN_DISTANCE = 1.0

# unguarded bases listed per cell before the rest are counted
MAX_LISTED = 10


@dataclass(frozen=True)
class KitLayers:
    pnp: tuple[int, int]
    nwell: tuple[int, int]
    tap: tuple[int, int]
    psdm: tuple[int, int]


KITS = {
    "sky130A": KitLayers(pnp=(82, 44), nwell=(64, 20), tap=(65, 44), psdm=(94, 20)),
}


def layer_region(layout: db.Layout, cell: db.Cell, layer: tuple[int, int]) -> db.Region:
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def point_segment_squared(px: int, py: int, ax: int, ay: int, bx: int, by: int) -> Fraction | int:
    dx, dy = bx - ax, by - ay
    along = (px - ax) * dx + (py - ay) * dy
    length = dx * dx + dy * dy
    if along <= 0 or length == 0:
        return (px - ax) ** 2 + (py - ay) ** 2
    if along >= length:
        return (px - bx) ** 2 + (py - by) ** 2
    cross = (px - ax) * dy - (py - ay) * dx
    return Fraction(cross * cross, length)


def polygon_segments(polygon: db.Polygon) -> list[tuple[int, int, int, int]]:
    return [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in polygon.each_edge()]


def box_squared(first: db.Box, second: db.Box) -> int:
    dx = max(0, second.left - first.right, first.left - second.right)
    dy = max(0, second.bottom - first.top, first.bottom - second.top)
    return dx * dx + dy * dy


def squared_distance(ring: list, base: list, stop: Fraction | int | None = None) -> Fraction | int:
    # The p-tap excludes nwell, so a ring never overlaps a base and the
    # endpoint-to-segment distances give the polygon distance exactly.
    best = None
    for ax, ay, bx, by in ring:
        for cx, cy, ex, ey in base:
            for value in (point_segment_squared(ax, ay, cx, cy, ex, ey),
                          point_segment_squared(bx, by, cx, cy, ex, ey),
                          point_segment_squared(cx, cy, ax, ay, bx, by),
                          point_segment_squared(ex, ey, ax, ay, bx, by)):
                if best is None or value < best:
                    best = value
                    if stop is not None and best < stop:
                        return best
    return best


@dataclass
class Ring:
    polygon: db.Polygon
    segments: list
    nearest: Fraction | int | None = None


def nearest_base(ring: Ring, bases: list[db.Polygon], base_segments: list, limit: int) -> Fraction | int:
    # Stop at the first base under the limit, since such a ring never counts
    best = None
    box = ring.polygon.bbox()
    for base, segments in zip(bases, base_segments):
        if best is not None and box_squared(box, base.bbox()) >= best:
            continue
        value = squared_distance(ring.segments, segments, stop=limit)
        if best is None or value < best:
            best = value
        if best < limit:
            break
    return best


def holes(polygon: db.Polygon) -> list[db.Polygon]:
    return [db.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())]


def count(number: int, noun: str) -> str:
    return f"{number} {noun}" + ("" if number == 1 else "s")


def check_cell(layout: db.Layout, cell: db.Cell, layers: KitLayers) -> tuple[bool, list[str]]:
    name = cell.name
    dbu = layout.dbu

    # Find bases and p-tap
    nwell = layer_region(layout, cell, layers.nwell)
    marker = layer_region(layout, cell, layers.pnp)
    bases = list(nwell.merged().interacting(marker).each())
    if not bases:
        return False, [f"{PREFIX} {name}: no PNP base found, nothing to check"]
    bases.sort(key=lambda base: (base.bbox().center().y, base.bbox().center().x))
    tap = layer_region(layout, cell, layers.tap)
    psdm = layer_region(layout, cell, layers.psdm)
    ptap = ((tap & psdm) - nwell).merged()

    # Keep rings clear of every base
    limit = round(MIN_DISTANCE / dbu) ** 2
    base_segments = [polygon_segments(base) for base in bases]
    rings = []
    for polygon in ptap.each():
        if polygon.holes() == 0:
            continue
        ring = Ring(polygon, polygon_segments(polygon))
        ring.nearest = nearest_base(ring, bases, base_segments, limit)
        if ring.nearest >= limit:
            rings.append(ring)

    # Match bases to ring holes
    unguarded = []
    nearest = None
    for base in bases:
        box = base.bbox()
        guarded = False
        for ring in rings:
            for hole in holes(ring.polygon):
                if not hole.bbox().contains(box.p1) or not hole.bbox().contains(box.p2):
                    continue
                if (db.Region(base) - db.Region(hole)).is_empty():
                    guarded = True
                    if nearest is None or ring.nearest < nearest:
                        nearest = ring.nearest
                    break
        if not guarded:
            unguarded.append(base)

    # Report
    if unguarded:
        lines = []
        for base in unguarded[:MAX_LISTED]:
            centre = base.bbox().center()
            lines.append(f"{PREFIX} {name}: PNP base at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um "
                         f"has no closed p-tap guard ring at least {MIN_DISTANCE:g} um away")
        if len(unguarded) > MAX_LISTED:
            lines.append(f"{PREFIX} {name}: {count(len(unguarded) - MAX_LISTED, 'more unguarded PNP base')} not listed")
        lines.append(f"{PREFIX} {name}: fail, {len(unguarded)} of {count(len(bases), 'PNP base')} unguarded")
        return False, lines
    distance = float(nearest) ** 0.5 * dbu
    return True, [f"{PREFIX} {name}: pass, {count(len(bases), 'PNP base')}, nearest ring {distance:.3f} um from a base"]


def check(path, kit: str = "sky130A") -> tuple[bool, list[str]]:
    if kit not in KITS:
        return False, [f"{PREFIX} unknown kit {kit!r}, known kits: {', '.join(sorted(KITS))}"]
    path = Path(path)
    if not path.is_file():
        return False, [f"{PREFIX} {path}: no such file"]

    # Read layout
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return False, [f"{PREFIX} {path}: cannot read layout ({error})"]
    tops = list(layout.top_cells())
    if not tops:
        return False, [f"{PREFIX} {path}: no cell found, nothing to check"]

    # Check each top cell
    passed, lines = True, []
    for cell in tops:
        try:
            cell_passed, cell_lines = check_cell(layout, cell, KITS[kit])
        except Exception as error:
            cell_passed, cell_lines = False, [f"{PREFIX} {path}: {cell.name}: rule crashed ({type(error).__name__}: {error})"]
        passed = passed and cell_passed
        lines.extend(cell_lines)
    return passed, lines


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"{PREFIX} {message}", file=sys.stderr)
        sys.exit(1)


def main(argv: list[str] | None = None) -> int:
    parser = Parser(prog="python -m aberset.rules.guard_ring",
                    description="Check that a closed p-tap guard ring surrounds every PNP base")
    parser.add_argument("--kit", default="sky130A", help="process kit (default: sky130A)")
    parser.add_argument("gds", nargs="*", help="GDS files to check")
    args = parser.parse_args(argv)

    if args.kit not in KITS:
        print(f"{PREFIX} unknown kit {args.kit!r}, known kits: {', '.join(sorted(KITS))}")
        return 1
    if not args.gds:
        print(f"{PREFIX} no GDS file given")
        return 1

    failed = 0
    for path in args.gds:
        passed, lines = check(path, args.kit)
        for line in lines:
            print(line, flush=True)
        if not passed:
            failed += 1
    if failed:
        print(f"{PREFIX} {failed} of {len(args.gds)} files failed")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
