"""POR at the corner crossings"""

from __future__ import annotations

import argparse
import sys
import tempfile
from itertools import product
from pathlib import Path

from aberset import ngspice
from aberset.kit import ROOT, Corner, Kit

EXTRACTED = ROOT / "build" / "extracted" / "por.spice"
BENCHES = ROOT / "benches"

# both ends of the specification's settled supply
SUPPLIES = (3.0, 3.6)
PROCESSES = ("ss", "ff", "sf", "fs")
TEMPS = (0, 85)
PASSIVES = ("high", "low")

# binding limits of the specification that the two benches print
LIMITS = {
    "trip_rise": (2.3, 2.8),
    "i_steady": (None, 1e-6),
    "reasserted": (1, None),
    "released": (1, None),
}


def crossings() -> list[Corner]:
    return [Corner(f"{process}_{passive}_{vdd:g}", process, vdd, temp, passive, passive)
            for vdd, process, temp, passive in product(SUPPLIES, PROCESSES, TEMPS, PASSIVES)]


def deck(corner: Corner, bench_name: str, netlist: Path) -> str:
    body = ngspice.bench(BENCHES / f"{bench_name}.sp", corner.vdd)
    return (f"* por {bench_name} at {corner.process}, {corner.temp:g} C, passives {corner.res}\n"
            f"{Kit(corner).header()}\n.include {netlist}\n{body}")


def misses(found: dict[str, float], limits: dict[str, tuple[float | None, float | None]] = LIMITS) -> list[str]:
    """Binding figures of one run that are missing or outside the specification."""
    failed = []
    for name, (low, high) in limits.items():
        if name not in found:
            failed.append(f"{name} missing")
        elif (low is not None and found[name] < low) or (high is not None and found[name] > high):
            failed.append(f"{name} = {found[name]:.4g}")
    return failed


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Ramp and dip of the extracted POR at the corner crossings")
    parser.add_argument("--netlist", type=Path, default=EXTRACTED)
    parser.add_argument("--out", type=Path, default=None, help="run folder (default: a new temporary one)")
    args = parser.parse_args(argv)
    if not args.netlist.is_file():
        print(f"crossings: no netlist at {args.netlist}; run signoff extract signoff/por.toml por first")
        return 1

    # Run both benches at every crossing
    decks = {}
    for corner in crossings():
        for bench_name in ("ramp", "dip"):
            decks[f"{bench_name}_{corner.name}_{corner.temp:g}"] = deck(corner, bench_name, args.netlist.resolve())
    root = args.out or Path(tempfile.mkdtemp(prefix="crossings-"))
    runs = ngspice.run_all(decks, root, progress=lambda name: print(f"crossings: {name} done", flush=True))

    # Judge and print
    failed = 0
    trips = []
    print(f"{'vdd':>4} {'process':8} {'temp':>5} {'passives':9} {'trip_rise':>10} {'i_steady':>10} {'i_peak':>10} "
          f"{'reasserted':>10} {'released':>9} {'reset_width':>12}")
    for corner in crossings():
        found = ngspice.figures(runs[f"ramp_{corner.name}_{corner.temp:g}"][1])
        found.update(ngspice.figures(runs[f"dip_{corner.name}_{corner.temp:g}"][1]))
        wrong = misses(found)
        failed += bool(wrong)
        if "trip_rise" in found:
            trips.append((found["trip_rise"], f"{corner.process} {corner.temp:g} C {corner.res} {corner.vdd:g} V"))
        print(f"{corner.vdd:4g} {corner.process:8} {corner.temp:5g} {corner.res:9} {found.get('trip_rise', float('nan')):10.4f} "
              f"{found.get('i_steady', float('nan')):10.3g} {found.get('i_peak', float('nan')):10.3g} "
              f"{found.get('reasserted', float('nan')):10g} {found.get('released', float('nan')):9g} "
              f"{found.get('reset_width', float('nan')):12.3g}" + (f"  MISSED {', '.join(wrong)}" if wrong else ""))
    if not trips:
        print("crossings: no run printed a trip")
        return 1
    steady = max(ngspice.figures(runs[f"ramp_{corner.name}_{corner.temp:g}"][1]).get("i_steady", float("nan"))
                 for corner in crossings())
    least, greatest = min(trips), max(trips)
    print(f"crossings: {len(crossings())} points, {failed} with a binding figure missed, "
          f"trip {least[0]:.3f} V ({least[1]}) to {greatest[0]:.3f} V ({greatest[1]}), "
          f"i_steady at most {steady:.3g} A")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
