"""MIM capacitor array"""

from __future__ import annotations

import math
from dataclasses import dataclass

from aberset.magic import Rect, Script, number, snap
from aberset.templates import render

DEVICE = "sky130_fd_pr__cap_mim_m3_1"

# unit sizes that the kit's generator accepts
SIZE_MIN = 2.0
SIZE_MAX = 30.0

# capm to capm (capm.2a), allowed because every unit sits on one metal3 bottom plate
SPACING_MIN = 0.84

# unit shapes, measured on the kit's generated layout, from the corner where gencell places it
PLATE_INSET = 0.2         # capm inside the unit's metal3
TOP_INSET = 0.395         # metal4 of the top plate inside the unit's metal3
TOP_OVERHANG = 0.005      # metal4 of the top plate past the top contact
CONTACT_X = (1.36, 1.84)  # metal4 of the bottom-plate contact, right of w
CONTACT_Y = (0.06, 0.34)  # that contact from the unit's bottom edge, and past l at the top
METAL3_RIGHT = 1.86       # unit's metal3 right of w
METAL3_TOP = 0.4          # unit's metal3 above l
CONTACT_SURROUND = 0.2    # capm past the widest top contact (mimcc)
CONTACT_MIN = 0.32        # least top contact width (via3.1 + 2 * via3.4)

# Magic refuses via4 on the top contact, so the generator draws that contact this much
# narrower (ccov) and leaves a band of capm at its left for via4 on a metal4 pad
BAND = 1.3

# a column's bottom-plate contact keeps 0.4 um of metal4 from the next top plate (met4.5b)
COLUMN_GAP_MIN = round(CONTACT_X[1] + 0.4 - TOP_INSET, 3)

# top-plate straps on metal5, with via4 drawn as Magic's 1.18 um contact
STRAP_WIDTH = 1.6
VIA4 = 1.18
VIA4_PITCH = 1.6
VIA4_MARGIN = 0.2

# bottom port stub on metal3
STUB_WIDTH = 1.6

# port stubs reach this far past the bottom plate
STUB = 1.0

# least w that leaves a top contact beside the band
W_MIN = round(2 * CONTACT_SURROUND + BAND + CONTACT_MIN, 3)



@dataclass(frozen=True)
class Unit:
    name: str
    column: int
    row: int
    dummy: bool

    @property
    def top(self) -> str:
        return "bottom" if self.dummy else "top"


@dataclass(frozen=True)
class CapacitorArray:
    w: float = 10.0
    l: float = 10.0
    columns: int = 2
    rows: int = 1
    dummy_ring: bool = False
    spacing: float = SPACING_MIN

    def __post_init__(self):
        for side, value in (("w", self.w), ("l", self.l)):
            if not SIZE_MIN <= value <= SIZE_MAX:
                raise ValueError(f"{side} {value} um is outside the kit's {SIZE_MIN:g} to {SIZE_MAX:g} um")
            if side == "w" and round(value, 6) < W_MIN:
                raise ValueError(f"w {value} um leaves no top contact beside the via4 band, under {W_MIN} um")
            # the generator centres the plate, so half of each side must land on the grid
            if abs(value * 100 - round(value * 100)) > 1e-6:
                raise ValueError(f"{side} {value} um is not a multiple of 0.01 um")
        for side, count in (("columns", self.columns), ("rows", self.rows)):
            if not 1 <= count <= 16:
                raise ValueError(f"{count} {side} is outside 1 to 16")
        if round(self.spacing, 6) < SPACING_MIN:
            raise ValueError(f"spacing {self.spacing} um is under the {SPACING_MIN} um of capm.2a")
        if abs(self.spacing * 200 - round(self.spacing * 200)) > 1e-6:
            raise ValueError(f"spacing {self.spacing} um is off the 0.005 um grid")

    @property
    def name(self) -> str:
        name = f"capacitor_array_w{number(self.w)}_l{number(self.l)}_c{self.columns}_r{self.rows}"
        if self.spacing != SPACING_MIN:
            name += f"_s{number(self.spacing)}"
        return name + ("_dummy" if self.dummy_ring else "")

    @property
    def margin(self) -> int:
        return 1 if self.dummy_ring else 0

    @property
    def grid(self) -> tuple[int, int]:
        """Units across and up, dummies included."""
        return self.columns + 2 * self.margin, self.rows + 2 * self.margin

    @property
    def pitch(self) -> tuple[float, float]:
        return (round(self.w + max(self.spacing, COLUMN_GAP_MIN), 3), round(self.l + self.spacing, 3))

    def units(self) -> list[Unit]:
        across, up = self.grid
        active, dummies = [], []
        for row in range(up):
            for column in range(across):
                inside = (self.margin <= column < across - self.margin and self.margin <= row < up - self.margin)
                if inside:
                    active.append(Unit(f"xc_{len(active)}", column, row, False))
                else:
                    dummies.append(Unit(f"xdummy_{len(dummies)}", column, row, True))
        return active + dummies

    @property
    def coverage(self) -> str:
        """Generator's ccov, in percent of the widest top contact, anchored at the right."""
        widest = self.w - 2 * CONTACT_SURROUND
        return f"-{100 * (widest - BAND) / widest:.6f}"

    def origin(self, unit: Unit) -> tuple[float, float]:
        x_pitch, y_pitch = self.pitch
        return unit.column * x_pitch, unit.row * y_pitch

    def plate(self, unit: Unit) -> Rect:
        """capm of one unit."""
        x, y = self.origin(unit)
        return Rect(x + PLATE_INSET, y + PLATE_INSET, x + PLATE_INSET + self.w, y + PLATE_INSET + self.l)

    def top_metal(self, unit: Unit) -> Rect:
        """metal4 of the top plate, with the via4 pad."""
        x, y = self.origin(unit)
        return Rect(x + TOP_INSET, y + TOP_INSET, x + self.w + TOP_OVERHANG, y + self.l + TOP_OVERHANG)

    def pad(self, unit: Unit) -> Rect:
        """metal4 over the band, which joins the top contact's metal4."""
        metal = self.top_metal(unit)
        x, _ = self.origin(unit)
        return Rect(metal.x0, metal.y0, x + CONTACT_SURROUND + PLATE_INSET + BAND, metal.y1)

    def contact(self, unit: Unit) -> Rect:
        """metal4 over the bottom-plate contact of one unit."""
        x, y = self.origin(unit)
        return Rect(x + self.w + CONTACT_X[0], y + CONTACT_Y[0], x + self.w + CONTACT_X[1], y + self.l + CONTACT_Y[1])

    @property
    def bottom_plate(self) -> Rect:
        """metal3 under every unit and the gaps between them."""
        across, up = self.grid
        x_pitch, y_pitch = self.pitch
        return Rect(0, 0, (across - 1) * x_pitch + self.w + METAL3_RIGHT, (up - 1) * y_pitch + self.l + METAL3_TOP)

    @property
    def outline(self) -> Rect:
        plate = self.bottom_plate
        return Rect(plate.x0, plate.y0 - STUB, plate.x1, plate.y1 + STUB)

    def strap_x(self, column: int) -> tuple[float, float]:
        centre = column * self.pitch[0] + TOP_INSET + VIA4 / 2
        return centre - STRAP_WIDTH / 2, centre + STRAP_WIDTH / 2

    @property
    def top_bus(self) -> Rect:
        """metal5 across the top-plate straps, above the bottom plate."""
        columns = sorted({unit.column for unit in self.units() if not unit.dummy})
        top = self.bottom_plate.y1 + STUB
        return Rect(self.strap_x(columns[0])[0], top - STRAP_WIDTH, self.strap_x(columns[-1])[1], top)

    @property
    def bottom_stub(self) -> Rect:
        """metal3 from the middle of the bottom plate down past its edge."""
        plate = self.bottom_plate
        centre = (plate.x0 + plate.x1) / 2
        return Rect(centre - STUB_WIDTH / 2, plate.y0 - STUB, centre + STUB_WIDTH / 2, plate.y0 + 0.5)

    def vias(self, unit: Unit) -> list[Rect]:
        """via4 along the strap over one top plate."""
        metal = self.top_metal(unit)
        left, _ = self.strap_x(unit.column)
        x0 = left + (STRAP_WIDTH - VIA4) / 2
        span = metal.height - 2 * VIA4_MARGIN
        count = max(1, math.floor((span - VIA4) / VIA4_PITCH) + 1)
        used = VIA4 + (count - 1) * VIA4_PITCH
        y0 = snap(metal.y0 + (metal.height - used) / 2)
        return [Rect(x0, y0 + index * VIA4_PITCH, x0 + VIA4, y0 + index * VIA4_PITCH + VIA4) for index in range(count)]

    def spice(self) -> str:
        return render("capacitor_array.spice.j2", array=self, device=DEVICE, w=f"{self.w:g}", l=f"{self.l:g}")

    def magic_tcl(self) -> str:
        return self.script().text()

    def script(self) -> Script:
        script = Script()
        units = self.units()
        plate = self.bottom_plate

        script.comment("Place units")
        for unit in units:
            script.place(DEVICE, unit.name, *self.origin(unit), w=f"{self.w:g}", l=f"{self.l:g}", ccov=self.coverage)

        script.comment("Join bottom plates on metal3")
        script.paint("metal3", plate)

        script.comment("Tie dummy top plates to their bottom-plate contacts")
        for unit in units:
            if unit.dummy:
                metal, contact = self.top_metal(unit), self.contact(unit)
                script.paint("metal4", Rect(metal.x1 - 0.5, metal.y0, contact.x0 + 0.3, metal.y1))

        script.comment("Strap top plates on metal5")
        active = [unit for unit in units if not unit.dummy]
        for unit in active:
            script.paint("metal4", self.pad(unit))
            for via in self.vias(unit):
                script.paint("via4", via)
        lowest = min(self.top_metal(unit).y0 for unit in active)
        columns = sorted({unit.column for unit in active})
        for column in columns:
            left, right = self.strap_x(column)
            script.paint("metal5", Rect(left, lowest, right, plate.y1 + STUB))
        bus = self.top_bus
        script.paint("metal5", bus)

        script.comment("Bottom port stub")
        stub = self.bottom_stub
        script.paint("metal3", stub)

        script.comment("Label ports")
        script.port("top", "metal5", Rect(bus.x0, bus.y1 - 0.5, bus.x0 + STRAP_WIDTH, bus.y1), 1)
        script.port("bottom", "metal3", Rect(stub.x0, stub.y0, stub.x1, stub.y0 + 0.5), 2)
        return script
