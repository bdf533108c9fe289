"""Bandgap cells"""

from __future__ import annotations

from aberset.bandgap.sizes import Sizes, load
from aberset.kit import PFET
from aberset.primitives import CapacitorArray, Device, DeviceRow, MatchedPair, Mirror, PnpArray, ResistorArray

# longest side of a drawn cell
LONGEST_SIDE = 250.0
MOST_ROWS = 8


def pnp(sizes: Sizes) -> PnpArray:
    return PnpArray(ratio=sizes.pnp.ratio, q2_units=sizes.pnp.q2_units)


def resistors(sizes: Sizes) -> ResistorArray:
    res = sizes.resistors
    return ResistorArray(width=res.width, length=res.unit_length, r1_units=res.r1_units, r2_units=res.r2_units)


def longest_side(cell) -> float:
    outline = cell.outline
    return max(outline.width, outline.height)


def fits(cell) -> bool:
    return longest_side(cell) <= LONGEST_SIDE


def sources(sizes: Sizes) -> Mirror:
    """M1, M2, M3 and the tail on one gate, with no diode, in the fewest rows that keep every side in bounds."""
    source = sizes.sources
    fingers = source.fingers
    outputs = (fingers, fingers, fingers, source.tail)
    for rows in range(1, MOST_ROWS + 1):
        try:
            cell = Mirror(kind="p", w=source.w, l=source.l, inputs=0, outputs=outputs, series=source.series, rows=rows)
        except ValueError:
            continue
        if fits(cell):
            return cell

    # No fold keeps within bounds, so the single row stands and the sizing reports its side
    return Mirror(kind="p", w=source.w, l=source.l, inputs=0, outputs=outputs, series=source.series)


def pair(sizes: Sizes) -> MatchedPair:
    size = sizes.pair
    return MatchedPair(kind="p", w=size.w, l=size.l, fingers=size.fingers, series=size.series)


def compensation(sizes: Sizes) -> CapacitorArray:
    unit = sizes.compensation
    return CapacitorArray(w=unit.unit, l=unit.unit, columns=unit.units, rows=1)


def cells(sizes: Sizes | None = None) -> list:
    sizes = sizes or load()
    return [pnp(sizes), resistors(sizes), sources(sizes), pair(sizes), compensation(sizes)]


# Single devices

def device_rows(sizes: Sizes | None = None) -> list[DeviceRow]:
    """The block's single devices as rows of kit devices, one row a kind, each row cut to keep in bounds.

    These rows only estimate the area, because the layout of the block places them itself.
    """
    from aberset.bandgap.block import block

    sizes = sizes or load()
    parts = {"p": [], "n": []}
    for _, stacks in block(sizes).groups():
        for stack in stacks:
            kind = "p" if stack.device == PFET else "n"
            size = stack.size
            for finger in range(size.fingers):
                name = stack.name if size.fingers == 1 else f"{stack.name}_{finger}"
                parts[kind].append(Device(name, stack.drain, stack.gate, stack.source, size.w, size.l, size.series))

    found = []
    for kind, devices in parts.items():
        found += rows_in_bounds(kind, f"{kind}_row_", devices, len(found))
    return found


def rows_in_bounds(kind: str, prefix: str, devices: list[Device], first: int = 0) -> list[DeviceRow]:
    """Devices of one kind in rows, each row cut where one more device would put a side out of bounds."""
    bulk = "vdd" if kind == "p" else "vss"
    rows, chunk = [], []
    for device in devices:
        if chunk and not fits(DeviceRow(f"{prefix}{first + len(rows)}", kind, bulk, tuple(chunk + [device]))):
            rows.append(DeviceRow(f"{prefix}{first + len(rows)}", kind, bulk, tuple(chunk)))
            chunk = []
        chunk.append(device)
    if chunk:
        rows.append(DeviceRow(f"{prefix}{first + len(rows)}", kind, bulk, tuple(chunk)))
    return rows


def area(cell) -> float:
    outline = cell.outline
    return outline.width * outline.height
