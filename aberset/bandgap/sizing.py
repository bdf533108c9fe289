"""Bandgap sizing"""

from __future__ import annotations

import argparse
import dataclasses
import math
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from aberset import kit as kitmod
from aberset import ngspice
from aberset.bandgap import model as bandgap
from aberset.bandgap.sizes import (SIZES, Pnp, Resistors, Sinks, Sizes, SizesError, Sources, load, to_toml)
from aberset.kit import NFET, PFET, KitError
from aberset.por.sizes import Transistor
from aberset.primitives.resistor_array import DEVICES, END_LENGTH, MARKER_GROWTH, MARKER_SPACING, MARKER_WIDTH

# aims
SIGMA_AIM = 7.0e-3
DRIFT_AIM = 20.0
BRANCH = 1.0e-6
CURRENT_AIM = 6.0e-6
CURRENT_CEILING = 0.9 * 10e-6
VREF_WINDOW = (1.20, 1.26)
VREF_MARGIN = 0.015
AREA_LIMIT = 40000.0

# The search sizes for 0.5 mV under the sigma aim, because the model leaves out the cascodes, the bias
# mirrors and the amplifier's finite gain, which the schematic's 40 samples will include.
SIGMA_TARGET = SIGMA_AIM - 0.5e-3
DRIFT_TARGET = 15.0

# device choices
GATE = 20.0
SERIES = (1, 2, 3, 4, 6, 8)
SOURCE_WIDTHS = (1.0, 2.0, 4.0)
SOURCE_FINGERS = (4, 8)
SINK_WIDTHS = (1.0, 2.0, 4.0)
SINK_FINGERS = (2, 4, 6, 8)
PAIR_FINGER = Transistor(10.0, GATE)
PAIR_FINGERS = tuple(range(2, 25))
RESISTOR_WIDTHS = tuple(width for width in sorted(DEVICES) if width >= 1.41)
RATIO = 8
MOST_R1_UNITS = 8
# Long devices in strong inversion lower the mirrors' spread but eat headroom, so the gate voltage is capped
# at every search corner. A source finger at M1's density sets pg at vdd - VSG, which must stay above the
# cascodes, and a sink's VGS must leave room under the folding node.
MOST_SOURCE_VSG = 1.8
MOST_SINK_VGS = 1.4

# area of parts that the search leaves alone, and the allowance for wells, contacts and routing
PNP_AREA = 1500.0
ROUTING = 1.6
SEARCH_CORNERS = bandgap.SIGMA_CORNERS
JOBS = 3


def say(text: str) -> None:
    print(f"sizing: {text}", flush=True)


# Ratio from the slope of vref

def slope_zero(points: list[tuple[float, float]]) -> float:
    """Ratio R2/R1 at which the slope of vref crosses zero, interpolated between the two points around it."""
    ordered = sorted(points)
    if len(ordered) < 2:
        raise ValueError("a zero needs at least two ratios")
    for (low, low_slope), (high, high_slope) in zip(ordered, ordered[1:]):
        if low_slope == 0:
            return low
        if (low_slope < 0) != (high_slope < 0) or high_slope == 0:
            return low + (high - low) * low_slope / (low_slope - high_slope)
    raise ValueError(f"the slope keeps its sign from ratio {ordered[0][0]:g} to {ordered[-1][0]:g}, so no zero is bracketed")


def with_resistors(sizes: Sizes, **changes) -> Sizes:
    return dataclasses.replace(sizes, resistors=dataclasses.replace(sizes.resistors, **changes))


def end_slope(model: bandgap.Model, name: str, sizes: Sizes) -> float:
    """vref at 85 C less vref at 0 C."""
    ends = []
    for temp in (bandgap.CURVE[0], bandgap.CURVE[-1]):
        ends.append(bandgap.solve(model.devices[(name, temp)], model.pnps[name], model.resistors[name], sizes).vref)
    return ends[1] - ends[0]


def zero_ratio(model: bandgap.Model, sizes: Sizes, name: str = "tt") -> float:
    # Sample the ratio in steps of 0.01 with a fine R1 of 100 units, then refine around the crossing
    fine = 100
    res = sizes.resistors
    length = res.unit_length * res.r1_units / fine

    def slope_at(ratio: float) -> tuple[float, float]:
        trial = with_resistors(sizes, r1_units=fine, r2_units=round(ratio * fine), unit_length=length)
        return round(ratio * fine) / fine, end_slope(refit(model, trial), name, trial)

    first = slope_zero([slope_at(ratio) for ratio in (9.6, 9.9, 10.2, 10.5, 10.8)])
    return slope_zero([slope_at(first - 0.02), slope_at(first + 0.02)])


def candidate_units(ratio: float, most: int = MOST_R1_UNITS) -> list[tuple[int, int]]:
    """R1 and R2 unit counts nearest the ratio, fewest R1 units first."""
    return [(r1, round(ratio * r1)) for r1 in range(1, most + 1)]


# Resistor length for the branch current

def fit_length(model: bandgap.Model, sizes: Sizes, current: float = BRANCH) -> float:
    """Unit length that gives the branch current at tt and 27 C, on a 0.01 um grid."""
    res = sizes.resistors
    kit, *_ = bandgap.read_kit(model.corners["tt"], sizes)
    devices = model.devices[("tt", 27)]
    length = res.unit_length
    for _ in range(20):
        unit = bandgap.resistor_unit(kit, res.width, length)
        found = bandgap.solve(devices, model.pnps["tt"], unit, with_resistors(sizes, unit_length=length)).current
        step = length * (found / current - 1)
        length += step
        if abs(step) < 1e-4:
            break
    return round(length, 2)


def refit(model: bandgap.Model, sizes: Sizes) -> bandgap.Model:
    """The same device curves with the resistor units of these sizes."""
    fresh = bandgap.Model(sizes, model.corners, dict(model.devices), dict(model.pnps), {}, dict(model.slopes))
    for name in model.pnps:
        _, _, fresh.resistors[name], _ = bandgap.read_kit(model.corners[name], sizes)
    return fresh


def drifts(model: bandgap.Model, names=SEARCH_CORNERS) -> dict[str, float]:
    return {name: model.drift(name) for name in names if (name, bandgap.CURVE[-1]) in model.devices}


# Area

def strip_area(width: float, length: float, count: int) -> float:
    pitch = max(width + 2 * MARKER_GROWTH, MARKER_WIDTH) + MARKER_SPACING
    return count * pitch * (length + 2 * END_LENGTH)


def areas(sizes: Sizes) -> dict[str, float]:
    """Gate area of every device, strips with their spacing, PNP array and MIM units, in um2."""
    sources, sinks, res = sizes.sources, sizes.sinks, sizes.resistors
    finger = sources.copy(1).area
    return {
        "sources": finger * (3 * sources.fingers + sources.tail + sum(sources.bias)),
        "pair": 2 * sizes.pair.area,
        "load": 2 * sizes.load.area,
        "sinks": 2 * sinks.device.area + sinks.diode_device.area,
        "cascodes": 2 * sizes.cascode.area + sizes.cascode_bias.area,
        "start-up": sizes.startup_pullup.area + sizes.startup_sense.area + sizes.startup_pulldown.area,
        "resistors": strip_area(res.width, res.unit_length, res.r1_units + res.r2_units),
        "pnp": PNP_AREA,
        "compensation": sizes.compensation.units * sizes.compensation.unit ** 2,
    }


def block_area(sizes: Sizes) -> float:
    return ROUTING * sum(areas(sizes).values())


# Candidate fingers

def shape_name(kind: str, finger: Transistor) -> str:
    return f"{kind}_{finger.w:g}_{finger.series}".replace(".", "p")


def candidates(sizes: Sizes) -> dict[str, tuple[str, Transistor]]:
    fingers = {"source": (PFET, Transistor(sizes.sources.w, sizes.sources.l, 1, sizes.sources.series)),
               "pair": (PFET, PAIR_FINGER)}
    for width in SOURCE_WIDTHS:
        for series in SERIES:
            finger = Transistor(width, GATE, 1, series)
            fingers[shape_name("source", finger)] = (PFET, finger)
    for width in SINK_WIDTHS:
        for series in SERIES:
            finger = Transistor(width, GATE, 1, series)
            fingers[shape_name("sink", finger)] = (NFET, finger)
    return fingers


# Spread by part for a choice of devices

@dataclass(frozen=True)
class Choice:
    """One step of a part's ladder: its sizes, gate area and the figure that orders it."""

    part: str
    finger: Transistor
    fingers: int
    area: float


@dataclass
class Corner:
    """What the search needs of one corner: currents, weights, device curves and mismatch terms."""

    name: str
    devices: bandgap.Devices
    current: float
    weights: dict[str, float]
    slopes: bandgap.Slopes
    resistor_terms: dict[float, float]
    fixed: float

    def gm_over_id(self, name: str, current: float) -> float:
        return self.devices.gm_over_id(name, current)

    def pair_gm(self, choice: Choice) -> float:
        half = self.current / 4
        return self.gm_over_id("pair", half / choice.fingers) * half

    def terms(self, chosen: dict[str, Choice]) -> dict[str, float]:
        offset = abs(self.weights["offset"])
        pair, sinks, sources = chosen["pair"], chosen["sinks"], chosen["sources"]
        gm_pair = self.pair_gm(pair)
        found = {"pair": offset * self.slopes.pfet * math.sqrt(2 / (pair.fingers * pair.finger.area))}

        # Sinks at half the branch current, each of sinks.fingers fingers
        sink = self.current / 2
        gm = self.gm_over_id(shape_name("sink", sinks.finger), sink / sinks.fingers) * sink
        found["sinks"] = offset * gm / gm_pair * self.slopes.nfet * math.sqrt(2 / (sinks.fingers * sinks.finger.area))

        # Sources and the load, both of the source finger at M1's density
        name = shape_name("source", sources.finger)
        ratio = self.gm_over_id(name, self.current / sources.fingers)
        copy = self.slopes.pfet / math.sqrt(sources.fingers * sources.finger.area)
        found["sources"] = ratio * copy * math.sqrt(sum(self.weights[key] ** 2 for key in ("e1", "e2", "e3")))
        load = self.current / 4
        load_fingers = sources.fingers // 4
        found["load"] = (offset * ratio * load / gm_pair * self.slopes.pfet
                         * math.sqrt(2 / (load_fingers * sources.finger.area)))
        found["resistors"] = self.resistor_terms[chosen["resistors"].finger.w]
        found["pnp"] = self.fixed
        return found

    def sigma(self, chosen: dict[str, Choice]) -> float:
        return math.sqrt(sum(value ** 2 for value in self.terms(chosen).values()))


def gate_voltage(corners: list[Corner], kind: str, finger: Transistor, share: float, fingers: int) -> float:
    """Greatest VSG or VGS of a finger over the corners, at share of the branch current over fingers."""
    return max(corner.devices.gate_voltage(shape_name(kind, finger), corner.current * share / fingers)
               for corner in corners)


def pareto(choices: list[Choice], figure) -> list[Choice]:
    """Choices by area, keeping each one that beats every smaller one."""
    kept, best = [], math.inf
    for choice in sorted(choices, key=lambda item: (item.area, figure(item))):
        value = figure(choice)
        if value < best * (1 - 1e-9):
            kept.append(choice)
            best = value
    return kept


def ladders(corners: list[Corner], lengths: dict[float, float], units: tuple[int, int]) -> dict[str, list[Choice]]:
    reference = Choice("pair", PAIR_FINGER, 8, 0.0)
    found = {"pair": [Choice("pair", PAIR_FINGER, count, 2 * count * PAIR_FINGER.area) for count in PAIR_FINGERS]}

    # Sinks: two sinks and a diode of half their fingers, in strong enough inversion
    sinks = []
    for width in SINK_WIDTHS:
        for series in SERIES:
            finger = Transistor(width, GATE, 1, series)
            for count in SINK_FINGERS:
                if gate_voltage(corners, "sink", finger, 0.5, count) <= MOST_SINK_VGS:
                    sinks.append(Choice("sinks", finger, count, 2.5 * count * finger.area))

    def sink_figure(choice: Choice) -> float:
        chosen = {"pair": reference, "sinks": choice, "sources": found_sources[0], "resistors": found_res[0]}
        return max(corner.terms(chosen)["sinks"] for corner in corners)

    # Sources: three copies, the tail, two bias branches and two load fingers for every four fingers
    sources = []
    for width in SOURCE_WIDTHS:
        for series in SERIES:
            finger = Transistor(width, GATE, 1, series)
            for count in SOURCE_FINGERS:
                if gate_voltage(corners, "source", finger, 1.0, count) <= MOST_SOURCE_VSG:
                    sources.append(Choice("sources", finger, count, 4.5 * count * finger.area))

    def source_figure(choice: Choice) -> float:
        chosen = {"pair": reference, "sinks": sinks[0], "sources": choice, "resistors": found_res[0]}
        terms = [corner.terms(chosen) for corner in corners]
        return max(math.hypot(term["sources"], term["load"]) for term in terms)

    r1, r2 = units
    found_res = [Choice("resistors", Transistor(width, lengths[width]), r1 + r2,
                        strip_area(width, lengths[width], r1 + r2)) for width in RESISTOR_WIDTHS]
    found_sources = sorted(sources, key=lambda item: item.area)
    if not sinks or not sources:
        raise ValueError("no sink or source finger keeps its gate voltage under the cap at every corner")
    found["sinks"] = pareto(sinks, sink_figure)
    found["sources"] = pareto(sources, source_figure)
    found["resistors"] = found_res
    return found


def grow(corners: list[Corner], ladder: dict[str, list[Choice]], target: float = SIGMA_TARGET,
         report=say) -> tuple[dict[str, Choice], float]:
    """Start every part at its smallest choice, then step the part that buys the most variance per um2."""
    place = {part: 0 for part in ladder}

    def chosen_at(places: dict[str, int]) -> dict[str, Choice]:
        return {part: ladder[part][index] for part, index in places.items()}

    def worst(places: dict[str, int]) -> float:
        return max(corner.sigma(chosen_at(places)) for corner in corners)

    sigma = worst(place)
    report(f"smallest parts give {sigma * 1e3:.2f} mV")
    while sigma > target:
        best, gain = None, 0.0
        for part, index in place.items():
            if index + 1 >= len(ladder[part]):
                continue
            trial = dict(place, **{part: index + 1})
            added = ladder[part][index + 1].area - ladder[part][index].area
            value = (sigma ** 2 - worst(trial) ** 2) / max(added, 1.0)
            if value > gain:
                best, gain = part, value
        if best is None:
            report(f"no larger part lowers the spread further, best {sigma * 1e3:.2f} mV")
            break
        place[best] += 1
        sigma = worst(place)
        step = ladder[best][place[best]]
        report(f"{best} to {step.fingers} x {step.finger.w:g}/{step.finger.l:g} x {step.finger.series}, "
               f"{step.area:.0f} um2, worst sigma {sigma * 1e3:.2f} mV")
    return chosen_at(place), sigma


def apply(sizes: Sizes, chosen: dict[str, Choice], lengths: dict[float, float]) -> Sizes:
    sources, sinks, res = chosen["sources"], chosen["sinks"], chosen["resistors"]
    source = sources.finger
    count = sources.fingers
    width = res.finger.w
    return dataclasses.replace(
        sizes,
        resistors=dataclasses.replace(sizes.resistors, width=width, unit_length=lengths[width]),
        pnp=Pnp(RATIO, 1),
        sources=Sources(source.w, source.l, source.series, count, count // 2, (count // 4, count // 4)),
        pair=Transistor(PAIR_FINGER.w, PAIR_FINGER.l, chosen["pair"].fingers, PAIR_FINGER.series),
        sinks=Sinks(sinks.finger.w, sinks.finger.l, sinks.finger.series, sinks.fingers, sinks.fingers // 2),
        load=Transistor(source.w, source.l, count // 4, source.series),
    )


# Steps

def search_corners(model: bandgap.Model, sizes: Sizes, lengths: dict[float, float]) -> list[Corner]:
    found = []
    for name in SEARCH_CORNERS:
        corner = model.corners[name]
        temp = corner.temp
        devices = model.devices[(name, temp)]
        pnp = model.pnps[name]
        core = model.core(name, temp)
        weight = bandgap.weights(devices, pnp, model.resistors[name], sizes)

        # Resistor part of each width, R1 and R2 in units of that width's fitted length
        terms = {}
        for width in RESISTOR_WIDTHS:
            trial = with_resistors(sizes, width=width, unit_length=lengths[width])
            _, _, unit, _ = bandgap.read_kit(corner, trial)
            res = sizes.resistors
            terms[width] = math.hypot(weight["r1"] * unit.sigma / math.sqrt(res.r1_units),
                                      weight["r2"] * unit.sigma / math.sqrt(res.r2_units))
        fixed = bandgap.pnp_spread(weight, core, pnp, sizes, model.slopes[name])
        found.append(Corner(name, devices, core.current, weight, model.slopes[name], terms, fixed))
    return found


def choose_units(model: bandgap.Model, sizes: Sizes, ratio: float, report=say) -> Sizes:
    """Fewest R1 units whose ratio keeps the drift under its target at every search corner."""
    best = None
    for r1, r2 in candidate_units(ratio):
        trial = with_resistors(sizes, r1_units=r1, r2_units=r2)
        trial = with_resistors(trial, unit_length=fit_length(model, trial))
        worst = max(drifts(refit(model, trial)).values())
        report(f"R1 {r1} and R2 {r2} units (ratio {r2 / r1:.4f}), unit {trial.resistors.unit_length:g} um, "
               f"worst drift {worst:.1f} ppm/C")
        if best is None or worst < best[0] - 1.0:
            best = (worst, trial)
        if worst <= DRIFT_TARGET:
            return trial
    report(f"no R1 of up to {MOST_R1_UNITS} units keeps the drift under {DRIFT_TARGET:g} ppm/C, "
           f"best {best[0]:.1f} ppm/C")
    return best[1]


def lengths_for(model: bandgap.Model, sizes: Sizes) -> dict[float, float]:
    return {width: fit_length(model, with_resistors(sizes, width=width)) for width in RESISTOR_WIDTHS}


def check(model: bandgap.Model) -> list[str]:
    """Aims that the model of the chosen sizes misses, each with its figure."""
    misses = []
    sigmas = {name: model.sigma(name) for name in SEARCH_CORNERS}
    if max(sigmas.values()) > SIGMA_AIM:
        misses.append("sigma " + ", ".join(f"{name} {value * 1e3:.2f} mV" for name, value in sigmas.items())
                      + f" over {SIGMA_AIM * 1e3:g} mV")
    found = drifts(model, list(model.corners))
    if max(found.values()) > DRIFT_AIM:
        misses.append(f"drift {max(found.values()):.1f} ppm/C over {DRIFT_AIM:g} ppm/C")
    vrefs = [model.vref(name, temp) for name in model.corners for temp in bandgap.TEMPERATURES]
    low, high = VREF_WINDOW
    if min(vrefs) < low + VREF_MARGIN or max(vrefs) > high - VREF_MARGIN:
        misses.append(f"vref {min(vrefs):.4f} V to {max(vrefs):.4f} V, less than {VREF_MARGIN * 1e3:g} mV "
                      f"inside {low:g} V to {high:g} V")
    currents = [model.supply(name, temp).total for name in model.corners for temp in bandgap.TEMPERATURES]
    if max(currents) > CURRENT_CEILING:
        misses.append(f"current {max(currents) * 1e6:.2f} uA over {CURRENT_CEILING * 1e6:g} uA")
    area = block_area(model.sizes)
    if area > AREA_LIMIT:
        misses.append(f"area {area:.0f} um2 over {AREA_LIMIT:g} um2")
    return misses


def size(start: Sizes, work: Path, jobs: int = JOBS, kit_name: str = kitmod.KIT, report=say) -> tuple[Sizes, bandgap.Model]:
    # Characterise every candidate finger at the search corners from 0 C to 85 C
    fingers = candidates(start)
    points = {name: tuple(sorted(set(bandgap.CURVE) | set(bandgap.TEMPERATURES))) for name in SEARCH_CORNERS}
    report(f"characterising {len(fingers)} fingers at {', '.join(SEARCH_CORNERS)} from 0 C to 85 C")
    model = bandgap.characterise(start, work / "candidates", points, kit_name=kit_name, jobs=jobs, fingers=fingers,
                                 progress=lambda name: report(f"{name} characterised"))

    # Set the ratio from the zero of the tt slope, then the fewest units near it
    sizes = dataclasses.replace(start, pnp=Pnp(RATIO, 1))
    ratio = zero_ratio(model, sizes)
    report(f"the tt slope of vref crosses zero at R2/R1 = {ratio:.4f}")
    sizes = choose_units(model, sizes, ratio, report)
    model = refit(model, sizes)

    # Grow the devices and the resistor width by their weights
    lengths = lengths_for(model, sizes)
    report("unit length for a " + f"{BRANCH * 1e6:g} uA branch: "
           + ", ".join(f"{length:g} um at {width:g} um wide" for width, length in lengths.items()))
    corners = search_corners(model, sizes, lengths)
    ladder = ladders(corners, lengths, (sizes.resistors.r1_units, sizes.resistors.r2_units))
    report("choices by area: " + ", ".join(f"{part} {len(items)}" for part, items in ladder.items()))
    chosen, sigma = grow(corners, ladder, SIGMA_TARGET, report)
    sizes = apply(sizes, chosen, lengths)

    # Check the chosen sizes at every corner, and set the units again if the new sources moved the drift
    report("characterising the chosen sizes at every corner")
    final = bandgap.characterise(sizes, work / "final", kit_name=kit_name, jobs=jobs,
                                 progress=lambda name: report(f"{name} characterised"))
    worst = max(drifts(final, list(final.corners)).values())
    if worst > DRIFT_TARGET:
        report(f"the chosen devices give {worst:.1f} ppm/C, so the ratio is set again on their curves")
        ratio = zero_ratio(final, sizes)
        report(f"the tt slope of vref crosses zero at R2/R1 = {ratio:.4f}")
        sizes = choose_units(final, sizes, ratio, report)
        final = bandgap.characterise(sizes, work / "again", kit_name=kit_name, jobs=jobs)
    return sizes, final


def note(sizes: Sizes, misses: list[str]) -> str:
    aims = (f"aimed at sigma {SIGMA_AIM * 1e3:g} mV at tt, ss and ff, drift {DRIFT_AIM:g} ppm/C, "
            f"{BRANCH * 1e6:g} uA a branch at tt, vref inside {VREF_WINDOW[0]:g} to {VREF_WINDOW[1]:g} V, "
            f"under {CURRENT_CEILING * 1e6:g} uA and {AREA_LIMIT:g} um2")
    return aims + ("; missed: " + "; ".join(misses) if misses else "; every aim met")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Size the bandgap reference from its model")
    parser.add_argument("--start", type=Path, default=SIZES, help="sizes to start from (default: the present file)")
    parser.add_argument("--output", type=Path, default=SIZES, help="sizes file to write")
    parser.add_argument("--work", type=Path, default=None, help="folder for the ngspice runs")
    parser.add_argument("--kit", default=kitmod.KIT, help="process kit under PDK_ROOT")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at a time")
    args = parser.parse_args(argv)
    started = time.monotonic()
    work = args.work or Path(tempfile.mkdtemp(prefix="aberset-bandgap-sizing-"))
    try:
        try:
            start = load(args.start)
        except SizesError as error:
            say(f"starting from the default sizes ({error})")
            start = Sizes()
        sizes, model = size(start, work, args.jobs, args.kit)
        lines, last = bandgap.report(model)
    except (KitError, SizesError, ngspice.SimulationError, ValueError, OSError) as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 1

    misses = check(model)
    args.output.write_text(to_toml(sizes, note(sizes, misses)))
    say(f"wrote {args.output} in {time.monotonic() - started:.0f} s")
    print()
    print("\n".join(lines))
    print()
    print("Area (um2)")
    for part, value in areas(sizes).items():
        print(f"  {part:14}{value:>9.0f}")
    print(f"  {'block':14}{block_area(sizes):>9.0f}  (x {ROUTING:g} for wells, contacts and routing)")
    print()
    for miss in misses:
        say(f"aim not met: {miss}")
    print(last)
    return 0


if __name__ == "__main__":
    sys.exit(main())
