"""Magic Tcl writer"""

from __future__ import annotations

from dataclasses import dataclass

# Magic's internal grid for sky130A
GRID = 0.005


def number(value: float) -> str:
    """Value in a cell name: 4 for 4.0, 0p42 for 0.42."""
    return f"{value:g}".replace(".", "p")


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 3)


@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle {self}")

    def moved(self, dx: float, dy: float) -> "Rect":
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, margin: float) -> "Rect":
        return Rect(self.x0 - margin, self.y0 - margin, self.x1 + margin, self.y1 + margin)

    @property
    def width(self) -> float:
        return self.x1 - self.x0

    @property
    def height(self) -> float:
        return self.y1 - self.y0


def _um(value: float) -> str:
    return f"{snap(value):.3f}um"


class Script:
    """Lines of Magic Tcl that draw into one cell."""

    def __init__(self) -> None:
        self.lines: list[str] = []

    def comment(self, text: str) -> None:
        self.lines.append(f"# {text}")

    def box(self, rect: Rect) -> None:
        self.lines.append(
            f"box {_um(rect.x0)} {_um(rect.y0)} {_um(rect.x1)} {_um(rect.y1)}")

    def paint(self, layer: str, rect: Rect) -> None:
        self.box(rect)
        self.lines.append(f"paint {layer}")

    def place(self, device: str, name: str, x: float, y: float, **parameters) -> None:
        # gencell puts the instance's lower left corner on the box, which must exist first
        self.lines.append(f"box {_um(x)} {_um(y)} {_um(x)} {_um(y)}")
        values = "".join(f" {key} {value}" for key, value in parameters.items())
        self.lines.append(f"magic::gencell sky130::{device} {name}{values}")

    def port(self, name: str, layer: str, rect: Rect, index: int) -> None:
        self.box(rect)
        self.lines.append(f"label {name} FreeSans 0.2um 0 0 0 c {layer}")
        self.lines.append(f"port make {index}")

    def extend(self, other: "Script") -> None:
        self.lines.extend(other.lines)

    def text(self) -> str:
        return "\n".join(self.lines) + "\n"


def cell_script(cell: str, body: str, subcells: list[tuple[str, str]] = ()) -> str:
    """Whole batch script that draws one cell, after the subcells that it places, and writes its .mag and GDS."""
    head = [f"# {cell}", "drc off"]
    first = True
    for name, text in subcells:
        head += [f"# subcell {name}", f"cellname rename (UNNAMED) {name}" if first else f"cellname create {name}",
                 f"load {name}", text]
        first = False
    head += [
        f"cellname rename (UNNAMED) {cell}" if first else f"cellname create {cell}",
        f"load {cell}",
        "",
    ]
    tail = [
        "",
        "# Write views",
        "select top cell",
        # save with a path renames the cell, so change into the folder first
        "cd $::env(ABERSET_MAG)",
        f"save {cell}",
        f"gds write $::env(ABERSET_GDS)/{cell}.gds",
        "quit -noprompt",
    ]
    return "\n".join(head) + "\n" + body + "\n".join(tail) + "\n"


def lef_script(cell: str, kinds: dict[str, tuple[str, str]], outline: Rect) -> str:
    """Batch script that reads a block's built GDS and writes its LEF abstract, each port with its class and use."""
    table = " ".join(f"{name} {{{kind} {use}}}" for name, (kind, use) in sorted(kinds.items()))
    lines = [
        f"# {cell} abstract",
        "drc off",
        f"gds read $::env(ABERSET_GDS)/{cell}.gds",
        f"load {cell}",
        # port first finds nothing without a box
        "select top cell",
        "",
        # Magic reads back no implant or well margin past the devices, so its own bounding box falls
        # short of the GDS's. The LEF's size is taken from the GDS instead.
        "# Fix the outline",
        f'property FIXED_BBOX "{outline.x0:.3f}um {outline.y0:.3f}um {outline.x1:.3f}um {outline.y1:.3f}um"',
        "",
        "# Set class and use of every port",
        f"array set kinds {{{table}}}",
        "set count 0",
        "for {set index [port first]} {$index >= 0} {set index [port $index next]} {",
        "    set name [port $index name]",
        "    if {![info exists kinds($name)]} {",
        f'        puts "Error: port $name of {cell} has no class and use for its LEF"',
        "        quit -noprompt",
        "    }",
        "    port $name class [lindex $kinds($name) 0]",
        "    port $name use [lindex $kinds($name) 1]",
        "    incr count",
        "}",
        "if {$count == 0} {",
        f'    puts "Error: {cell} has no ports"',
        "    quit -noprompt",
        "}",
        "",
        "# Write the abstract",
        # pins are the labelled port shapes only, so that the rest of each net stays an obstruction
        f"lef write $::env(ABERSET_LEF)/{cell}.lef -pinonly",
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"
