"""POR block schematic"""

from __future__ import annotations

from dataclasses import dataclass

from aberset.por.detector import Detector, Stack, cells as detector_cells
from aberset.kit import NFET, PFET
from aberset.por.sizes import Sizes, Transistor, load
from aberset.primitives import CapacitorArray
from aberset.templates import render

# the latch's skew capacitor and C2, in 10 x 10 um MIM units
LATCH_CAP = CapacitorArray(w=10, l=10, columns=2, rows=1)
HOLD_CAP = CapacitorArray(w=10, l=10, columns=2, rows=2)


def size(w: float, l: float, series: int = 1) -> Transistor:
    return Transistor(w, l, 1, series)


def cells(sizes: Sizes | None = None) -> list:
    sizes = sizes or load()
    found = {cell.name: cell for cell in detector_cells(sizes)}
    for cell in (LATCH_CAP, HOLD_CAP):
        found.setdefault(cell.name, cell)
    return list(found.values())


@dataclass(frozen=True)
class Por:
    sizes: Sizes

    name = "por"

    @property
    def ports(self) -> tuple[str, ...]:
        return ("vdd", "vss", "por_n", "por")

    def groups(self) -> list[tuple[str, list[Stack]]]:
        sizes = self.sizes
        return [
            ("power switch on ve and its clamp", [
                Stack("xm0", "ve", "g0", "vdd", "vdd", PFET, size(4, 0.5)),
                Stack("xclamp", "ve", "g0", "vss", "vss", NFET, size(1, 0.5)),
            ]),
            ("pass gate from det_out to Mset, with the set node's pull-downs in reset and in brown-out", [
                Stack("xm13", "gset", "nd", "det_out", "vdd", PFET, size(1, 0.5)),
                # Four 0.42/10 gates in series keep the reset pull-down weak, because det_out's slow rise
                # through M13 drains into it before the set; one gate gave 0.3 to 0.6 uA more i_peak
                Stack("xmpd", "gset", "ns", "vss", "vss", NFET, size(0.42, 10, 4)),
                Stack("xmpb", "gset", "bo", "vss", "vss", NFET, size(1, 0.5)),
            ]),
            ("latch of two NOR gates, n1 = NOR(n2, gset) and n2 = NOR(n1, bor), skewed to reset", [
                Stack("xl1pa", "n1a", "n2", "vdd", "vdd", PFET, size(0.42, 1)),
                Stack("xl1pb", "n1", "gset", "n1a", "vdd", PFET, size(0.42, 1)),
                Stack("xl1n", "n1", "n2", "vss", "vss", NFET, size(0.42, 2)),
                Stack("xmset", "n1", "gset", "vss", "vss", NFET, size(1, 0.5)),
                Stack("xl2pa", "n2a", "n1", "vdd", "vdd", PFET, size(1, 0.5)),
                Stack("xl2pb", "n2", "bor", "n2a", "vdd", PFET, size(1, 0.5)),
                Stack("xl2n", "n2", "n1", "vss", "vss", NFET, size(2, 0.5)),
            ]),
            ("buffer from latch_out (n2): nq switches late, nd and ns sharpen it", [
                Stack("xb1p", "nq", "n2", "vdd", "vdd", PFET, size(1, 0.5)),
                Stack("xb1n", "nq", "n2", "vss", "vss", NFET, size(0.42, 2)),
                Stack("xb3p", "nd", "nq", "vdd", "vdd", PFET, size(0.42, 2)),
                Stack("xb3n", "nd", "nq", "vss", "vss", NFET, size(0.42, 2)),
                Stack("xb4p", "ns", "nd", "vdd", "vdd", PFET, size(1, 0.5)),
                Stack("xb4n", "ns", "nd", "vss", "vss", NFET, size(0.42, 0.5)),
                Stack("xb2p", "g0", "ns", "vdd", "vdd", PFET, size(1, 0.5)),
                Stack("xb2n", "g0", "ns", "vss", "vss", NFET, size(0.42, 0.5)),
            ]),
            ("brown-out detector: n4 charged by a PMOS diode with its well on n4, M9 against a weak M10", [
                Stack("xch", "n4", "n4", "vdd", "n4", PFET, sizes.charge),
                Stack("xm9", "bo", "vdd", "n4", "n4", PFET, sizes.m9),
                Stack("xm10", "bo", "vdd", "vss", "vss", NFET, sizes.m10),
            ]),
            ("brown-out reset: n2 and por_n low, n1 up to vdd, and a buffered copy for the latch", [
                Stack("xmbo", "n2", "bo", "vss", "vss", NFET, size(2, 0.5)),
                Stack("xmbn", "vdd", "bo", "n1", "vss", NFET, size(1, 0.5)),
                Stack("xmbp", "por_n", "bo", "vss", "vss", NFET, size(2, 0.5)),
                Stack("xbo1p", "bon", "bo", "vdd", "vdd", PFET, size(0.42, 1)),
                Stack("xbo1n", "bon", "bo", "vss", "vss", NFET, size(0.42, 1)),
                Stack("xbo2p", "bor", "bon", "vdd", "vdd", PFET, size(1, 0.5)),
                Stack("xbo2n", "bor", "bon", "vss", "vss", NFET, size(0.42, 0.5)),
            ]),
            ("outputs, each for 1 pF", [
                Stack("xo1p", "por_n", "ns", "vdd", "vdd", PFET, size(4, 0.5)),
                Stack("xo1n", "por_n", "ns", "vss", "vss", NFET, size(2, 0.5)),
                Stack("xo2p", "po", "ns", "vdd", "vdd", PFET, size(1, 0.5)),
                Stack("xo2n", "po", "ns", "vss", "vss", NFET, size(0.42, 0.5)),
                Stack("xo3p", "por", "po", "vdd", "vdd", PFET, size(4, 0.5)),
                Stack("xo3n", "por", "po", "vss", "vss", NFET, size(2, 0.5)),
            ]),
        ]

    def spice(self) -> str:
        return render("por.spice.j2", block=self, detector=Detector(self.sizes), latch_cap=LATCH_CAP,
                      hold_cap=HOLD_CAP)
