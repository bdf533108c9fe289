"""Common-centroid PNP array"""

from __future__ import annotations

from dataclasses import dataclass

from aberset.magic import Rect, Script
from aberset.primitives.guard_ring import GuardRing
from aberset.templates import render

DEVICE = "sky130_fd_pr__pnp_05v5_W3p40L3p40"

# unit cell, measured on the kit's generated layout
PITCH = 6.7
BASE_INSET = 0.765
COLLECTOR_EDGE = 0.13
SEAM = 0.2

# unit-local routing shapes
COLLECTOR_LEFT = Rect(0.2, 0.2, 0.55, 6.5)
COLLECTOR_BOTTOM = Rect(0.2, 0.2, 6.5, 0.55)
COLLECTOR_TOP = Rect(0.2, 6.15, 6.5, 6.5)
BASE_LEFT = Rect(0.99, 1.0, 1.26, 5.7)
STRAP = Rect(0.2, 0.2, 1.26, 6.5)
DUMMY_SHORT = Rect(1.2, 3.0, 1.9, 3.7)
Q1_VIA1 = Rect(2.0, 2.0, 2.5, 2.5)
Q1_VIA2 = Rect(2.0, 3.0, 2.5, 3.5)
Q1_PATCH = Rect(1.9, 1.9, 2.6, 3.6)
Q0_VIA1 = Rect(4.2, 2.0, 4.7, 2.5)
Q0_LANE = (4.15, 4.75)
BUS_LANE = (1.85, 2.65)
BUS_ROW = (2.85, 3.65)

# port stubs reach this far past the guard ring
STUB = 1.0

# Q1 places around the centre, corners first so that an even count keeps the centroid
Q1_ORDER = [(-1, -1), (1, 1), (1, -1), (-1, 1), (0, -1), (0, 1), (-1, 0), (1, 0)]

# Q2 columns in the top row of the dummy ring, from the centre column, so that every count keeps
# the centroid of Q2 above Q0
Q2_ODD = [0, -1, 1, -2, 2]
Q2_EVEN = [-1, 1, -2, 2]


@dataclass(frozen=True)
class Unit:
    name: str
    column: int
    row: int
    role: str  # q0, q1, q2 or dummy

    @property
    def emitter(self) -> str:
        return {"q0": "e0", "q1": "e1", "q2": "e2", "dummy": "vss"}[self.role]


@dataclass(frozen=True)
class PnpArray:
    ratio: int = 8
    dummy_ring: bool = True
    ring_gap: float = 0.4
    ring_width: float = 0.5
    q2_units: int = 0

    def __post_init__(self):
        if not 1 <= self.ratio <= 8:
            raise ValueError(f"ratio {self.ratio} is outside 1 to 8")
        if not 0 <= self.q2_units <= len(Q2_ODD):
            raise ValueError(f"{self.q2_units} Q2 units is outside 0 to {len(Q2_ODD)}")
        if self.q2_units and not self.dummy_ring:
            raise ValueError("Q2 takes places of the dummy ring, so it needs dummy_ring")
        if round(BASE_INSET + self.ring_gap, 6) < 1.0:
            raise ValueError(f"ring gap {self.ring_gap} um puts the guard ring under 1 um from a base")

    @property
    def name(self) -> str:
        name = f"pnp_array_r{self.ratio}"
        if self.q2_units:
            name += f"_q2_{self.q2_units}"
        return name + ("_dummy" if self.dummy_ring else "")

    @property
    def ports(self) -> tuple[str, ...]:
        return ("e0", "e1", "e2", "vss") if self.q2_units else ("e0", "e1", "vss")

    @property
    def size(self) -> int:
        return 5 if self.dummy_ring else 3

    @property
    def centre(self) -> int:
        return self.size // 2

    def q2_places(self) -> list[tuple[int, int]]:
        order = Q2_ODD if self.q2_units % 2 else Q2_EVEN
        columns = sorted(self.centre + offset for offset in order[: self.q2_units])
        return [(column, self.size - 1) for column in columns]

    def units(self) -> list[Unit]:
        centre = self.centre
        active = {(centre + dx, centre + dy) for dx, dy in Q1_ORDER[: self.ratio]}
        units = [Unit("xq0", centre, centre, "q0")]
        for index, (dx, dy) in enumerate(Q1_ORDER):
            place = (centre + dx, centre + dy)
            if place in active:
                units.append(Unit(f"xq1_{index}", *place, "q1"))
        q2_places = self.q2_places()
        for index, place in enumerate(q2_places):
            units.append(Unit(f"xq2_{index}", *place, "q2"))
        dummies = 0
        for row in range(self.size):
            for column in range(self.size):
                if (column, row) == (centre, centre) or (column, row) in active or (column, row) in q2_places:
                    continue
                units.append(Unit(f"xdummy_{dummies}", column, row, "dummy"))
                dummies += 1
        return units

    @property
    def guard_ring(self) -> GuardRing:
        span = self.size * PITCH
        inner = Rect(-self.ring_gap, -self.ring_gap, span + self.ring_gap, span + self.ring_gap)
        return GuardRing(inner, width=self.ring_width, kind="p", net="vss")

    @property
    def outline(self) -> Rect:
        ring = self.guard_ring
        outer, extent = ring.outer, ring.extent
        return Rect(extent.x0, min(extent.y0, outer.y0 - STUB), extent.x1, max(extent.y1, outer.y1 + STUB))

    @property
    def e0_lane(self) -> Rect:
        """metal2 from the Q0 emitter's via up past the guard ring."""
        centre = self.centre * PITCH
        return Rect(centre + Q0_LANE[0], centre + Q0_VIA1.y0 - 0.05, centre + Q0_LANE[1],
                    self.guard_ring.outer.y1 + STUB)

    @property
    def e1_bus(self) -> Rect:
        """Span of the metal3 square that joins the Q1 emitters around Q0."""
        low, high = (self.centre - 1) * PITCH, (self.centre + 1) * PITCH
        return Rect(low + BUS_LANE[0], low + BUS_ROW[0], high + BUS_LANE[1], high + BUS_ROW[1])

    @property
    def e1_stub(self) -> Rect:
        """metal3 from the bus down past the guard ring."""
        low = (self.centre - 1) * PITCH
        return Rect(low + BUS_LANE[0], self.guard_ring.outer.y0 - STUB, low + BUS_LANE[1], low + BUS_ROW[1])

    @property
    def e2_bar(self) -> Rect:
        """Span of the metal3 bar that joins the Q2 emitters along the top row."""
        places = self.q2_places()
        row = places[0][1] * PITCH
        return Rect(places[0][0] * PITCH + BUS_LANE[0], row + BUS_ROW[0],
                    places[-1][0] * PITCH + BUS_LANE[1], row + BUS_ROW[1])

    @property
    def e2_stub(self) -> Rect:
        """metal3 from the bar up past the guard ring, over the Q2 unit nearest the centre."""
        column = min((column for column, _ in self.q2_places()), key=lambda column: abs(column - self.centre))
        return Rect(column * PITCH + BUS_LANE[0], self.e2_bar.y0, column * PITCH + BUS_LANE[1],
                    self.guard_ring.outer.y1 + STUB)

    def spice(self) -> str:
        return render("pnp_array.spice.j2", array=self, device=DEVICE)

    def magic_tcl(self) -> str:
        return self.script().text()

    def script(self) -> Script:
        script = Script()
        units = self.units()
        ring = self.guard_ring

        script.comment("Place units")
        for unit in units:
            script.place(DEVICE, unit.name, unit.column * PITCH, unit.row * PITCH)

        # Units abut with 0.26 um between their collector taps, under the 0.27 um tap
        # spacing, so the gaps are filled and the collector rings merge
        script.comment("Merge collector rings")
        span = self.size * PITCH
        for line in range(1, self.size):
            script.paint("ptap", Rect(line * PITCH - SEAM, COLLECTOR_EDGE, line * PITCH + SEAM, span - COLLECTOR_EDGE))
            script.paint("ptap", Rect(COLLECTOR_EDGE, line * PITCH - SEAM, span - COLLECTOR_EDGE, line * PITCH + SEAM))

        script.comment("Tie bases and collectors")
        for unit in units:
            dx, dy = unit.column * PITCH, unit.row * PITCH
            script.paint("viali", COLLECTOR_LEFT.moved(dx, dy))
            script.paint("viali", BASE_LEFT.moved(dx, dy))
            script.paint("viali", COLLECTOR_BOTTOM.moved(dx, dy))
            script.paint("metal1", STRAP.moved(dx, dy))
            if unit.row == self.size - 1:
                script.paint("viali", COLLECTOR_TOP.moved(dx, dy))

        script.comment("Join collector rails to the guard ring")
        outer = ring.outer
        for row in range(self.size):
            rail = COLLECTOR_BOTTOM.moved(0, row * PITCH)
            script.paint("metal1", Rect(outer.x0, rail.y0, outer.x1, rail.y1))
        top = COLLECTOR_TOP.moved(0, (self.size - 1) * PITCH)
        script.paint("metal1", Rect(outer.x0, top.y0, outer.x1, top.y1))

        script.comment("Short dummy emitters")
        for unit in units:
            if unit.role == "dummy":
                script.paint("metal1", DUMMY_SHORT.moved(unit.column * PITCH, unit.row * PITCH))

        script.comment("Guard ring")
        script.extend(ring.script())

        script.comment("Route e1 on metal3")
        low, high = (self.centre - 1) * PITCH, (self.centre + 1) * PITCH
        for unit in units:
            if unit.role == "q1":
                dx, dy = unit.column * PITCH, unit.row * PITCH
                script.paint("metal2", Q1_PATCH.moved(dx, dy))
                script.paint("via1", Q1_VIA1.moved(dx, dy))
                script.paint("via2", Q1_VIA2.moved(dx, dy))
        for row in (low, high):
            script.paint("metal3", Rect(low + BUS_LANE[0], row + BUS_ROW[0], high + BUS_LANE[1], row + BUS_ROW[1]))
        for column in (low, high):
            script.paint("metal3", Rect(column + BUS_LANE[0], low + BUS_ROW[0], column + BUS_LANE[1], high + BUS_ROW[1]))
        e1_stub = self.e1_stub
        script.paint("metal3", e1_stub)

        if self.q2_units:
            script.comment("Route e2 on metal3")
            for unit in units:
                if unit.role == "q2":
                    dx, dy = unit.column * PITCH, unit.row * PITCH
                    script.paint("metal2", Q1_PATCH.moved(dx, dy))
                    script.paint("via1", Q1_VIA1.moved(dx, dy))
                    script.paint("via2", Q1_VIA2.moved(dx, dy))
            script.paint("metal3", self.e2_bar)
            script.paint("metal3", self.e2_stub)

        script.comment("Route e0 on metal2")
        centre = self.centre * PITCH
        script.paint("metal2", self.e0_lane)
        script.paint("via1", Q0_VIA1.moved(centre, centre))

        script.comment("Label ports")
        script.port("e0", "metal2", Rect(centre + Q0_LANE[0], outer.y1 + STUB - 0.5,
                                         centre + Q0_LANE[1], outer.y1 + STUB), 1)
        script.port("e1", "metal3", Rect(e1_stub.x0, e1_stub.y0, e1_stub.x1, e1_stub.y0 + 0.5), 2)
        if self.q2_units:
            e2_stub = self.e2_stub
            script.port("e2", "metal3", Rect(e2_stub.x0, e2_stub.y1 - 0.5, e2_stub.x1, e2_stub.y1), 3)
        bottom = ring.sides()[0]
        script.port("vss", "metal1", Rect(bottom.x0 + 0.5, bottom.y0, bottom.x0 + 1.5, bottom.y1),
                    self.ports.index("vss") + 1)
        return script
