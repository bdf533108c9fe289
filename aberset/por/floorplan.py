"""POR floorplan and area by part"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

TOP = "por"

# Magic writes each instance's name as this GDS property
NAME_PROPERTY = 61

# kind of part by cell name prefix, in the order of the table and the legend
KINDS = {
    "detector matched parts": ("matched_pair_", "mirror_"),
    "resistors and PNP": ("resistor_array_", "pnp_array_"),
    "capacitors": ("capacitor_array_",),
    "transistor rows": ("por_",),
}
COLOURS = {
    "detector matched parts": "#e39b3b",
    "resistors and PNP": "#5a8fd0",
    "capacitors": "#6db46d",
    "transistor rows": "#b383c9",
}

# routing layers of sky130A (drawing purpose)
ROUTING = {"metal3": ((70, 20), "#c0392b"), "metal4": ((71, 20), "#1f6f8b")}

# figure size in pixels across, and the most it may take on disk
WIDTH = 1000
PNG_LIMIT = 100_000


class FloorplanError(Exception):
    pass


@dataclass(frozen=True)
class Part:
    name: str
    cell: str
    kind: str
    box: db.DBox
    area: float


@dataclass(frozen=True)
class Table:
    parts: tuple[Part, ...]
    block: db.DBox
    block_area: float
    kinds: tuple[str, ...] = tuple(KINDS)

    @property
    def parts_area(self) -> float:
        return sum(part.area for part in self.parts)

    @property
    def spare(self) -> float:
        """Share of the block that the parts leave to routing and spacing."""
        return 1.0 - self.parts_area / self.block_area

    def by_kind(self) -> dict[str, tuple[int, float]]:
        found = {}
        for kind in self.kinds:
            members = [part for part in self.parts if part.kind == kind]
            if members:
                found[kind] = (len(members), sum(part.area for part in members))
        return found

    def lines(self) -> list[str]:
        lines = [f"{'instance':<14}{'cell':<34}{'kind':<24}{'W um':>9}{'H um':>9}{'area um2':>11}"]
        for part in self.parts:
            lines.append(f"{part.name:<14}{part.cell:<34}{part.kind:<24}{part.box.width():>9.3f}"
                         f"{part.box.height():>9.3f}{part.area:>11.2f}")
        lines.append("")
        lines.append(f"{'kind':<26}{'instances':>10}{'area um2':>11}{'of block':>10}")
        for kind, (count, area) in self.by_kind().items():
            lines.append(f"{kind:<26}{count:>10}{area:>11.2f}{share(area, self.block_area):>10}")
        lines.append(f"{'all parts':<26}{len(self.parts):>10}{self.parts_area:>11.2f}"
                     f"{share(self.parts_area, self.block_area):>10}")
        lines.append(f"{'routing and spacing':<26}{'':>10}{self.block_area - self.parts_area:>11.2f}"
                     f"{share(self.block_area - self.parts_area, self.block_area):>10}")
        lines.append(f"{'block':<26}{'':>10}{self.block_area:>11.2f}{share(self.block_area, self.block_area):>10}")
        return lines

    def last(self) -> str:
        return (f"floorplan: block {self.block.width():.3f} x {self.block.height():.3f} um, "
                f"{self.block_area:.2f} um2, parts {self.parts_area:.2f} um2")


def share(area: float, whole: float) -> str:
    return f"{100 * area / whole:.1f} %"


def kind_of(cell: str, kinds: dict[str, tuple[str, ...]] = KINDS) -> str:
    for kind, prefixes in kinds.items():
        if cell.startswith(prefixes):
            return kind
    known = ", ".join(f"{prefix}*" for prefixes in kinds.values() for prefix in prefixes)
    raise FloorplanError(f"cell {cell} is of no known kind (known: {known})")


def read(path: Path, name: str = TOP) -> tuple[db.Layout, db.Cell]:
    if not path.is_file():
        raise FloorplanError(f"no GDS at {path}; run make build first")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise FloorplanError(f"cannot read {path}: {error}") from error
    top = layout.cell(name)
    if top is None:
        names = ", ".join(sorted(cell.name for cell in layout.top_cells())) or "none"
        raise FloorplanError(f"{path} holds no cell {name} (top cells: {names})")
    return layout, top


def table(layout: db.Layout, top: db.Cell, kinds: dict[str, tuple[str, ...]] = KINDS) -> Table:
    # take areas from the integer boxes, so that they are exact to the database unit
    units = round(1 / layout.dbu)
    parts = []
    for instance in top.each_inst():
        cell = instance.cell.name
        name = instance.property(NAME_PROPERTY)
        if name is None:
            raise FloorplanError(f"an instance of {cell} in {top.name} has no name (GDS property {NAME_PROPERTY})")
        box = instance.bbox()
        parts.append(Part(str(name), cell, kind_of(cell, kinds), instance.dbbox(),
                          box.width() * box.height() / units**2))
    if not parts:
        raise FloorplanError(f"cell {top.name} places no instance")

    # sort by kind, then from the bottom left
    order = list(kinds)
    parts.sort(key=lambda part: (order.index(part.kind), part.box.bottom, part.box.left, part.name))
    block = top.bbox()
    return Table(tuple(parts), top.dbbox(), block.width() * block.height() / units**2, tuple(kinds))


def routing(layout: db.Layout, top: db.Cell) -> dict[str, list[db.DPolygon]]:
    """Metal3 and metal4 drawn in the top cell itself, merged."""
    found = {}
    for name, (layer, _) in ROUTING.items():
        index = layout.find_layer(*layer)
        region = db.Region() if index is None else db.Region(top.shapes(index))
        found[name] = [polygon.to_dtype(layout.dbu) for polygon in region.merged().each()]
    return found


def draw(plan: Table, metal: dict[str, list[db.DPolygon]], path: Path, colours: dict[str, str] = COLOURS) -> int:
    try:
        import matplotlib
    except ImportError as error:
        raise FloorplanError("matplotlib is missing; install the plot extra (.venv/bin/pip install -e '.[plot]')") \
            from error
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PatchCollection
    from matplotlib.patches import Patch, Polygon, Rectangle

    block = plan.block
    inches = WIDTH / 100
    figure, axes = plt.subplots(figsize=(inches, inches * block.height() / block.width() + 0.9), dpi=100)

    # draw parts, then routing over them
    for part in plan.parts:
        box = part.box
        axes.add_patch(Rectangle((box.left, box.bottom), box.width(), box.height(), facecolor=colours[part.kind],
                                 edgecolor="0.25", linewidth=0.5, alpha=0.75))
        upright = box.height() > box.width()
        axes.text(box.center().x, box.center().y, part.name, ha="center", va="center", fontsize=7,
                  rotation=90 if upright else 0)
    for name, (_, colour) in ROUTING.items():
        patches = [Polygon([(point.x, point.y) for point in polygon.each_point_hull()]) for polygon in metal[name]]
        axes.add_collection(PatchCollection(patches, facecolor=colour, edgecolor="none", alpha=0.45))

    # draw block outline
    axes.add_patch(Rectangle((block.left, block.bottom), block.width(), block.height(), fill=False,
                             edgecolor="black", linewidth=1.0))

    margin = 0.02 * block.width()
    axes.set_xlim(block.left - margin, block.right + margin)
    axes.set_ylim(block.bottom - margin, block.top + margin)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)", fontsize=8)
    axes.set_ylabel("y (um)", fontsize=8)
    axes.tick_params(labelsize=7)
    handles = [Patch(facecolor=colours[kind], edgecolor="0.25", alpha=0.75, label=kind) for kind in plan.by_kind()]
    handles += [Patch(facecolor=colour, alpha=0.45, label=name) for name, (_, colour) in ROUTING.items()]
    axes.legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, -0.12), ncol=len(handles), fontsize=8,
                frameon=False)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)

    size = path.stat().st_size
    if size > PNG_LIMIT:
        raise FloorplanError(f"{path} takes {size} bytes, over the limit of {PNG_LIMIT}")
    return size


def report(gds: Path, png: Path, top_name: str = TOP, kinds: dict[str, tuple[str, ...]] = KINDS,
           colours: dict[str, str] = COLOURS) -> int:
    """Print the area table of a block's layout and draw its picture, and return the exit status."""
    try:
        print(f"floorplan: reading {gds}", flush=True)
        layout, top = read(gds, top_name)
        plan = table(layout, top, kinds)
        print(f"floorplan: {len(plan.parts)} instances in {top_name}", flush=True)
        print()
        print("\n".join(plan.lines()))
        print(flush=True)

        metal = routing(layout, top)
        counts = ", ".join(f"{len(shapes)} {name}" for name, shapes in metal.items())
        print(f"floorplan: drawing {png} with {counts} shapes", flush=True)
        size = draw(plan, metal, png, colours)
        print(f"floorplan: wrote {png}, {size / 1000:.0f} kB", flush=True)
    except FloorplanError as error:
        print(f"floorplan: error: {error}", file=sys.stderr)
        return 1
    print(plan.last())
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Floorplan picture and area table of the POR layout")
    parser.add_argument("--gds", type=Path, default=Path("build/gds/por.gds"), help="GDS with the top cell por")
    parser.add_argument("--png", type=Path, default=Path("doc/figures/por_floorplan.png"), help="picture to write")
    args = parser.parse_args(argv)
    return report(args.gds, args.png)


if __name__ == "__main__":
    sys.exit(main())
