"""Matched resistor array"""

from __future__ import annotations

import math
from dataclasses import dataclass
from fractions import Fraction

from aberset.magic import GRID, Rect, Script, number
from aberset.primitives.guard_ring import GuardRing
from aberset.templates import render

# kit devices by unit width in um
DEVICES = {
    0.35: "sky130_fd_pr__res_xhigh_po_0p35",
    0.69: "sky130_fd_pr__res_xhigh_po_0p69",
    1.41: "sky130_fd_pr__res_xhigh_po_1p41",
    2.85: "sky130_fd_pr__res_xhigh_po_2p85",
    5.73: "sky130_fd_pr__res_xhigh_po_5p73",
}

# unit strip, measured on the kit's generated layout
END_LENGTH = 2.08        # poly added at each end beyond half of l
PAD_METAL = (0.05, 0.06, 2.105)  # metal1 inset from the sides, then its span from the strip's end
PAD_REACH = 0.5          # li1 wires overlap the end's li1 this far
MARKER_GROWTH = 0.2      # urpm past the poly
MARKER_WIDTH = 1.27      # urpm.1a
MARKER_SPACING = 0.84    # urpm.2

# resistor poly to the ring's tap (poly.9)
MIN_RING_GAP = 0.48

# routing band past each end of the strips, with li1 for R2 and metal1 for R1
BAND = (0.4, 1.1)

# terminal via and metal2 stub
VIA_SPAN = (0.8, 1.3)
STUB_HALF = 0.3

# port stubs reach this far past the guard ring
STUB = 1.0

# units in either chain
MAX_UNITS = 64

# folded rows, the space between them, and the band there that joins the rows
ROWS = (1, 2)
ROW_SPACE = 3.8
JOIN_BAND = (1.5, 2.2)


def spread(slots: int, count: int) -> list[int]:
    """Places of count units among slots, spread evenly and mirrored about the centre."""
    centre = Fraction(slots - 1, 2)
    places = []
    for index in range(count):
        ideal = Fraction(2 * index + 1, 2) * slots / count - Fraction(1, 2)
        place = math.floor(ideal)
        # round to the nearer slot, and a tie towards the centre so that the places stay mirrored
        if ideal - place > Fraction(1, 2) or (ideal - place == Fraction(1, 2) and ideal < centre):
            place += 1
        places.append(place)
    return places


@dataclass(frozen=True)
class Strip:
    name: str
    slot: int
    role: str  # r1, r2 or dummy
    ends: tuple[str, str]  # bottom and top nets
    row: int = 0


@dataclass(frozen=True)
class ResistorArray:
    width: float = 1.41
    length: float = 20.0
    r1_units: int = 3
    r2_units: int = 8
    ring_gap: float = 0.5
    ring_width: float = 0.5
    rows: int = 1

    def __post_init__(self):
        if self.width not in DEVICES:
            raise ValueError(f"width {self.width} um is none of the kit's xhigh_po widths {sorted(DEVICES)}")
        if self.length < 0.5:
            raise ValueError(f"length {self.length} um is under the kit's 0.5 um")
        # the generator centres the body, so half the drawn length must land on the grid
        if abs(self.length * 100 - round(self.length * 100)) > 1e-6:
            raise ValueError(f"length {self.length} um is not a multiple of 0.01 um")
        for chain, units in (("R1", self.r1_units), ("R2", self.r2_units)):
            if not 1 <= units <= MAX_UNITS:
                raise ValueError(f"{chain} has {units} units, outside 1 to {MAX_UNITS}")
        if round(self.ring_gap, 6) < MIN_RING_GAP:
            raise ValueError(f"ring gap {self.ring_gap} um is under {MIN_RING_GAP} um")
        if abs(self.ring_gap / GRID - round(self.ring_gap / GRID)) > 1e-6:
            raise ValueError(f"ring gap {self.ring_gap} um is off the {GRID} um grid")
        if self.rows not in ROWS:
            raise ValueError(f"{self.rows} rows is none of {list(ROWS)}")
        if self.rows > 1:
            self.split()
        # the ring refuses a width with no room for its contacts
        self.guard_ring

    @property
    def device(self) -> str:
        return DEVICES[self.width]

    @property
    def name(self) -> str:
        name = f"resistor_array_w{number(self.width)}_l{number(self.length)}_r{self.r1_units}_r{self.r2_units}"
        return name + (f"_rows{self.rows}" if self.rows != 1 else "")

    @property
    def pitch(self) -> float:
        marker = max(self.width + 2 * MARKER_GROWTH, MARKER_WIDTH)
        return round(marker + MARKER_SPACING, 3)

    @property
    def strip_height(self) -> float:
        return round(self.length + 2 * END_LENGTH, 3)

    @property
    def slots(self) -> int:
        """Active strips of the longest row."""
        if self.rows == 1:
            return self.r1_units + self.r2_units
        return max(r1 + r2 for r1, r2 in self.split())

    @property
    def row_pitch(self) -> float:
        return round(self.strip_height + ROW_SPACE, 3)

    def split(self) -> list[tuple[int, int]]:
        """R1 and R2 units of the bottom and the top row.

        R1 goes half to each row, the odd unit to the bottom. R2 is cut so that no row holds odd counts of
        both chains, which keeps each row mirrored about the array's centre, and so that the rows differ by
        an even count, which gives both ends of a row the same dummies.
        """
        r1 = (self.r1_units + 1) // 2, self.r1_units // 2
        if min(r1) < 1 or self.r2_units < 2:
            raise ValueError(f"R1 of {self.r1_units} and R2 of {self.r2_units} units cannot fill two rows")
        found = []
        for bottom in range(1, self.r2_units):
            r2 = bottom, self.r2_units - bottom
            lengths = [a + b for a, b in zip(r1, r2)]
            if any(a % 2 and b % 2 for a, b in zip(r1, r2)) or (lengths[0] - lengths[1]) % 2:
                continue
            found.append((abs(lengths[0] - lengths[1]), -bottom, [(r1[0], r2[0]), (r1[1], r2[1])]))
        if not found:
            raise ValueError(f"R1 of {self.r1_units} and R2 of {self.r2_units} units leave no two mirrored rows")
        return min(found)[2]

    def r1_slots(self) -> list[int]:
        """Slots of R1, spread evenly and mirrored about the centre."""
        return spread(self.slots, self.r1_units)

    def strips(self) -> list[Strip]:
        """Every strip from left to right, with the nets at its bottom and top ends."""
        if self.rows > 1:
            return self.folded_strips()
        r1 = set(self.r1_slots())
        order = {"r1": [], "r2": []}
        for slot in range(self.slots):
            order["r1" if slot in r1 else "r2"].append(slot)

        ends = {}
        for role, slots in order.items():
            count = len(slots)
            nets = [f"{role}a"] + [f"{role}_{index}" for index in range(1, count)] + [f"{role}b"]
            for index, slot in enumerate(slots):
                # chains run up the first strip, down the next, and so on
                enter, leave = nets[index], nets[index + 1]
                ends[slot] = (role, index, (enter, leave) if index % 2 == 0 else (leave, enter))

        strips = [Strip("xdummy_0", 0, "dummy", ("vss", "vss"))]
        for slot in range(self.slots):
            role, index, nets = ends[slot]
            strips.append(Strip(f"x{role}_{index}", slot + 1, role, nets))
        strips.append(Strip("xdummy_1", self.slots + 1, "dummy", ("vss", "vss")))
        return strips

    def folded_strips(self) -> list[Strip]:
        """Strips of both rows, bottom row first and each row from left to right.

        Each chain runs left to right along the bottom row, crosses to the top row from the top end of its
        last strip there, and runs right to left along the top row.
        """
        widest = self.slots
        orders = []
        for r1, r2 in self.split():
            places = set(spread(r1 + r2, r1))
            orders.append(["r1" if place in places else "r2" for place in range(r1 + r2)])

        found = []
        for role in ("r1", "r2"):
            count = sum(order.count(role) for order in orders)
            nets = [f"{role}a"] + [f"{role}_{index}" for index in range(1, count)] + [f"{role}b"]
            index = 0
            for row, order in enumerate(orders):
                first = (widest - len(order)) // 2 + 1
                places = [place for place, name in enumerate(order) if name == role]
                if row:
                    places.reverse()
                for position, place in enumerate(places):
                    if row == 0:
                        upward = (len(places) - 1 - position) % 2 == 0
                    else:
                        upward = position % 2 == 0
                    enter, leave = nets[index], nets[index + 1]
                    found.append(Strip(f"x{role}_{index}", first + place, role,
                                       (enter, leave) if upward else (leave, enter), row))
                    index += 1

        # fill both rows out to the same width
        places = []
        for row, order in enumerate(orders):
            ends = (widest - len(order)) // 2 + 1
            places += [(row, slot) for slot in [*range(ends), *range(widest + 2 - ends, widest + 2)]]
        for index, (row, slot) in enumerate(places):
            found.append(Strip(f"xdummy_{index}", slot, "dummy", ("vss", "vss"), row))
        return sorted(found, key=lambda strip: (strip.row, strip.slot))

    def centroid(self, role: str) -> float:
        slots = [strip.slot for strip in self.strips() if strip.role == role]
        return sum(slots) / len(slots)

    @property
    def centre(self) -> float:
        return (self.slots + 1) / 2

    @property
    def core(self) -> Rect:
        """Strips and their routing bands, in um."""
        right = (self.slots + 1) * self.pitch + self.width
        if self.rows == 1:
            return Rect(0, -BAND[1], right, self.strip_height + BAND[1])
        return Rect(0, -BAND[1], right, round(self.lift(self.rows - 1) + self.strip_height + BAND[1], 3))

    @property
    def guard_ring(self) -> GuardRing:
        return GuardRing(self.core.grown(self.ring_gap), width=self.ring_width, kind="p", net="vss")

    @property
    def outline(self) -> Rect:
        extent = self.guard_ring.extent
        # stubs leave the ring only on the ends that carry a port
        stubs = [stub for _, _, _, stub, _ in self.terminals()]
        return Rect(extent.x0, min([extent.y0] + [stub.y0 for stub in stubs]),
                    extent.x1, max([extent.y1] + [stub.y1 for stub in stubs]))

    def spice(self) -> str:
        return render("resistor_array.spice.j2", array=self, device=self.device, length=f"{self.length:g}")

    def magic_tcl(self) -> str:
        return self.script().text()

    def lift(self, row: int) -> float:
        """Height of a row's strips above the bottom row's."""
        return round(row * self.row_pitch, 3) if row else 0.0

    def pad(self, strip: Strip, end: int) -> Rect:
        """metal1 that every kit unit has over one end (0 bottom, 1 top)."""
        x = strip.slot * self.pitch
        inset, low, high = PAD_METAL
        if end == 0:
            found = Rect(x + inset, low, x + self.width - inset, high)
        else:
            found = Rect(x + inset, self.strip_height - high, x + self.width - inset, self.strip_height - low)
        return found.moved(0, self.lift(strip.row)) if strip.row else found

    def band(self, end: int, row: int = 0) -> tuple[float, float]:
        if end == 0:
            low, high = -BAND[1], -BAND[0]
        else:
            low, high = self.strip_height + BAND[0], self.strip_height + BAND[1]
        if row:
            return round(low + self.lift(row), 3), round(high + self.lift(row), 3)
        return low, high

    @property
    def join_band(self) -> tuple[float, float]:
        """Band between the rows that carries each chain from the bottom row to the top."""
        return round(self.strip_height + JOIN_BAND[0], 3), round(self.strip_height + JOIN_BAND[1], 3)

    def drop(self, strip: Strip, end: int, layer: str, band: tuple[float, float] | None = None) -> Rect:
        """Wire from one end of a strip into its routing band, or into the band given."""
        low, high = band or self.band(end, strip.row)
        if layer == "metal1":
            pad = self.pad(strip, end)
            return Rect(pad.x0, low, pad.x1, pad.y1) if end == 0 else Rect(pad.x0, pad.y0, pad.x1, high)
        x, base, top = strip.slot * self.pitch, self.lift(strip.row), self.lift(strip.row) + self.strip_height
        if end == 0:
            return Rect(x, low, x + self.width, base + PAD_REACH)
        return Rect(x, top - PAD_REACH, x + self.width, high)

    def terminals(self) -> list[tuple[str, int, Rect, Rect, Rect]]:
        """Each end of R1 and R2: its net, the side its stub leaves (0 bottom, 1 top), via1, metal2 stub
        and port label. In two rows the bottom row's ends leave at the bottom and the top row's at the top,
        across the strip when the end lies between the rows."""
        outer = self.guard_ring.outer
        found = []
        for strip in self.strips():
            base = self.lift(strip.row)
            top = base + self.strip_height
            for end in (0, 1):
                net = strip.ends[end]
                if strip.role == "dummy" or net not in (f"{strip.role}a", f"{strip.role}b"):
                    continue
                x = strip.slot * self.pitch + self.width / 2
                if end == 0:
                    via = Rect(x - 0.25, base + VIA_SPAN[0], x + 0.25, base + VIA_SPAN[1])
                else:
                    via = Rect(x - 0.25, top - VIA_SPAN[1], x + 0.25, top - VIA_SPAN[0])
                side = end if self.rows == 1 else strip.row
                if side == 0:
                    stub = Rect(x - STUB_HALF, outer.y0 - STUB, x + STUB_HALF, via.y1 + 0.05)
                    label = Rect(stub.x0, stub.y0, stub.x1, stub.y0 + 0.5)
                else:
                    stub = Rect(x - STUB_HALF, via.y0 - 0.05, x + STUB_HALF, outer.y1 + STUB)
                    label = Rect(stub.x0, stub.y1 - 0.5, stub.x1, stub.y1)
                found.append((net, side, via, stub, label))
        return found

    def script(self) -> Script:
        script = Script()
        strips = self.strips()
        ring = self.guard_ring
        width = self.width

        script.comment("Place strips")
        for strip in strips:
            y = self.lift(strip.row) if strip.row else 0
            script.place(self.device, strip.name, strip.slot * self.pitch, y, l=f"{self.length:g}", guard=0)

        script.comment("Tie dummies to the guard ring")
        for strip in strips:
            if strip.role != "dummy":
                continue
            for end in (0, 1):
                pad = self.pad(strip, end)
                if 2 * strip.slot < self.slots + 1:
                    script.paint("metal1", Rect(ring.inner.x0 - 0.1, pad.y0, pad.x1, pad.y1))
                else:
                    script.paint("metal1", Rect(pad.x0, pad.y0, ring.inner.x1 + 0.1, pad.y1))

        # R1 and R2 cross in the bands, so each chain keeps to its own layer
        script.comment("Join R1 on metal1 and R2 on li1")
        for role, layer in (("r1", "metal1"), ("r2", "locali")):
            chain = [strip for strip in strips if strip.role == role]
            for end in (0, 1):
                for strip in chain:
                    low, high = self.band(end, strip.row)
                    net = strip.ends[end]
                    if net in (f"{role}a", f"{role}b"):
                        continue
                    partner = next((other for other in chain if other is not strip and other.row == strip.row
                                    and other.ends[end] == net), None)
                    if partner is None:
                        continue
                    script.paint(layer, self.drop(strip, end, layer))
                    if partner.slot > strip.slot:
                        right = partner.slot * self.pitch + width
                        script.paint(layer, Rect(strip.slot * self.pitch, low, right, high))

        if self.rows > 1:
            script.comment("Carry each chain up to the top row")
            low, high = self.join_band
            for role, layer in (("r1", "metal1"), ("r2", "locali")):
                chain = [strip for strip in strips if strip.role == role]
                last = next(strip for strip in chain if strip.row == 0 and
                            any(other.row == 1 and other.ends[0] == strip.ends[1] for other in chain))
                first = next(other for other in chain if other.row == 1 and other.ends[0] == last.ends[1])
                script.paint(layer, self.drop(last, 1, layer, self.join_band))
                script.paint(layer, self.drop(first, 0, layer, self.join_band))
                left, right = sorted((last.slot, first.slot))
                script.paint(layer, Rect(left * self.pitch, low, right * self.pitch + width, high))

        script.comment("Bring terminals out on metal2")
        ports = {}
        for net, _, via, stub, label in self.terminals():
            script.paint("via1", via)
            script.paint("metal2", stub)
            ports[net] = label

        script.comment("Guard ring")
        script.extend(ring.script())

        script.comment("Label ports")
        for index, net in enumerate(("r1a", "r1b", "r2a", "r2b"), start=1):
            script.port(net, "metal2", ports[net], index)
        bottom = ring.sides()[0]
        script.port("vss", "metal1", Rect(bottom.x0 + 0.5, bottom.y0, bottom.x0 + 1.5, bottom.y1), 5)
        return script
