"""Detector sizing from the trip model"""

from __future__ import annotations

import argparse
import dataclasses
import sys
import tempfile
import time
from pathlib import Path

from aberset import kit as kitmod
from aberset import ngspice
from aberset.por import trip
from aberset.por.sizes import SIZES, Resistors, Sizes, Transistor, to_toml

# Aims on the extracted block, from the specification's 2.3 V to 2.8 V window and the i_peak row. SPAN is
# the project row trip_centred, and MARGIN what the study asks of the mean and 3 sigma at each end.
# The wiring on the comparator node lifts the extracted trip over the model's, and the lift grows as the
# current falls. With R1 at 10 and R2 at 24 units the model gave 2.398 V (fs, 85 C) to 2.618 V (sf, 0 C)
# and the extracted block 2.445 V to 2.670 V, so the model's least and greatest trip meet the aims after
# adding EXTRACTION_LOW and EXTRACTION_HIGH.
CENTRE = 2.55
SPAN = (2.40, 2.70)
WINDOW = (2.3, 2.8)
MARGIN = 0.05
EXTRACTION_LOW = 0.047
EXTRACTION_HIGH = 0.052
# The timer counts its delay only once the comparator reads above the trip, so the release on the 1 ms
# ramp comes 13 us to 26 us after the decision. At R1 of 10 and R2 of 24 units the extracted block with
# the held timer released at 2.530 V (fs, 85 C) and 2.735 V (sf, 0 C), 85 mV and 65 mV above the
# decision. The delay moves the release and not the decision, so the sizes are ranked without it.
HOLD_LOW = 0.085
HOLD_HIGH = 0.065
# The detection current sets the stretch row i_peak, so the resistors with the least of it are taken among
# those whose both tails keep MARGIN, with HEADROOM for the model's error in the sigma
HEADROOM = 0.005
SIGMA = 30e-3
# the model's sigma came within a few percent of a 40-sample run, so the choice keeps 15 % in hand
SIGMA_MARGIN = 0.85
R1_UNITS = range(6, 11)
R2_UNITS = range(4, 40)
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


def misses(least: float, greatest: float, sigma: float, detection: float, faulted: float,
           margins: tuple[float, float]) -> list[str]:
    """Aims of the sizing that a design misses. least and greatest are the model's trip, which meet SPAN
    after the extraction's lift is added, and margins are the tails' distances from the window."""
    found = []
    if least + EXTRACTION_LOW + HOLD_LOW < SPAN[0] or greatest + EXTRACTION_HIGH + HOLD_HIGH > SPAN[1]:
        found.append(f"span {least:.3f} V to {greatest:.3f} V, {least + EXTRACTION_LOW + HOLD_LOW:.3f} V to "
                     f"{greatest + EXTRACTION_HIGH + HOLD_HIGH:.3f} V with the extraction's lift and the hold, exceeds "
                     f"{SPAN[0]} V to {SPAN[1]} V, because the PMOS threshold corners alone move VSG by about +-80 mV")
    if min(margins) < MARGIN:
        found.append(f"3 sigma margins {margins[0] * 1e3:.0f} mV and {margins[1] * 1e3:.0f} mV, under "
                     f"{MARGIN * 1e3:.0f} mV")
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


def with_resistors(sizes: Sizes, r1_units: int, r2_units: int) -> Sizes:
    resistors = dataclasses.replace(sizes.resistors, r1_units=r1_units, r2_units=r2_units)
    return dataclasses.replace(sizes, resistors=resistors)


def centred(model: trip.Model, points) -> tuple[Sizes, float, float]:
    """R2's unit count that puts the middle of the trip's span, with the extraction's lift, nearest the aim."""
    lift = (EXTRACTION_LOW + EXTRACTION_HIGH) / 2
    best = None
    for units in R2_UNITS:
        model.sizes = with_resistors(model.sizes, model.sizes.resistors.r1_units, units)
        values = [model.trip(name, temp).trip for name, temp in points]
        middle = (min(values) + max(values)) / 2
        if best is None or abs(middle + lift - CENTRE) < abs(best[1] + lift - CENTRE):
            best = (model.sizes, middle, max(values) - min(values))
    model.sizes = best[0]
    return best


def margins(least: float, greatest: float, sigma_least: float, sigma_greatest: float) -> tuple[float, float]:
    """Distance of the extracted trip's mean less 3 sigma from 2.3 V, and of its mean plus 3 sigma from 2.8 V."""
    low = least + EXTRACTION_LOW + HOLD_LOW - 3 * sigma_least - WINDOW[0]
    high = WINDOW[1] - greatest - EXTRACTION_HIGH - HOLD_HIGH - 3 * sigma_greatest
    return low, high


def choose(options: list[tuple[Sizes, tuple[float, float], float]]) -> tuple[Sizes, tuple[float, float], float]:
    """Least detection current among the options whose tail margins both keep MARGIN and HEADROOM, the fewer
    units on a tie; the largest smaller margin when none does."""
    keeping = [option for option in options if min(option[1]) >= MARGIN + HEADROOM]
    if keeping:
        return min(keeping, key=lambda option: (option[2], option[0].resistors.r1_units + option[0].resistors.r2_units))
    return max(options, key=lambda option: min(option[1]))


def balanced(model: trip.Model, points) -> tuple[Sizes, tuple[float, float], float]:
    """R1 and R2 unit counts from the trip's tails and the detection current."""
    options = []
    for r1_units in R1_UNITS:
        for r2_units in R2_UNITS:
            model.sizes = with_resistors(model.sizes, r1_units, r2_units)
            trips = {point: model.trip(*point) for point in points}
            low_point = min(trips, key=lambda point: trips[point].trip)
            high_point = max(trips, key=lambda point: trips[point].trip)
            pair = margins(trips[low_point].trip, trips[high_point].trip, model.spread(*low_point).total,
                           model.spread(*high_point).total)
            options.append((model.sizes, pair, max(value.detection for value in trips.values())))
    chosen = choose(options)
    model.sizes = chosen[0]
    return chosen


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

        say("balancing the 3 sigma tails over every corner at 0, 27 and 85 C")
        points = [(name, temp) for name in corners for temp in trip.TEMPERATURES]
        model = trip.characterise(chosen, work / "chosen", points=set(points))
        chosen, tails, _ = balanced(model, points)
        say(f"R1 {chosen.resistors.r1_units} units, R2 {chosen.resistors.r2_units} units: 3 sigma margins "
            f"{tails[0] * 1e3:.0f} mV and {tails[1] * 1e3:.0f} mV after extraction")
        model.sizes = chosen
        values = {point: model.trip(*point) for point in points}
        least = min(value.trip for value in values.values())
        greatest = max(value.trip for value in values.values())
        faulted = min(model.trip(name, temp, ratio=4).trip for name, temp in points)
        detection = max(value.detection for value in values.values())
        sigma = max(model.spread(name, corners[name].temp).total for name in ("tt", "ss", "ff"))
        say(f"model trip {least:.3f} V to {greatest:.3f} V")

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

    missed = misses(least, greatest, sigma, detection, faulted, tails)
    note = (f"model trip {least:.3f} V to {greatest:.3f} V, margins {tails[0] * 1e3:.0f} and {tails[1] * 1e3:.0f} mV, 1:4 least {faulted:.3f} V, sigma {sigma * 1e3:.1f} mV, "
            f"detection {detection * 1e6:.2f} uA at most")
    args.out.write_text(to_toml(chosen, note))
    say(f"wrote {args.out} in {time.monotonic() - started:.0f} s")
    say(note)
    for miss in missed:
        say(f"aim missed: {miss}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
