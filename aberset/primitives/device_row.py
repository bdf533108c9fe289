"""Row of single 5 V transistors"""

from __future__ import annotations

from collections import Counter
from dataclasses import dataclass

from aberset.magic import Script
from aberset.primitives.mos_row import Finger, Row, RowCell, RowStack, check_device, check_ring


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    w: float
    l: float
    series: int = 1


@dataclass(frozen=True)
class DeviceRow(RowCell):
    """Transistors of one kind on one bulk, each at its own size, with a track for every net.

    A source that is the drain of the next device is joined to it in the row, and a net used
    only there gets no track.
    """

    name: str
    kind: str
    bulk: str
    parts: tuple[Device, ...]
    ring_gap: float = 0.5
    ring_width: float = 0.5

    def __post_init__(self):
        if not self.parts:
            raise ValueError(f"row {self.name} has no devices")
        for part in self.parts:
            check_device(self.kind, part.w, part.l)
            if part.series < 1:
                raise ValueError(f"{part.name} has {part.series} gates in series")
        check_ring(self.ring_gap, self.ring_width)

    def fingers(self) -> list[Finger]:
        return [Finger(part.name, "active", part.drain, part.gate, part.source, part.series, w=part.w, l=part.l)
                for part in self.parts]

    def joined(self) -> set[str]:
        """Nets that only join one device's source to the next one's drain."""
        devices = [device for finger in self.fingers() for device in finger.devices()]
        uses = Counter()
        for device in devices:
            uses.update([device.drain, device.gate, device.source])
        joins = Counter(device.source for device, following in zip(devices, devices[1:])
                        if device.source == following.drain)
        return {net for net, count in joins.items() if uses[net] == 2 * count and net != self.bulk}

    @property
    def ports(self) -> tuple[str, ...]:
        inner = self.joined()
        nets = []
        for part in self.parts:
            for net in (part.drain, part.gate, part.source):
                if net not in inner and net not in nets:
                    nets.append(net)
        if self.bulk not in nets:
            nets.append(self.bulk)
        return tuple(nets)

    @property
    def row(self) -> Row:
        first = self.parts[0]
        return Row(self.kind, first.w, first.l, tuple(self.fingers()), self.ports, bulk=self.bulk,
                   ring_gap=self.ring_gap, ring_width=self.ring_width, short_tracks=True)

    def magic_tcl(self) -> str:
        return self.script().text()

    def script(self) -> Script:
        return self.row.script()


@dataclass(frozen=True)
class DeviceStack(RowCell):
    """Rows of single transistors of one kind and bulk inside one guard ring, bottom row first.

    Each row is drawn as a DeviceRow would draw it, and every net's tracks run left out of the
    ring to one metal1 strap, as in a folded mirror.
    """

    name: str
    kind: str
    bulk: str
    layers: tuple[tuple[Device, ...], ...]
    ring_gap: float = 0.5
    ring_width: float = 0.5

    def __post_init__(self):
        if not self.layers:
            raise ValueError(f"stack {self.name} has no rows")
        for index, parts in enumerate(self.layers):
            if not parts:
                raise ValueError(f"row {index} of stack {self.name} has no devices")
        check_ring(self.ring_gap, self.ring_width)

    def members(self) -> list[DeviceRow]:
        return [DeviceRow(f"{self.name}_{index}", self.kind, self.bulk, tuple(parts), self.ring_gap, self.ring_width)
                for index, parts in enumerate(self.layers)]

    @property
    def ports(self) -> tuple[str, ...]:
        nets = []
        for member in self.members():
            nets += [net for net in member.ports if net != self.bulk and net not in nets]
        return (*nets, self.bulk)

    @property
    def row(self) -> RowStack:
        rows = []
        for member in self.members():
            first = member.parts[0]
            rows.append(Row(self.kind, first.w, first.l, tuple(member.fingers()), member.ports, bulk=self.bulk,
                            ring_gap=self.ring_gap, ring_width=self.ring_width))
        return RowStack(tuple(rows), self.ports, bulk=self.bulk, ring_gap=self.ring_gap, ring_width=self.ring_width)

    def magic_tcl(self) -> str:
        return self.script().text()

    def script(self) -> Script:
        return self.row.script()
