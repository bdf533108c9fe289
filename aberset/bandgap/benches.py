"""Bandgap cell benches"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from aberset.bandgap import cells as parts
from aberset.bandgap.sizes import Sizes, load
from aberset.templates import render

GENERATOR = "aberset.bandgap.benches"
ROOT = Path(__file__).resolve().parents[2]

# core branch current at tt, and the block's levels of the nodes that the sources drive
BRANCH = 1e-6
LEVELS = {"a": 0.65, "b": 0.65, "vref": 1.23, "tail": 1.9}


def amps(value: float) -> str:
    return f"{value * 1e6:g}u"


def decks(sizes: Sizes | None = None) -> dict[str, str]:
    """Text of each bench deck, by file name."""
    sizes = sizes or load()
    sources = sizes.sources
    tail = BRANCH * sources.share(sources.tail)
    cases = {
        "bandgap_pnp.sp": (parts.pnp(sizes), BRANCH),
        "bandgap_res.sp": (parts.resistors(sizes), BRANCH),
        "bandgap_sources.sp": (parts.sources(sizes), BRANCH),
        "bandgap_pair.sp": (parts.pair(sizes), tail / 2),
        "bandgap_cap.sp": (parts.compensation(sizes), BRANCH),
    }
    return {name: render(f"{name}.j2", generator=GENERATOR, cell=cell, current=amps(current), levels=LEVELS)
            for name, (cell, current) in cases.items()}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Write the bandgap cells' bench decks from sizes.toml")
    parser.add_argument("--out", default=str(ROOT / "benches"), help="folder of the decks")
    parser.add_argument("--check", action="store_true", help="only compare the decks on disk with fresh ones")
    args = parser.parse_args(argv)

    out = Path(args.out)
    stale = []
    for name, text in decks().items():
        path = out / name
        if args.check:
            if not path.is_file() or path.read_text() != text:
                stale.append(name)
            continue
        path.write_text(text)
        print(f"benches: {path} written", flush=True)
    if stale:
        print(f"benches: {', '.join(stale)} differ from the sizes; run python -m {GENERATOR}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
