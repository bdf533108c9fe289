"""Interdigitated current mirror"""

from __future__ import annotations

from dataclasses import dataclass

from aberset.magic import Script
from aberset.primitives.mos_row import (Finger, Row, RowCell, RowStack, check_device, check_row, dummy_finger,
                                        name_options, number, with_dummies)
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


def fold(counts: list[int], rows: int) -> list[list[int]]:
    """Device of each place in each row, bottom row first, with every device centred on the array.

    Row r and row rows - 1 - r are each other's reflection through the centre. With an odd number of
    rows the middle row is mirrored about its own centre and takes the odd fingers.
    """
    pairs, middle = divmod(rows, 2)
    odd = [index for index, count in enumerate(counts) if count % 2]
    if not middle and odd:
        raise ValueError(f"fingers {counts} include odd counts, which {rows} rows cannot centre")
    if middle and len(odd) > 1:
        raise ValueError(f"fingers {counts} include more than one odd count, which {rows} rows cannot centre")

    # Give each half finger to the row pair, or as two fingers to the middle row, that stays shortest
    shares = [[0] * len(counts) for _ in range(pairs)]
    centre = [count % 2 for count in counts]
    for device in interleave([count // 2 for count in counts]):
        lengths = [sum(share) + 1 for share in shares]
        best = min(range(pairs), key=lambda index: (lengths[index], index)) if pairs else None
        if middle and (best is None or sum(centre) + 2 <= lengths[best]):
            centre[device] += 2
        else:
            shares[best][device] += 1

    lower = [interleave(share) for share in shares]
    found = lower + ([symmetric(centre)] if middle else []) + [row[::-1] for row in lower[::-1]]
    if any(not row for row in found):
        raise ValueError(f"fingers {counts} leave a row of {rows} empty")
    return found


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
    rows: int = 1

    def __post_init__(self):
        check_device(self.kind, self.w, self.l)
        object.__setattr__(self, "outputs", tuple(self.outputs))
        if self.rows < 1:
            raise ValueError(f"{self.rows} rows is under 1")
        if self.inputs < 0:
            raise ValueError(f"{self.inputs} input fingers is negative")
        if not self.outputs or min(self.outputs) < 1:
            raise ValueError(f"outputs {list(self.outputs)} must list at least one output of at least 1 finger")
        check_row(self.dummies, self.series, self.ring_gap, self.ring_width)
        if self.rows > 1:
            self.placement()

    @property
    def name(self) -> str:
        outputs = "_".join(str(count) for count in self.outputs)
        name = f"mirror_{self.kind}_w{number(self.w)}_l{number(self.l)}_i{self.inputs}_o{outputs}"
        name += name_options(self.dummies, self.series, self.ring_gap, self.ring_width)
        return name + (f"_r{self.rows}" if self.rows != 1 else "")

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

    def placement(self) -> list[list[int]]:
        """Device of each place in each row, bottom row first."""
        if self.rows == 1:
            return [self.order()]
        return fold([self.inputs, *self.outputs], self.rows)

    def row_units(self) -> list[list[Finger]]:
        """Fingers of each row, with its dummies at both ends."""
        roles = ["in", *self.output_ports]
        counts = [0] * len(roles)
        found = []
        for places in self.placement():
            active = []
            for device in places:
                role = roles[device]
                active.append(Finger(f"x{role}_{counts[device]}", role, role, self.gate, "s", self.series))
                counts[device] += 1
            if self.rows == 1:
                found.append(with_dummies(active, self.dummies, "bulk"))
                continue
            first = 2 * self.dummies * len(found)
            left = [dummy_finger(first + index, "bulk") for index in range(self.dummies)]
            right = [dummy_finger(first + self.dummies + index, "bulk") for index in range(self.dummies)]
            found.append(left + active + right)
        return found

    def units(self) -> list[Finger]:
        return [finger for row in self.row_units() for finger in row]

    @property
    def row(self) -> Row | RowStack:
        if self.rows == 1:
            return Row(self.kind, self.w, self.l, tuple(self.units()), self.ports,
                       ring_gap=self.ring_gap, ring_width=self.ring_width)
        rows = tuple(Row(self.kind, self.w, self.l, tuple(fingers), self.ports, ring_gap=self.ring_gap,
                         ring_width=self.ring_width) for fingers in self.row_units())
        return RowStack(rows, self.ports, ring_gap=self.ring_gap, ring_width=self.ring_width)

    def spice(self) -> str:
        return render("mirror.spice.j2", mirror=self, ports=self.ports)

    def magic_tcl(self) -> str:
        return self.script().text()

    def script(self) -> Script:
        return self.row.script()
