"""Bandgap cells"""

from __future__ import annotations

from aberset.bandgap.sizes import Sizes, load
from aberset.primitives import CapacitorArray, MatchedPair, Mirror, PnpArray, ResistorArray


def pnp(sizes: Sizes) -> PnpArray:
    return PnpArray(ratio=sizes.pnp.ratio, q2_units=sizes.pnp.q2_units)


def resistors(sizes: Sizes) -> ResistorArray:
    res = sizes.resistors
    return ResistorArray(width=res.width, length=res.unit_length, r1_units=res.r1_units, r2_units=res.r2_units)


def sources(sizes: Sizes) -> Mirror:
    """M1, M2, M3 and the tail on one gate, with no diode."""
    source = sizes.sources
    fingers = source.fingers
    return Mirror(kind="p", w=source.w, l=source.l, inputs=0, outputs=(fingers, fingers, fingers, source.tail),
                  series=source.series)


def pair(sizes: Sizes) -> MatchedPair:
    size = sizes.pair
    return MatchedPair(kind="p", w=size.w, l=size.l, fingers=size.fingers, series=size.series)


def compensation(sizes: Sizes) -> CapacitorArray:
    unit = sizes.compensation
    return CapacitorArray(w=unit.unit, l=unit.unit, columns=unit.units, rows=1)


def cells(sizes: Sizes | None = None) -> list:
    sizes = sizes or load()
    return [pnp(sizes), resistors(sizes), sources(sizes), pair(sizes), compensation(sizes)]
