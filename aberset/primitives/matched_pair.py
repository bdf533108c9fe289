"""Common-centroid matched pair"""

from __future__ import annotations

from dataclasses import dataclass

from aberset.magic import Script
from aberset.primitives.mos_row import (Finger, Row, RowCell, check_device, check_row, name_options, number,
                                        with_dummies)
from aberset.templates import render

PORTS = ("da", "ga", "db", "gb", "s", "bulk")

# one period of the common-centroid order, repeated for every two fingers of each device
PERIOD = ("a", "b", "b", "a")


@dataclass(frozen=True)
class MatchedPair(RowCell):
    kind: str = "p"
    w: float = 4.0
    l: float = 20.0
    fingers: int = 2
    dummies: int = 1
    series: int = 1
    ring_gap: float = 0.5
    ring_width: float = 0.5

    def __post_init__(self):
        check_device(self.kind, self.w, self.l)
        if self.fingers < 2 or self.fingers % 2:
            raise ValueError(f"{self.fingers} fingers per device is not an even count of at least 2")
        check_row(self.dummies, self.series, self.ring_gap, self.ring_width)

    @property
    def name(self) -> str:
        name = f"matched_pair_{self.kind}_w{number(self.w)}_l{number(self.l)}_f{self.fingers}"
        return name + name_options(self.dummies, self.series, self.ring_gap, self.ring_width)

    @property
    def order(self) -> list[str]:
        return list(PERIOD) * (self.fingers // 2)

    def units(self) -> list[Finger]:
        counts = {"a": 0, "b": 0}
        active = []
        for role in self.order:
            active.append(Finger(f"x{role}_{counts[role]}", role, f"d{role}", f"g{role}", "s", self.series))
            counts[role] += 1
        return with_dummies(active, self.dummies, "bulk")

    @property
    def row(self) -> Row:
        return Row(self.kind, self.w, self.l, tuple(self.units()), PORTS,
                   ring_gap=self.ring_gap, ring_width=self.ring_width)

    def spice(self) -> str:
        return render("matched_pair.spice.j2", pair=self, ports=PORTS)

    def magic_tcl(self) -> str:
        return self.script().text()

    def script(self) -> Script:
        return self.row.script()
