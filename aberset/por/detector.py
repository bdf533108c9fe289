"""POR detector and comparator"""

from __future__ import annotations

from dataclasses import dataclass

from aberset.kit import NFET, PFET
from aberset.por.sizes import Sizes, Transistor, load
from aberset.primitives import CapacitorArray, MatchedPair, Mirror, PnpArray, ResistorArray
from aberset.templates import render

# the detector's agreement with the trip model, and the comparator's error at its decision
AGREEMENT = 0.020
COMPARATOR = 0.004


def misses(model: float, crossover: float, decision: float, ratio: float) -> list[str]:
    """Where a schematic sweep of the detector departs from the trip model."""
    found = []
    if abs(crossover - model) > AGREEMENT:
        found.append(f"crossover {1e3 * (crossover - model):+.1f} mV from the model")
    if abs(decision - model) > AGREEMENT:
        found.append(f"decision {1e3 * (decision - model):+.1f} mV from the model")
    if abs(ratio - 1) > COMPARATOR:
        found.append(f"comparator decides at I1/I2 = {ratio:.5f}")
    return found


def release_rule(high: dict[str, float], release: dict[str, float]) -> tuple[str, str, bool]:
    """Longest time the comparator node stays high, shortest hold, and whether the hold is twice as long."""
    if not high or not release:
        raise ValueError("no start-up run to judge")
    longest = max(high, key=high.get)
    shortest = min(release, key=release.get)
    return longest, shortest, release[shortest] >= 2 * high[longest]


def pnp_array() -> PnpArray:
    return PnpArray(ratio=8, dummy_ring=True)


def resistor_array(sizes: Sizes) -> ResistorArray:
    res = sizes.resistors
    return ResistorArray(width=res.width, length=res.unit_length, r1_units=res.r1_units, r2_units=res.r2_units)


def diode_pair(sizes: Sizes) -> MatchedPair:
    diode = sizes.diode
    return MatchedPair(kind="p", w=diode.w, l=diode.l, fingers=diode.fingers, series=diode.series)


def copy_pair(sizes: Sizes) -> MatchedPair:
    copy = sizes.copy
    return MatchedPair(kind="p", w=copy.w, l=copy.l, fingers=copy.fingers, series=copy.series)


def mirror(sizes: Sizes) -> Mirror:
    size = sizes.mirror
    return Mirror(kind="n", w=size.w, l=size.l, inputs=size.fingers, outputs=tuple(sizes.mirror_outputs),
                  series=size.series)


def timer_capacitor(sizes: Sizes) -> CapacitorArray:
    return CapacitorArray(w=sizes.timer_cap, l=sizes.timer_cap, columns=sizes.timer_units, rows=1)


def cells(sizes: Sizes | None = None) -> list:
    """The primitives that the detector instantiates, each built once."""
    sizes = sizes or load()
    found = {}
    for cell in (pnp_array(), resistor_array(sizes), diode_pair(sizes), copy_pair(sizes), mirror(sizes),
                 timer_capacitor(sizes)):
        found.setdefault(cell.name, cell)
    return list(found.values())


@dataclass(frozen=True)
class Stack:
    """Kit devices of one switch or bias transistor, gates in series from source to drain."""

    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    device: str
    size: Transistor

    def lines(self) -> list[str]:
        rows = []
        inner = self.name.removeprefix("x")
        for finger in range(self.size.fingers):
            # each finger has its own inner nodes, so fingers meet only at source, gate and drain
            tag = f"{inner}_{finger}" if self.size.fingers > 1 else inner
            nodes = [self.source] + [f"{tag}_{index}" for index in range(1, self.size.series)] + [self.drain]
            for index in range(self.size.series):
                suffix = f"_{finger}" if self.size.fingers > 1 else ""
                suffix += f"_{index}" if self.size.series > 1 else ""
                rows.append(f"{self.name}{suffix} {nodes[index + 1]} {self.gate} {nodes[index]} {self.bulk} "
                            f"{self.device} w={self.size.w:g} l={self.size.l:g}")
        return rows


@dataclass(frozen=True)
class Detector:
    sizes: Sizes

    name = "detector"

    @property
    def ports(self) -> tuple[str, ...]:
        return ("ve", "det_out", "vss", "clear")

    def devices(self) -> list[Stack]:
        sizes = self.sizes
        return [
            Stack("xpu", "nb", "vss", "ve", "ve", PFET, sizes.sense),
            Stack("xmr", "t", "nb", "vss", "vss", NFET, sizes.reset),
            Stack("xmt", "t", "vss", "ve", "ve", PFET, sizes.timer),
            Stack("xtp", "hold", "t", "ve", "ve", PFET, sizes.timer_inverter),
            Stack("xtn", "hold", "t", "vss", "vss", NFET, sizes.timer_inverter),
            Stack("xip", "cinv", "det", "ve", "ve", PFET, sizes.inverter_p),
            Stack("xin", "cinv", "det", "vss", "vss", NFET, sizes.inverter),
            Stack("xnp1", "nor", "cinv", "ve", "ve", PFET, sizes.gate),
            Stack("xnp2", "det_out", "hold", "nor", "ve", PFET, sizes.gate),
            Stack("xnn1", "det_out", "cinv", "vss", "vss", NFET, sizes.gate),
            Stack("xnn2", "det_out", "hold", "vss", "vss", NFET, sizes.gate),
            Stack("xmc", "t", "cinv", "vss", "vss", NFET, sizes.clear),
            Stack("xmb", "t", "clear", "vss", "vss", NFET, sizes.clear),
        ]

    def spice(self) -> str:
        sizes = self.sizes
        return render("detector.spice.j2", detector=self, pnp=pnp_array(), resistors=resistor_array(sizes),
                      diodes=diode_pair(sizes), copies=copy_pair(sizes), mirror=mirror(sizes),
                      timer_cap=timer_capacitor(sizes))
