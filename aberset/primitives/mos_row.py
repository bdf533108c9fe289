"""Row of 5 V MOS fingers"""

from __future__ import annotations

import math
from dataclasses import dataclass
from functools import cached_property

from aberset.magic import Rect, Script, number, snap
from aberset.primitives.guard_ring import GuardRing

DEVICES = {
    "p": "sky130_fd_pr__pfet_g5v0d10v5",
    "n": "sky130_fd_pr__nfet_g5v0d10v5",
}

# the kit's models of both devices end at L = 20 um
W_MIN = 0.42
L_MIN = 0.5
L_MAX = 20.0

# a thick-oxide tap keeps 0.37 um from the diffusion of a 5 V device (difftap.15b)
RING_GAP_MIN = 0.4

# finger shapes, measured on the kit's generated layout, from the lower left of the diffusion
DIFF_END = 0.29
STRIP = (0.03, 0.26)
GATE_STRIP_INSET = 0.31

# diffusion's lower left from the corner where gencell places the instance
ORIGIN = {"p": (0.18, 0.31), "n": (0.0, 0.13)}

# gate contact's metal1 above the diffusion's top edge
GATE_STRIP = {"p": (0.205, 0.435), "n": (0.16, 0.39)}

# diffusion gap between fingers, over the 0.30 um that 5 V diffusion needs
FINGER_GAP = 0.5

# routing
STUB_WIDTH = 0.4
TRACK_WIDTH = 0.4
TRACK_PITCH = 0.8
VIA = 0.3
BOTTOM_CLEAR = 0.5
TOP_CLEAR = 0.4

# port stubs reach this far past the guard ring
STUB = 1.0

# a short track reaches this far past its outer terminals, which leaves a router at least two landings
SHORT_REACH = 0.8

GENERATOR_OPTIONS = "nf 1 guard 0 topc 1 botc 0"



def check_device(kind: str, w: float, l: float) -> None:
    if kind not in DEVICES:
        raise ValueError(f"kind {kind!r} is not p or n")
    if w < W_MIN:
        raise ValueError(f"w {w} um is under the device's {W_MIN} um")
    if not L_MIN <= l <= L_MAX:
        raise ValueError(f"l {l} um is outside {L_MIN} to {L_MAX} um, where the kit has models")


def check_ring(ring_gap: float, ring_width: float) -> None:
    if ring_gap < RING_GAP_MIN:
        raise ValueError(f"ring gap {ring_gap} um is under {RING_GAP_MIN} um")
    GuardRing(Rect(0, 0, 1, 1), width=ring_width)


def check_row(dummies: int, series: int, ring_gap: float, ring_width: float) -> None:
    if dummies < 0:
        raise ValueError(f"{dummies} dummies at each end is negative")
    if series < 1:
        raise ValueError(f"{series} gates in series is under 1")
    check_ring(ring_gap, ring_width)


def name_options(dummies: int, series: int, ring_gap: float, ring_width: float) -> str:
    """End of a cell name for the values that differ from the defaults."""
    name = ""
    if series != 1:
        name += f"_s{series}"
    if dummies != 1:
        name += f"_d{dummies}"
    if ring_gap != 0.5:
        name += f"_gap{number(ring_gap)}"
    if ring_width != 0.5:
        name += f"_ring{number(ring_width)}"
    return name


@dataclass(frozen=True)
class Finger:
    name: str
    role: str
    drain: str
    gate: str
    source: str
    series: int = 1
    w: float | None = None
    l: float | None = None

    @property
    def dummy(self) -> bool:
        return self.role == "dummy"

    @property
    def diode(self) -> bool:
        return not self.dummy and self.drain == self.gate

    def inner(self, index: int) -> str:
        """Node between the gates index - 1 and index, counted from the drain."""
        return f"{self.name.removeprefix('x')}_n{index}"

    def devices(self) -> list["Finger"]:
        """Kit instances of the finger, drain side first, each a gate of its own."""
        if self.series == 1:
            return [self]
        nodes = [self.drain, *(self.inner(index) for index in range(1, self.series)), self.source]
        return [Finger(f"{self.name}_{index}", self.role, nodes[index], self.gate, nodes[index + 1],
                       w=self.w, l=self.l)
                for index in range(self.series)]


def shifted(rect: Rect, dx: float, dy: float) -> Rect:
    """The rectangle moved, or itself when there is no move, so that a lone row's Tcl keeps its numbers."""
    return rect.moved(dx, dy) if dx or dy else rect


def dummy_finger(index: int, bulk: str) -> Finger:
    return Finger(f"xdummy_{index}", "dummy", bulk, bulk, bulk)


def with_dummies(active: list[Finger], dummies: int, bulk: str) -> list[Finger]:
    left = [dummy_finger(index, bulk) for index in range(dummies)]
    right = [dummy_finger(dummies + index, bulk) for index in range(dummies)]
    return left + active + right


class RowCell:
    """What a cell drawn as one row of fingers shares: its device, ring and outline."""

    @property
    def device(self) -> str:
        return DEVICES[self.kind]

    @property
    def guard_ring(self) -> GuardRing:
        return self.row.guard_ring

    @property
    def outline(self) -> Rect:
        return self.row.outline


@dataclass(frozen=True)
class Row:
    kind: str
    w: float
    l: float
    fingers: tuple[Finger, ...]
    ports: tuple[str, ...]
    bulk: str = "bulk"
    ring_gap: float = 0.5
    ring_width: float = 0.5
    short_tracks: bool = False

    @property
    def device(self) -> str:
        return DEVICES[self.kind]

    @cached_property
    def devices(self) -> list[Finger]:
        """Every kit instance in the row, left to right."""
        return [device for finger in self.fingers for device in finger.devices()]

    @property
    def diff_length(self) -> float:
        return self.l + 2 * DIFF_END

    def width(self, index: int) -> float:
        device = self.devices[index]
        return self.w if device.w is None else device.w

    def length(self, index: int) -> float:
        device = self.devices[index]
        return self.l if device.l is None else device.l

    def diffusion(self, index: int) -> float:
        return self.length(index) + 2 * DIFF_END

    @cached_property
    def lefts(self) -> list[float]:
        edges, left = [], 0.0
        for index in range(len(self.devices)):
            edges.append(round(left, 6))
            left += self.diffusion(index) + FINGER_GAP
        return edges

    def left(self, index: int) -> float:
        return self.lefts[index]

    def drain_centre(self, index: int) -> float:
        return self.left(index) + (STRIP[0] + STRIP[1]) / 2

    def source_centre(self, index: int) -> float:
        return self.left(index) + self.diffusion(index) - (STRIP[0] + STRIP[1]) / 2

    def gate_centre(self, index: int) -> float:
        return self.left(index) + DIFF_END + self.length(index) / 2

    @property
    def widest(self) -> float:
        return max(self.width(index) for index in range(len(self.devices)))

    def gate_strip_of(self, index: int) -> tuple[float, float]:
        bottom, top = GATE_STRIP[self.kind]
        return self.width(index) + bottom, self.width(index) + top

    @property
    def gate_strip(self) -> tuple[float, float]:
        bottom, top = GATE_STRIP[self.kind]
        return self.widest + bottom, self.widest + top

    @property
    def bottom_nets(self) -> list[str]:
        nets = set()
        for device in self.devices:
            if device.dummy:
                continue
            nets.add(device.source)
            if not device.diode:
                nets.add(device.drain)
        return [port for port in self.ports if port in nets]

    @property
    def top_nets(self) -> list[str]:
        nets = {finger.gate for finger in self.fingers if not finger.dummy}
        return [port for port in self.ports if port in nets]

    def bottom_track(self, net: str) -> float:
        index = self.bottom_nets.index(net)
        return -(BOTTOM_CLEAR + TRACK_WIDTH / 2 + index * TRACK_PITCH)

    @property
    def top_base(self) -> float:
        """Centre of the lowest gate track, on the bottom tracks' pitch so that a router's grid meets both."""
        lowest = self.gate_strip[1] + TOP_CLEAR + TRACK_WIDTH / 2
        steps = math.ceil(round((lowest - self.bottom_track(self.bottom_nets[0])) / TRACK_PITCH, 6))
        return round(self.bottom_track(self.bottom_nets[0]) + steps * TRACK_PITCH, 6)

    def top_track(self, net: str) -> float:
        index = self.top_nets.index(net)
        return self.top_base + index * TRACK_PITCH

    @property
    def guard_ring(self) -> GuardRing:
        lowest = min(self.bottom_track(net) for net in self.bottom_nets) - TRACK_WIDTH / 2
        highest = max(self.top_track(net) for net in self.top_nets) + TRACK_WIDTH / 2
        right = self.left(len(self.devices) - 1) + self.diffusion(len(self.devices) - 1)
        inner = Rect(-self.ring_gap, lowest - self.ring_gap, right + self.ring_gap, highest + self.ring_gap)
        # a p device sits in an n-well, so its ring is an n-tap
        ring_kind = "n" if self.kind == "p" else "p"
        return GuardRing(inner, width=self.ring_width, kind=ring_kind, net=self.bulk, thick_oxide=True)

    @property
    def outline(self) -> Rect:
        ring = self.guard_ring
        extent = ring.extent
        # short tracks stay inside the ring, so only full tracks have stubs past it
        left = extent.x0 if self.short_tracks else min(extent.x0, ring.outer.x0 - STUB)
        return Rect(left, extent.y0, extent.x1, extent.y1)

    def active_span(self) -> tuple[float, float]:
        active = [index for index, device in enumerate(self.devices) if not device.dummy]
        return (self.drain_centre(active[0]) - STUB_WIDTH / 2,
                self.source_centre(active[-1]) + STUB_WIDTH / 2)

    def terminals(self, net: str, side: str) -> list[float]:
        """Centres of the drops (bottom) or lifts (top) that meet one net's track."""
        found = []
        for index, device in enumerate(self.devices):
            if device.dummy:
                continue
            if side == "top":
                if device.gate == net:
                    found.append(self.gate_centre(index))
                continue
            if device.source == net:
                found.append(self.source_centre(index))
            if device.drain == net and not device.diode:
                found.append(self.drain_centre(index))
        return found

    def track_span(self, net: str, side: str) -> tuple[float, float]:
        """Ends of a track: from the stub left of the ring to the last active device, or, for short
        tracks, just past the net's own terminals, so that unrelated nets do not run side by side."""
        if not self.short_tracks:
            return self.guard_ring.outer.x0 - STUB, self.active_span()[1]
        centres = self.terminals(net, side)
        return min(centres) - SHORT_REACH, max(centres) + SHORT_REACH

    # Drawing steps, each shifted by dx and dy so that a stack of rows can reuse them

    def place_gates(self, script: Script, dx: float = 0.0, dy: float = 0.0) -> None:
        origin_x, origin_y = ORIGIN[self.kind]
        for index, device in enumerate(self.devices):
            x, y = snap(self.left(index) - origin_x + dx), snap(-origin_y + dy)
            # gencell puts the instance's lower left corner on the box, which must exist first
            script.lines.append(f"box {x:.3f}um {y:.3f}um {x:.3f}um {y:.3f}um")
            script.lines.append(f"magic::gencell sky130::{self.device} {device.name} "
                                f"w {self.width(index):g} l {self.length(index):g} {GENERATOR_OPTIONS}")

    def join_diodes(self, script: Script, dx: float = 0.0, dy: float = 0.0, dummies: bool = False) -> None:
        for index, device in enumerate(self.devices):
            if device.diode or (dummies and device.dummy):
                left = self.left(index)
                script.paint("metal1", shifted(Rect(left + STRIP[0], max(0, self.width(index) - 0.2),
                                                    left + GATE_STRIP_INSET + 0.14, self.gate_strip_of(index)[1]),
                                               dx, dy))

    def join_series(self, script: Script, dx: float = 0.0, dy: float = 0.0) -> None:
        devices = self.devices
        for index, (device, following) in enumerate(zip(devices, devices[1:])):
            if device.dummy or device.source != following.drain:
                continue
            right_strip = self.left(index) + self.diffusion(index) - STRIP[1]
            left_strip = self.left(index + 1) + STRIP[1]
            script.paint("metal1", shifted(Rect(right_strip, 0, left_strip,
                                                min(self.width(index), self.width(index + 1))), dx, dy))

    def drop(self, script: Script, dx: float = 0.0, dy: float = 0.0) -> None:
        half = STUB_WIDTH / 2
        for index, device in enumerate(self.devices):
            if device.dummy:
                continue
            ends = [(self.source_centre(index), device.source)]
            if not device.diode:
                ends.append((self.drain_centre(index), device.drain))
            for centre, net in ends:
                if net not in self.ports:
                    continue
                track = self.bottom_track(net)
                script.paint("metal1", shifted(Rect(centre - half, track - TRACK_WIDTH / 2, centre + half, 0), dx, dy))
                script.paint("via1", shifted(Rect(centre - VIA / 2, track - VIA / 2, centre + VIA / 2,
                                                  track + VIA / 2), dx, dy))

    def lift(self, script: Script, dx: float = 0.0, dy: float = 0.0) -> None:
        half = STUB_WIDTH / 2
        for index, device in enumerate(self.devices):
            if device.dummy:
                continue
            centre, track = self.gate_centre(index), self.top_track(device.gate)
            script.paint("metal1", shifted(Rect(centre - half, self.gate_strip_of(index)[0], centre + half,
                                                track + TRACK_WIDTH / 2), dx, dy))
            script.paint("via1", shifted(Rect(centre - VIA / 2, track - VIA / 2, centre + VIA / 2, track + VIA / 2),
                                         dx, dy))

    def tracks(self) -> list[tuple[str, float, str]]:
        tracks = [(net, self.bottom_track(net), "bottom") for net in self.bottom_nets]
        return tracks + [(net, self.top_track(net), "top") for net in self.top_nets]

    @property
    def span(self) -> float:
        """Length of the row from the left edge of its first diffusion to the right edge of its last."""
        last = len(self.devices) - 1
        return self.left(last) + self.diffusion(last)

    @property
    def below(self) -> float:
        return -min(self.bottom_track(net) for net in self.bottom_nets) + TRACK_WIDTH / 2

    @property
    def above(self) -> float:
        return max(self.top_track(net) for net in self.top_nets) + TRACK_WIDTH / 2

    def script(self) -> Script:
        script = Script()
        ring = self.guard_ring
        inner = ring.inner
        half = STUB_WIDTH / 2

        script.comment("Place gates")
        self.place_gates(script)

        if self.kind == "p":
            script.comment("Fill the n-well")
            script.paint("nwell", inner)

        script.comment("Tie dummies to the guard ring")
        for index, device in enumerate(self.devices):
            if not device.dummy:
                continue
            for centre in (self.drain_centre(index), self.source_centre(index)):
                script.paint("metal1", Rect(centre - half, inner.y0, centre + half, 0))
            centre = self.gate_centre(index)
            script.paint("metal1", Rect(centre - half, self.gate_strip_of(index)[0], centre + half, inner.y1))

        # The drain strip and the gate strip lie 0.05 um apart, so the join covers the corner
        # between them and leaves no notch
        script.comment("Join diode drains to their gates")
        self.join_diodes(script)

        # The bar spans the 0.5 um diffusion gap between the source strip of one gate and the drain
        # strip of the next, level with the strips, so it stays clear of both gate contacts
        script.comment("Join gates in series")
        self.join_series(script)

        script.comment("Drop sources and drains to their tracks")
        self.drop(script)

        script.comment("Lift gates to their tracks")
        self.lift(script)

        script.comment("Draw tracks on metal2")
        tracks = self.tracks()
        for net, track, side in tracks:
            left, right = self.track_span(net, side)
            script.paint("metal2", Rect(left, track - TRACK_WIDTH / 2, right, track + TRACK_WIDTH / 2))

        script.comment("Guard ring")
        script.extend(ring.script())

        script.comment("Label ports")
        for net, track, side in tracks:
            left, _ = self.track_span(net, side)
            label = Rect(left, track - TRACK_WIDTH / 2, left + 0.5, track + TRACK_WIDTH / 2)
            script.port(net, "metal2", label, self.ports.index(net) + 1)
        bottom = ring.sides()[0]
        script.port(self.bulk, "metal1", Rect(bottom.x0 + 0.5, bottom.y0, bottom.x0 + 1.5, bottom.y1),
                    self.ports.index(self.bulk) + 1)
        return script


# rows of a stack keep at least this much between the tracks of one row and those of the next
ROW_GAP = 1.2


@dataclass(frozen=True)
class RowStack:
    """Rows of fingers stacked inside one guard ring, each centred on the same vertical line.

    Every row keeps its own tracks, which run left out of the ring to a metal1 strap for each net.
    Dummies are tied sideways to the ring, because a tie up or down would cross the other rows.
    """

    rows: tuple[Row, ...]
    ports: tuple[str, ...]
    bulk: str = "bulk"
    ring_gap: float = 0.5
    ring_width: float = 0.5

    @cached_property
    def pitch(self) -> float:
        """Distance between the diffusion bottoms of neighbouring rows, on the track pitch."""
        least = max(row.above for row in self.rows) + ROW_GAP + max(row.below for row in self.rows)
        return round(math.ceil(round(least / TRACK_PITCH, 6)) * TRACK_PITCH, 6)

    @cached_property
    def width(self) -> float:
        return max(row.span for row in self.rows)

    def offset(self, index: int) -> tuple[float, float]:
        row = self.rows[index]
        return snap((self.width - row.span) / 2), round(index * self.pitch, 6)

    @property
    def guard_ring(self) -> GuardRing:
        bottom = -self.rows[0].below
        top = (len(self.rows) - 1) * self.pitch + self.rows[-1].above
        inner = Rect(-self.ring_gap, bottom - self.ring_gap, self.width + self.ring_gap, top + self.ring_gap)
        ring_kind = "n" if self.rows[0].kind == "p" else "p"
        return GuardRing(inner, width=self.ring_width, kind=ring_kind, net=self.bulk, thick_oxide=True)

    @cached_property
    def straps(self) -> dict[str, float]:
        """Centre of each net's strap, the first port nearest the ring."""
        used = {net for row in self.rows for net, _, _ in row.tracks()}
        nets = [net for net in self.ports if net in used]
        nearest = self.guard_ring.outer.x0 - STUB + TRACK_WIDTH / 2
        return {net: round(nearest - index * TRACK_PITCH, 6) for index, net in enumerate(nets)}

    def tracks(self) -> list[tuple[str, float, float, float]]:
        """Net, height, left and right end of every track of every row."""
        found = []
        for index, row in enumerate(self.rows):
            dx, dy = self.offset(index)
            for net, track, _ in row.tracks():
                found.append((net, track + dy, self.straps[net] - TRACK_WIDTH / 2, row.active_span()[1] + dx))
        return found

    @property
    def outline(self) -> Rect:
        extent = self.guard_ring.extent
        left = min(self.straps.values()) - TRACK_WIDTH / 2
        return Rect(min(left, extent.x0), extent.y0, extent.x1, extent.y1)

    def script(self) -> Script:
        script = Script()
        ring = self.guard_ring
        inner = ring.inner
        offsets = [self.offset(index) for index in range(len(self.rows))]

        script.comment("Place gates")
        for row, (dx, dy) in zip(self.rows, offsets):
            row.place_gates(script, dx, dy)

        if self.rows[0].kind == "p":
            script.comment("Fill the n-well")
            script.paint("nwell", inner)

        # A bar across the middle of the dummies' diffusion meets their drain and source strips and runs
        # to the side of the ring, and the drain strip joins the gate as in a diode
        script.comment("Tie dummies to the guard ring")
        for row, (dx, dy) in zip(self.rows, offsets):
            row.join_diodes(script, dx, dy, dummies=True)
            dummy = [device.dummy for device in row.devices]
            first = dummy.index(False)
            last = len(dummy) - 1 - dummy[::-1].index(False)
            bottom = row.w / 2 - min(row.w, TRACK_WIDTH) / 2 + dy
            top = bottom + min(row.w, TRACK_WIDTH)
            if first:
                right = row.left(first - 1) + row.diffusion(first - 1) - STRIP[0] + dx
                script.paint("metal1", Rect(inner.x0, bottom, right, top))
            if last < len(dummy) - 1:
                left = row.left(last + 1) + STRIP[0] + dx
                script.paint("metal1", Rect(left, bottom, inner.x1, top))

        script.comment("Join gates in series")
        for row, (dx, dy) in zip(self.rows, offsets):
            row.join_series(script, dx, dy)

        script.comment("Drop sources and drains to their tracks")
        for row, (dx, dy) in zip(self.rows, offsets):
            row.drop(script, dx, dy)

        script.comment("Lift gates to their tracks")
        for row, (dx, dy) in zip(self.rows, offsets):
            row.lift(script, dx, dy)

        script.comment("Draw tracks on metal2")
        tracks = self.tracks()
        for net, track, left, right in tracks:
            script.paint("metal2", Rect(left, track - TRACK_WIDTH / 2, right, track + TRACK_WIDTH / 2))

        script.comment("Join the rows' tracks on metal1 straps")
        half = STUB_WIDTH / 2
        for net, centre in self.straps.items():
            heights = [track for name, track, _, _ in tracks if name == net]
            script.paint("metal1", Rect(centre - half, min(heights) - TRACK_WIDTH / 2,
                                        centre + half, max(heights) + TRACK_WIDTH / 2))
            for height in heights:
                script.paint("via1", Rect(centre - VIA / 2, height - VIA / 2, centre + VIA / 2, height + VIA / 2))

        script.comment("Guard ring")
        script.extend(ring.script())

        script.comment("Label ports")
        for net, centre in self.straps.items():
            track = min(height for name, height, _, _ in tracks if name == net)
            left = centre - TRACK_WIDTH / 2
            script.port(net, "metal2", Rect(left, track - TRACK_WIDTH / 2, left + 0.5, track + TRACK_WIDTH / 2),
                        self.ports.index(net) + 1)
        bottom = ring.sides()[0]
        script.port(self.bulk, "metal1", Rect(bottom.x0 + 0.5, bottom.y0, bottom.x0 + 1.5, bottom.y1),
                    self.ports.index(self.bulk) + 1)
        return script
