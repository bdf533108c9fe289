"""Bandgap block schematic"""

from __future__ import annotations

from dataclasses import dataclass

from aberset.bandgap import cells as parts
from aberset.bandgap.sizes import Sizes, load
from aberset.kit import NFET, PFET
from aberset.por.detector import Stack
from aberset.templates import render


@dataclass(frozen=True)
class Bandgap:
    sizes: Sizes

    name = "bandgap"

    @property
    def ports(self) -> tuple[str, ...]:
        return ("vdd", "vss", "vref")

    def cells(self) -> dict[str, object]:
        sizes = self.sizes
        return {
            "pnp": parts.pnp(sizes),
            "resistors": parts.resistors(sizes),
            "sources": parts.sources(sizes),
            "pair": parts.pair(sizes),
            "compensation": parts.compensation(sizes),
        }

    def groups(self) -> list[tuple[str, list[Stack]]]:
        sizes = self.sizes
        sources, sinks = sizes.sources, sizes.sinks
        return [
            ("bias branches on pg: the sinks' diode and the cascodes' diode", [
                Stack("xbias1", "nsink", "pg", "vdd", "vdd", PFET, sources.copy(sources.bias[0])),
                Stack("xsinkd", "nsink", "nsink", "vss", "vss", NFET, sinks.diode_device),
                Stack("xbias2", "ncasc", "pg", "vdd", "vdd", PFET, sources.copy(sources.bias[1])),
                Stack("xcascd", "ncasc", "ncasc", "vss", "vss", NFET, sizes.cascode_bias),
            ]),
            ("sinks and cascodes of the folded stage", [
                Stack("xsinka", "fa", "nsink", "vss", "vss", NFET, sinks.device),
                Stack("xsinkb", "fb", "nsink", "vss", "vss", NFET, sinks.device),
                Stack("xcasca", "pg", "ncasc", "fa", "vss", NFET, sizes.cascode),
                Stack("xcascb", "ld", "ncasc", "fb", "vss", NFET, sizes.cascode),
            ]),
            ("load on vdd: diode on side b, output on side a drives pg", [
                Stack("xloadb", "ld", "ld", "vdd", "vdd", PFET, sizes.load),
                Stack("xloada", "pg", "ld", "vdd", "vdd", PFET, sizes.load),
            ]),
            ("start-up: s follows vdd until vref rises, and pulls pg down meanwhile", [
                Stack("xsup", "s", "vss", "vdd", "vdd", PFET, sizes.startup_pullup),
                Stack("xsense", "s", "vref", "vss", "vss", NFET, sizes.startup_sense),
                Stack("xpull", "pg", "s", "vss", "vss", NFET, sizes.startup_pulldown),
            ]),
        ]

    def spice(self) -> str:
        return render("bandgap.spice.j2", block=self, cells=self.cells())


def block(sizes: Sizes | None = None) -> Bandgap:
    return Bandgap(sizes or load())
