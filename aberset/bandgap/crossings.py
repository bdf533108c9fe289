"""Bandgap at the corner crossings"""

from __future__ import annotations

import argparse
import sys
import tempfile
from pathlib import Path

from aberset import ngspice
from aberset.kit import ROOT, Corner, Kit
from aberset.por.crossings import crossings, misses as point_misses

BENCHES = ROOT / "benches"
NETLISTS = ROOT / "netlist"
EXTRACTED = ROOT / "build" / "extracted" / "bandgap.spice"

# binding limits of the specification that the dc and startup benches print
LIMITS = {
    "vref": (1.20, 1.26),
    "i_supply": (None, 10e-6),
    "settled_10u": (1, None),
    "settled_1m": (1, None),
}


def schematic() -> str:
    """The block's committed netlist with every cell it instantiates."""
    from aberset.bandgap.cells import cells

    parts = [(NETLISTS / "bandgap.spice").read_text()]
    parts += [(NETLISTS / f"{cell.name}.spice").read_text() for cell in cells()]
    return "\n".join(parts)


def deck(corner: Corner, bench_name: str, netlist: str, ramp: str | None = None) -> str:
    body = ngspice.bench(BENCHES / f"bandgap_{bench_name}.sp", corner.vdd)
    if ramp is not None:
        body = body.replace("{ramp}", ramp)
    return (f"* bandgap {bench_name} at {corner.process}, {corner.temp:g} C, passives {corner.res}\n"
            f"{Kit(corner).header()}\n{netlist}\n{body}")


def misses(found: dict[str, float]) -> list[str]:
    """Binding figures of one point that are missing or outside the specification."""
    return point_misses(found, LIMITS)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="dc and startup benches of the bandgap at the corner crossings")
    parser.add_argument("--out", type=Path, default=None, help="run folder (default: a new temporary one)")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at a time")
    parser.add_argument("--extracted", action="store_true",
                        help=f"run the extracted block ({EXTRACTED.relative_to(ROOT)}) in place of the schematic")
    args = parser.parse_args(argv)
    if args.extracted:
        if not EXTRACTED.is_file():
            print(f"crossings: no netlist at {EXTRACTED}; run make build, then signoff extract signoff/bandgap.toml bandgap")
            return 1
        netlist = EXTRACTED.read_text()
    else:
        netlist = schematic()

    # Run the benches at every crossing
    decks = {}
    for corner in crossings():
        key = f"{corner.name}_{corner.temp:g}"
        decks[f"dc_{key}"] = deck(corner, "dc", netlist)
        for ramp in RAMPS:
            decks[f"startup_{ramp}_{key}"] = deck(corner, "startup", netlist, ramp)
    root = args.out or Path(tempfile.mkdtemp(prefix="crossings-"))
    runs = ngspice.run_all(decks, root, progress=lambda name: print(f"crossings: {name} done", flush=True),
                           jobs=args.jobs)

    # Judge and print
    failed = 0
    vrefs = []
    print(f"{'vdd':>4} {'process':8} {'temp':>5} {'passives':9} {'vref':>8} {'i_supply':>10} {'10u':>4} {'1m':>4}")
    for corner in crossings():
        key = f"{corner.name}_{corner.temp:g}"
        found = ngspice.figures(runs[f"dc_{key}"][1])
        for ramp in RAMPS:
            settled = ngspice.figures(runs[f"startup_{ramp}_{key}"][1]).get("settled")
            if settled is not None:
                found[f"settled_{ramp}"] = settled
        wrong = misses(found)
        failed += bool(wrong)
        if "vref" in found:
            vrefs.append((found["vref"], f"{corner.process} {corner.temp:g} C {corner.res} {corner.vdd:g} V"))
        print(f"{corner.vdd:4g} {corner.process:8} {corner.temp:5g} {corner.res:9} {found.get('vref', float('nan')):8.4f} "
              f"{found.get('i_supply', float('nan')):10.3g} {found.get('settled_10u', float('nan')):4g} "
              f"{found.get('settled_1m', float('nan')):4g}" + (f"  MISSED {', '.join(wrong)}" if wrong else ""))
    if not vrefs:
        print("crossings: no run printed a vref")
        return 1
    least, greatest = min(vrefs), max(vrefs)
    print(f"crossings: {len(crossings())} points, {failed} with a binding figure missed, "
          f"vref {least[0]:.4f} V ({least[1]}) to {greatest[0]:.4f} V ({greatest[1]})")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
