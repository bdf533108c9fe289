"""Bandgap floorplan and area by part"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from aberset.por.floorplan import read, report, table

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
    return report(args.gds, args.png, TOP, KINDS, COLOURS)


if __name__ == "__main__":
    sys.exit(main())
