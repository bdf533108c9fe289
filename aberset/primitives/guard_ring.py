"""Guard ring"""

from __future__ import annotations

from dataclasses import dataclass

from aberset.magic import Rect, Script
from aberset.templates import render

# tap, contact and metal layers by ring kind
LAYERS = {
    "p": ("ptap", "ptapc"),
    "n": ("ntap", "ntapc"),
}

# thick-oxide taps for rings around 5 V devices
THICK_LAYERS = {
    "p": ("mvptap", "mvptapc"),
    "n": ("mvntap", "mvntapc"),
}

# contact strips sit this far inside the tap
CONTACT_INSET = 0.12

# n-well enclosure of n-tap (difftap.8 in the kit's rules)
NWELL_ENCLOSURE = 0.18

# n-well enclosure of a thick-oxide n-tap (difftap.19)
THICK_NWELL_ENCLOSURE = 0.33

# Magic's GDS output grows a p-tap by its implant, and a thick-oxide one by its hvi, past the drawn tap
IMPLANT_OVERHANG = 0.125
THICK_OVERHANG = 0.185


def frame(inner: Rect, outer: Rect) -> list[Rect]:
    """Bottom, top, left and right sides of the band between two rectangles."""
    return [
        Rect(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect(inner.x1, inner.y0, outer.x1, inner.y1),
    ]


@dataclass(frozen=True)
class GuardRing:
    inner: Rect
    width: float = 0.5
    kind: str = "p"
    net: str = "vss"
    name: str = "guard_ring"
    thick_oxide: bool = False

    def __post_init__(self):
        if self.kind not in LAYERS:
            raise ValueError(f"guard ring kind {self.kind!r} is not p or n")
        if round(self.width, 6) < round(2 * CONTACT_INSET + 0.17, 6):
            raise ValueError(f"guard ring width {self.width} um leaves no room for contacts")

    @property
    def outer(self) -> Rect:
        return self.inner.grown(self.width)

    @property
    def overhang(self) -> float:
        """How far the wells and implants of the written GDS reach past the tap."""
        if self.kind == "n":
            return THICK_NWELL_ENCLOSURE if self.thick_oxide else NWELL_ENCLOSURE
        return THICK_OVERHANG if self.thick_oxide else IMPLANT_OVERHANG

    @property
    def extent(self) -> Rect:
        return self.outer.grown(self.overhang)

    def sides(self) -> list[Rect]:
        return frame(self.inner, self.outer)

    def contact_strips(self) -> list[Rect]:
        inner, outer, inset = self.inner, self.outer, CONTACT_INSET
        return [
            Rect(outer.x0 + inset, outer.y0 + inset, outer.x1 - inset, inner.y0 - inset),
            Rect(outer.x0 + inset, inner.y1 + inset, outer.x1 - inset, outer.y1 - inset),
            Rect(outer.x0 + inset, inner.y0 - inset, inner.x0 - inset, inner.y1 + inset),
            Rect(inner.x1 + inset, inner.y0 - inset, outer.x1 - inset, inner.y1 + inset),
        ]

    def spice(self) -> str:
        return render("guard_ring.spice.j2", ring=self)

    def magic_tcl(self) -> str:
        return self.script().text()

    def script(self) -> Script:
        tap, contact = (THICK_LAYERS if self.thick_oxide else LAYERS)[self.kind]
        script = Script()
        script.comment(f"{self.kind}-tap guard ring on {self.net}")
        for side in self.sides():
            script.paint(tap, side)
            script.paint("locali", side)
            script.paint("metal1", side)
        for strip in self.contact_strips():
            script.paint(contact, strip)
            script.paint("viali", strip)
        if self.kind == "n":
            # an n-tap needs its well; the device inside paints its own well, which merges
            for side in self.well_sides():
                script.paint("nwell", side)
        return script

    def well_sides(self) -> list[Rect]:
        """n-well under an n-tap ring, enclosing the tap on both edges."""
        enclosure = THICK_NWELL_ENCLOSURE if self.thick_oxide else NWELL_ENCLOSURE
        return frame(self.inner.grown(-enclosure), self.outer.grown(enclosure))
