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



@dataclass(frozen=True)
class Strip:
    name: str
    slot: int
    role: str  # r1, r2 or dummy
    ends: tuple[str, str]  # bottom and top nets


@dataclass(frozen=True)
class ResistorArray:
    width: float = 1.41
    length: float = 20.0
    r1_units: int = 3
    r2_units: int = 8
    ring_gap: float = 0.5
    ring_width: float = 0.5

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
        # the ring refuses a width with no room for its contacts
        self.guard_ring

    @property
    def device(self) -> str:
        return DEVICES[self.width]

    @property
    def name(self) -> str:
        return f"resistor_array_w{number(self.width)}_l{number(self.length)}_r{self.r1_units}_r{self.r2_units}"

    @property
    def pitch(self) -> float:
        marker = max(self.width + 2 * MARKER_GROWTH, MARKER_WIDTH)
        return round(marker + MARKER_SPACING, 3)

    @property
    def strip_height(self) -> float:
        return round(self.length + 2 * END_LENGTH, 3)

    @property
    def slots(self) -> int:
        return self.r1_units + self.r2_units

    def r1_slots(self) -> list[int]:
        """Slots of R1, spread evenly and mirrored about the centre."""
        slots, count = self.slots, self.r1_units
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

    def strips(self) -> list[Strip]:
        """Every strip from left to right, with the nets at its bottom and top ends."""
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
        return Rect(0, -BAND[1], right, self.strip_height + BAND[1])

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

    def pad(self, strip: Strip, end: int) -> Rect:
        """metal1 that every kit unit has over one end (0 bottom, 1 top)."""
        x = strip.slot * self.pitch
        inset, low, high = PAD_METAL
        if end == 0:
            return Rect(x + inset, low, x + self.width - inset, high)
        return Rect(x + inset, self.strip_height - high, x + self.width - inset, self.strip_height - low)

    def band(self, end: int) -> tuple[float, float]:
        if end == 0:
            return -BAND[1], -BAND[0]
        return self.strip_height + BAND[0], self.strip_height + BAND[1]

    def drop(self, strip: Strip, end: int, layer: str) -> Rect:
        """Wire from one end of a strip into its routing band."""
        low, high = self.band(end)
        if layer == "metal1":
            pad = self.pad(strip, end)
            return Rect(pad.x0, low, pad.x1, pad.y1) if end == 0 else Rect(pad.x0, pad.y0, pad.x1, high)
        x, top = strip.slot * self.pitch, self.strip_height
        if end == 0:
            return Rect(x, low, x + self.width, PAD_REACH)
        return Rect(x, top - PAD_REACH, x + self.width, high)

    def terminals(self) -> list[tuple[str, int, Rect, Rect, Rect]]:
        """Each end of R1 and R2: its net, end (0 bottom, 1 top), via1, metal2 stub and port label."""
        outer = self.guard_ring.outer
        top = self.strip_height
        found = []
        for strip in self.strips():
            for end in (0, 1):
                net = strip.ends[end]
                if strip.role == "dummy" or net not in (f"{strip.role}a", f"{strip.role}b"):
                    continue
                x = strip.slot * self.pitch + self.width / 2
                if end == 0:
                    via = Rect(x - 0.25, VIA_SPAN[0], x + 0.25, VIA_SPAN[1])
                    stub = Rect(x - STUB_HALF, outer.y0 - STUB, x + STUB_HALF, via.y1 + 0.05)
                    label = Rect(stub.x0, stub.y0, stub.x1, stub.y0 + 0.5)
                else:
                    via = Rect(x - 0.25, top - VIA_SPAN[1], x + 0.25, top - VIA_SPAN[0])
                    stub = Rect(x - STUB_HALF, via.y0 - 0.05, x + STUB_HALF, outer.y1 + STUB)
                    label = Rect(stub.x0, stub.y1 - 0.5, stub.x1, stub.y1)
                found.append((net, end, via, stub, label))
        return found

    def script(self) -> Script:
        script = Script()
        strips = self.strips()
        ring = self.guard_ring
        width = self.width

        script.comment("Place strips")
        for strip in strips:
            script.place(self.device, strip.name, strip.slot * self.pitch, 0, l=f"{self.length:g}", guard=0)

        script.comment("Tie dummies to the guard ring")
        for strip in strips:
            if strip.role != "dummy":
                continue
            for end in (0, 1):
                pad = self.pad(strip, end)
                if strip.slot == 0:
                    script.paint("metal1", Rect(ring.inner.x0 - 0.1, pad.y0, pad.x1, pad.y1))
                else:
                    script.paint("metal1", Rect(pad.x0, pad.y0, ring.inner.x1 + 0.1, pad.y1))

        # R1 and R2 cross in the bands, so each chain keeps to its own layer
        script.comment("Join R1 on metal1 and R2 on li1")
        for role, layer in (("r1", "metal1"), ("r2", "locali")):
            chain = [strip for strip in strips if strip.role == role]
            for end in (0, 1):
                low, high = self.band(end)
                for strip in chain:
                    net = strip.ends[end]
                    if net in (f"{role}a", f"{role}b"):
                        continue
                    script.paint(layer, self.drop(strip, end, layer))
                    partner = next(other for other in chain if other is not strip and other.ends[end] == net)
                    if partner.slot > strip.slot:
                        right = partner.slot * self.pitch + width
                        script.paint(layer, Rect(strip.slot * self.pitch, low, right, high))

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
