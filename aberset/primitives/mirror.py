"""Interdigitated current mirror"""

from __future__ import annotations

from dataclasses import dataclass

from aberset.magic import Script
from aberset.primitives.mos_row import (Finger, Row, RowCell, check_device, check_row, name_options, number,
                                        with_dummies)
from aberset.templates import render


def interleave(counts: list[int]) -> list[int]:
    """Device of each place, so that every device is spread evenly along the row."""
    total = sum(counts)
    placed = [0] * len(counts)
    order = []
    for place in range(total):
        # pick the device that lags furthest behind its even share; ties go to the lower index
        lag = [(place + 0.5) * count / total - done for count, done in zip(counts, placed)]
        device = max(range(len(counts)), key=lambda index: (lag[index], -index))
        order.append(device)
        placed[device] += 1
    return order


def symmetric(counts: list[int]) -> list[int]:
    """Interleaved half row mirrored about the centre, so that every device has its centroid there.
    With more than one odd count no such order exists, and the row is interleaved as a whole."""
    odd = [index for index, count in enumerate(counts) if count % 2]
    if len(odd) > 1:
        return interleave(counts)
    half = interleave([count // 2 for count in counts])
    return half + odd + half[::-1]


@dataclass(frozen=True)
class Mirror(RowCell):
    kind: str = "n"
    w: float = 2.0
    l: float = 20.0
    inputs: int = 2
    outputs: tuple[int, ...] = (2,)
    dummies: int = 1
    series: int = 1
    ring_gap: float = 0.5
    ring_width: float = 0.5

    def __post_init__(self):
        check_device(self.kind, self.w, self.l)
        object.__setattr__(self, "outputs", tuple(self.outputs))
        if self.inputs < 0:
            raise ValueError(f"{self.inputs} input fingers is negative")
        if not self.outputs or min(self.outputs) < 1:
            raise ValueError(f"outputs {list(self.outputs)} must list at least one output of at least 1 finger")
        check_row(self.dummies, self.series, self.ring_gap, self.ring_width)

    @property
    def name(self) -> str:
        outputs = "_".join(str(count) for count in self.outputs)
        name = f"mirror_{self.kind}_w{number(self.w)}_l{number(self.l)}_i{self.inputs}_o{outputs}"
        return name + name_options(self.dummies, self.series, self.ring_gap, self.ring_width)

    @property
    def output_ports(self) -> list[str]:
        if len(self.outputs) == 1:
            return ["out"]
        return [f"out{index}" for index in range(len(self.outputs))]

    @property
    def gate(self) -> str:
        """Gate net: the diode's drain, or a port of its own when there is no diode."""
        return "in" if self.inputs else "g"

    @property
    def ports(self) -> tuple[str, ...]:
        return (self.gate, *self.output_ports, "s", "bulk")

    def order(self) -> list[int]:
        """Device of each place, 0 for the diode and 1 onwards for the outputs."""
        if self.inputs:
            return interleave([self.inputs, *self.outputs])

        # Outputs alone are mirrored about the centre, because no diode fixes the order
        return [device + 1 for device in symmetric(list(self.outputs))]

    def units(self) -> list[Finger]:
        roles = ["in", *self.output_ports]
        counts = [0] * len(roles)
        active = []
        for device in self.order():
            role = roles[device]
            active.append(Finger(f"x{role}_{counts[device]}", role, role, self.gate, "s", self.series))
            counts[device] += 1
        return with_dummies(active, self.dummies, "bulk")

    @property
    def row(self) -> Row:
        return Row(self.kind, self.w, self.l, tuple(self.units()), self.ports,
                   ring_gap=self.ring_gap, ring_width=self.ring_width)

    def spice(self) -> str:
        return render("mirror.spice.j2", mirror=self, ports=self.ports)

    def magic_tcl(self) -> str:
        return self.script().text()

    def script(self) -> Script:
        return self.row.script()
