"""Bandgap floorplan and area by part"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from aberset.por.floorplan import FloorplanError, draw, read, routing, table

TOP = "bandgap"

# kind of part by cell name prefix, in the order of the table and the legend
KINDS = {
    "PNP and resistors": ("pnp_array_", "resistor_array_"),
    "sources and input pair": ("mirror_", "matched_pair_"),
    "capacitor": ("capacitor_array_",),
    "amplifier rows": ("bandgap_sink_", "bandgap_cascode_", "bandgap_amplifier_"),
    "start-up rows": ("bandgap_startup_",),
}
COLOURS = {
    "PNP and resistors": "#5a8fd0",
    "sources and input pair": "#e39b3b",
    "capacitor": "#6db46d",
    "amplifier rows": "#b383c9",
    "start-up rows": "#d36d8c",
}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Floorplan picture and area table of the bandgap layout")
    parser.add_argument("--gds", type=Path, default=Path("build/gds/bandgap.gds"), help="GDS with the top cell bandgap")
    parser.add_argument("--png", type=Path, default=Path("doc/figures/bandgap_floorplan.png"), help="picture to write")
    args = parser.parse_args(argv)
    try:
        print(f"floorplan: reading {args.gds}", flush=True)
        layout, top = read(args.gds, TOP)
        plan = table(layout, top, KINDS)
        print(f"floorplan: {len(plan.parts)} instances in {TOP}", flush=True)
        print()
        print("\n".join(plan.lines()))
        print(flush=True)

        metal = routing(layout, top)
        counts = ", ".join(f"{len(shapes)} {name}" for name, shapes in metal.items())
        print(f"floorplan: drawing {args.png} with {counts} shapes", flush=True)
        size = draw(plan, metal, args.png, COLOURS)
        print(f"floorplan: wrote {args.png}, {size / 1000:.0f} kB", flush=True)
    except FloorplanError as error:
        print(f"floorplan: error: {error}", file=sys.stderr)
        return 1
    print(plan.last())
    return 0


if __name__ == "__main__":
    sys.exit(main())
