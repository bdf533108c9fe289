"""Detector sizing from the trip model"""

from __future__ import annotations

import argparse
import dataclasses
import sys
import tempfile
import time
from pathlib import Path

from aberset.por import kit as kitmod
from aberset.por import ngspice, trip
from aberset.por.sizes import SIZES, Resistors, Sizes, Transistor, to_toml

# aims, from the specification's 2.3 V to 2.8 V window and the i_peak row
CENTRE = 2.55
SPAN = (2.45, 2.65)
SIGMA = 30e-3
# the model's sigma came within a few percent of a 40-sample run, so the choice keeps 15 % in hand
SIGMA_MARGIN = 0.85
R1_UNITS = (6, 7, 8)
DETECTION = 4.5e-6
FAULT_BELOW = 2.3
BROWNOUT_LEAST = 1.2
RIPPLE_TROUGH = 2.9
RIPPLE_MARGIN = 0.4

RESISTORS = Resistors(width=1.41, unit_length=10.0, r1_units=6, r2_units=16)
DIODES = [Transistor(4.0, 20.0, 2), Transistor(4.0, 20.0, 4), Transistor(4.0, 20.0, 2, 2)]
# 2 um fingers keep the mirror's VGS (1.1 V to 1.23 V) near the comparator node's decision level, so that
# Mn1 and Mn2 see one drain voltage; at 1 um the decision moved up to 0.75 % off the crossover
MIRRORS = [Transistor(2.0, 20.0, 2), Transistor(2.0, 20.0, 2, 2), Transistor(2.0, 20.0, 2, 3)]
# weakest first: M10 also drains C2 during a dip, and at 1.0 V one 0.42/20 gate emptied n4 in about
# 10 us at sf and 85 C, so the brown-out let go before the 20 us dip had ended
M10 = [Transistor(0.42, 20.0, 1, 4), Transistor(0.42, 20.0, 1, 2), Transistor(0.42, 20.0), Transistor(0.42, 10.0)]


def misses(least: float, greatest: float, sigma: float, detection: float, faulted: float) -> list[str]:
    """Aims of the sizing that a design misses."""
    found = []
    if least < SPAN[0] or greatest > SPAN[1]:
        found.append(f"span {least:.3f} V to {greatest:.3f} V exceeds {SPAN[0]} V to {SPAN[1]} V, because the "
                     f"PMOS threshold corners alone move VSG by about +-80 mV")
    if sigma > SIGMA:
        found.append(f"sigma {sigma * 1e3:.1f} mV over {SIGMA * 1e3:.0f} mV")
    if detection > DETECTION:
        found.append(f"detection current {detection * 1e6:.2f} uA over {DETECTION * 1e6:.1f} uA")
    if faulted >= FAULT_BELOW:
        found.append(f"1:4 trip stays at {faulted:.3f} V, not below {FAULT_BELOW} V")
    return found


def brownout_fits(least_cold: float, ripple: float) -> bool:
    """Brown-out level high enough for the 1.0 V dip and low enough for the ripple's trough."""
    return least_cold >= BROWNOUT_LEAST and ripple <= RIPPLE_TROUGH - RIPPLE_MARGIN


def with_r2(sizes: Sizes, units: int) -> Sizes:
    return dataclasses.replace(sizes, resistors=dataclasses.replace(sizes.resistors, r2_units=units))


def centred(model: trip.Model, points) -> tuple[Sizes, float, float]:
    """R2's unit count that puts the middle of the trip's span nearest the aim."""
    best = None
    for units in range(4, 40):
        model.sizes = with_r2(model.sizes, units)
        values = [model.trip(name, temp).trip for name, temp in points]
        middle = (min(values) + max(values)) / 2
        if best is None or abs(middle - CENTRE) < abs(best[1] - CENTRE):
            best = (model.sizes, middle, max(values) - min(values))
    model.sizes = best[0]
    return best


def explore(work: Path, progress) -> list[tuple[Sizes, float, float]]:
    """Model sigma of each diode and mirror size, R2 set for the aim at tt and 27 C."""
    rows = []
    for diode in DIODES:
        for mirror in MIRRORS:
            sizes = Sizes(resistors=RESISTORS, diode=diode, copy_fingers=diode.fingers, mirror=mirror)
            name = f"p{diode.fingers}x{diode.w:g}_{diode.l:g}x{diode.series}_n{mirror.fingers}x{mirror.w:g}_{mirror.l:g}x{mirror.series}"
            model = trip.characterise(sizes, work / name, points={("tt", 27)})
            sizes, _, _ = centred(model, [("tt", 27)])
            sigma = model.spread("tt", 27).total
            area = 4 * diode.area + 2 * mirror.area
            progress(f"{name}: R2 {sizes.resistors.r2_units} units, sigma {sigma * 1e3:.1f} mV, gate {area:.0f} um2")
            rows.append((sizes, sigma, area))
    return rows


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Size the POR detector from the trip model")
    parser.add_argument("--out", type=Path, default=SIZES, help="sizes file to write")
    parser.add_argument("--work", type=Path, default=None, help="folder for the ngspice runs")
    args = parser.parse_args(argv)
    work = args.work or Path(tempfile.mkdtemp(prefix="aberset-sizing-"))
    started = time.monotonic()

    def say(text: str) -> None:
        print(f"sizing: {text}", flush=True)

    try:
        corners = kitmod.corners()
        say("exploring diode and mirror sizes at tt and 27 C")
        rows = explore(work / "explore", say)
        meeting = [row for row in rows if row[1] <= SIGMA * SIGMA_MARGIN]
        if meeting:
            chosen, sigma, area = min(meeting, key=lambda row: (row[2], row[1]))
            say(f"least gate meeting {SIGMA * SIGMA_MARGIN * 1e3:.1f} mV: {area:.0f} um2 at {sigma * 1e3:.1f} mV")
        else:
            chosen, sigma, area = min(rows, key=lambda row: row[1])
            say(f"no size meets {SIGMA * 1e3:.0f} mV; the least sigma is {sigma * 1e3:.1f} mV")

        say("centring the span over every corner at 0, 27 and 85 C")
        points = [(name, temp) for name in corners for temp in trip.TEMPERATURES]
        model = trip.characterise(chosen, work / "chosen", points=set(points))
        options = []
        for units in R1_UNITS:
            model.sizes = dataclasses.replace(chosen, resistors=dataclasses.replace(chosen.resistors, r1_units=units))
            options.append(centred(model, points))
            say(f"R1 {units} units, R2 {options[-1][0].resistors.r2_units} units: middle {options[-1][1]:.3f} V")
        chosen, middle, span = min(options, key=lambda option: abs(option[1] - CENTRE))
        model.sizes = chosen
        values = {point: model.trip(*point) for point in points}
        least = min(value.trip for value in values.values())
        greatest = max(value.trip for value in values.values())
        faulted = min(model.trip(name, temp, ratio=4).trip for name, temp in points)
        detection = max(value.detection for value in values.values())
        sigma = max(model.spread(name, corners[name].temp).total for name in ("tt", "ss", "ff"))
        say(f"R2 {chosen.resistors.r2_units} units: trip {least:.3f} V to {greatest:.3f} V, middle {middle:.3f} V")

        say("sizing M10 for the brown-out level")
        m10_note = ""
        for m10 in M10:
            trial = dataclasses.replace(chosen, m10=m10)
            levels = trip.brownout(corners, trial, work / f"brownout_{m10.l:g}_{m10.series}")
            low = min(level for key, (_, level) in levels.items() if key.endswith("_0"))
            ripple = levels["ff_85"][1]
            if brownout_fits(low, ripple):
                chosen = trial
                m10_note = f"M10 {m10.w}/{m10.l} x {m10.series}: brown-out {low:.3f} V least at 0 C, {ripple:.3f} V at ff 85 C"
                break
        if not m10_note:
            raise ValueError("no M10 size gives a brown-out level inside its bounds")
        say(m10_note)
    except (kitmod.KitError, ngspice.SimulationError, ValueError) as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 1

    missed = misses(least, greatest, sigma, detection, faulted)
    note = (f"trip {least:.3f} V to {greatest:.3f} V, 1:4 least {faulted:.3f} V, sigma {sigma * 1e3:.1f} mV, "
            f"detection {detection * 1e6:.2f} uA at most")
    args.out.write_text(to_toml(chosen, note))
    say(f"wrote {args.out} in {time.monotonic() - started:.0f} s")
    say(note)
    for miss in missed:
        say(f"aim missed: {miss}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
