"""Netlist and layout build"""

from __future__ import annotations

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db

from aberset.magic import Rect, cell_script, lef_script
from aberset.por import block
from aberset.primitives import PnpArray


def listed_cells() -> list:
    """The POR's cells: the detector's at the sizes of sizes.toml, the capacitors, each once, then the block."""
    from aberset.por.layout import PorLayout

    return block.cells() + [PorLayout()]


def bandgap_cells(others: list) -> list:
    """The bandgap's cells at the sizes of its sizes.toml, each once, leaving out those already in others."""
    from aberset.bandgap.cells import cells

    found = {}
    taken = {cell.name for cell in others}
    for cell in cells():
        if cell.name not in taken:
            found.setdefault(cell.name, cell)
    return list(found.values())


def bandgap_layout() -> list:
    """The bandgap block, after its cells."""
    from aberset.bandgap.layout import BandgapLayout

    return [BandgapLayout()]


# cells that make build writes and signoff checks, the POR's first
CELLS = listed_cells()
BANDGAP_CELLS = bandgap_cells(CELLS)
BUILT = CELLS + BANDGAP_CELLS + bandgap_layout()

MAGIC_TIMEOUT = 300

# the guard ring rule's list of built cells that draw PNP units
PNP_LIST = "pnp_cells.txt"

# Magic's class and use of each block port in its LEF
PORT_KINDS = {
    "vdd": ("inout", "power"),
    "vss": ("inout", "ground"),
    "por": ("output", "signal"),
    "por_n": ("output", "signal"),
    "vref": ("output", "analog"),
}


def schematics() -> list:
    """Blocks built as netlists only, until their layout is drawn."""
    from aberset.por.detector import Detector
    from aberset.por.sizes import load

    return [Detector(load())]


def write_pnp_list(root: Path, built: list) -> None:
    names = [cell.name for cell in built if isinstance(cell, PnpArray) or getattr(cell, "draws_pnp", False)]
    (root / PNP_LIST).write_text("".join(f"{name}\n" for name in names))


def magic_command(script: Path) -> list[str]:
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    rcfile = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise SystemExit(f"build: no Magic start-up file at {rcfile}")
    if shutil.which("magic") is None:
        raise SystemExit("build: magic is not on PATH")
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)]


def build_cell(cell, root: Path) -> None:
    spice_dir, tcl_dir = root / "spice", root / "tcl"
    mag_dir, gds_dir, log_dir = root / "mag", root / "gds", root / "log"
    for folder in (spice_dir, tcl_dir, mag_dir, gds_dir, log_dir):
        folder.mkdir(parents=True, exist_ok=True)

    # Render netlist and Tcl
    (spice_dir / f"{cell.name}.spice").write_text(cell.spice())
    script = tcl_dir / f"{cell.name}.tcl"
    subcells = [(sub.name, sub.magic_tcl()) for sub in getattr(cell, "subcells", lambda: [])()]
    script.write_text(cell_script(cell.name, cell.magic_tcl(), subcells))

    # Run Magic in batch
    gds = gds_dir / f"{cell.name}.gds"
    gds.unlink(missing_ok=True)
    env = dict(os.environ, ABERSET_MAG=str(mag_dir.resolve()), ABERSET_GDS=str(gds_dir.resolve()))
    log = log_dir / f"{cell.name}.magic.log"
    with log.open("w") as handle:
        result = subprocess.run(magic_command(script), stdout=handle, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=env, timeout=MAGIC_TIMEOUT)
    if result.returncode != 0 or not gds.is_file():
        raise SystemExit(f"build: Magic failed on {cell.name} (exit {result.returncode}), see {log}")
    errors = [line for line in log.read_text().splitlines() if line.startswith("Error")]
    if errors:
        raise SystemExit(f"build: Magic reported errors on {cell.name}: {errors[0]} (see {log})")


def blocks(built: list) -> list:
    """Built cells that place others, whose LEF abstract the build writes."""
    return [cell for cell in built if getattr(cell, "subcells", lambda: [])()]


def lef_header(cell: str) -> str:
    return f"# {cell}: LEF abstract of the built {cell}.gds, written by aberset/build.py with Magic's lef write\n"


def gds_outline(gds: Path, name: str) -> Rect:
    """Bounding box of a cell in a GDS, in um, wells and implants included."""
    if not gds.is_file():
        raise SystemExit(f"build: no GDS at {gds} to write the LEF of {name} from")
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None or cell.bbox().empty():
        raise SystemExit(f"build: {gds} has no cell {name} with shapes")
    box = cell.dbbox()
    return Rect(box.left, box.bottom, box.right, box.top)


def build_lef(cell, root: Path) -> None:
    tcl_dir, lef_dir, log_dir = root / "tcl", root / "lef", root / "log"
    for folder in (tcl_dir, lef_dir, log_dir):
        folder.mkdir(parents=True, exist_ok=True)

    # Run Magic on the built GDS
    script = tcl_dir / f"{cell.name}.lef.tcl"
    outline = gds_outline(root / "gds" / f"{cell.name}.gds", cell.name)
    script.write_text(lef_script(cell.name, PORT_KINDS, outline))
    lef = lef_dir / f"{cell.name}.lef"
    lef.unlink(missing_ok=True)
    env = dict(os.environ, ABERSET_GDS=str((root / "gds").resolve()), ABERSET_LEF=str(lef_dir.resolve()))
    log = log_dir / f"{cell.name}.lef.log"
    with log.open("w") as handle:
        result = subprocess.run(magic_command(script), stdout=handle, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=env, timeout=MAGIC_TIMEOUT)
    errors = [line for line in log.read_text().splitlines() if line.startswith("Error")]
    if errors:
        raise SystemExit(f"build: Magic reported errors on the LEF of {cell.name}: {errors[0]} (see {log})")
    if result.returncode != 0 or not lef.is_file():
        raise SystemExit(f"build: Magic wrote no LEF of {cell.name} (exit {result.returncode}), see {log}")

    # Name the generator on the first line
    lef.write_text(lef_header(cell.name) + lef.read_text())


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Build every netlist and layout")
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    args = parser.parse_args(argv)

    root = Path(args.out)
    chosen = [cell for cell in BUILT if not args.cells or cell.name in args.cells]
    unknown = set(args.cells) - {cell.name for cell in BUILT}
    if unknown:
        raise SystemExit(f"build: unknown cells {sorted(unknown)}")
    for cell in chosen:
        start = time.monotonic()
        print(f"build: {cell.name} ...", flush=True)
        build_cell(cell, root)
        print(f"build: {cell.name} done in {time.monotonic() - start:.1f} s", flush=True)
    for cell in blocks(chosen):
        build_lef(cell, root)
        print(f"build: {cell.name} LEF written", flush=True)
    write_pnp_list(root, chosen)
    if not args.cells:
        (root / "spice").mkdir(parents=True, exist_ok=True)
        for design in schematics():
            (root / "spice" / f"{design.name}.spice").write_text(design.spice())
            print(f"build: {design.name} netlist written", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
