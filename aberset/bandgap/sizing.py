"""Bandgap sizing"""

from __future__ import annotations

import argparse
import dataclasses
import itertools
import math
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from aberset import kit as kitmod
from aberset import ngspice
from aberset.bandgap import cells as parts
from aberset.bandgap import model as bandgap
from aberset.bandgap.sizes import SIZES, Pnp, Sinks, Sizes, SizesError, Sources, load, to_toml
from aberset.kit import NFET, PFET, KitError
from aberset.por.sizes import Transistor
from aberset.primitives import Device, DeviceRow, MatchedPair, ResistorArray
from aberset.primitives.resistor_array import DEVICES

# aims
# The 40-sample runs of the schematic gave 6.6 mV to 6.9 mV where the model gave 6.1 mV to 6.3 mV. An
# aim of 8 mV still leaves about 2 mV to the 10 mV row and lets the resistor array shrink enough for
# the block to fit its 40000 um2; at 7 mV the layout came to 42704 um2
SIGMA_AIM = 8.0e-3
DRIFT_AIM = 20.0
BRANCH = 1.0e-6
CURRENT_AIM = 6.0e-6
CURRENT_CEILING = 0.9 * 10e-6
VREF_WINDOW = (1.20, 1.26)
VREF_MARGIN = 0.015
AREA_LIMIT = 40000.0
MATCHED_AREA = 18000.0
LONGEST_SIDE = parts.LONGEST_SIDE

# The search sizes for 0.5 mV under the sigma aim, because the model leaves out the cascodes, the bias
# mirrors and the amplifier's finite gain, which the schematic's 40 samples will include.
SIGMA_TARGET = SIGMA_AIM - 0.5e-3
DRIFT_TARGET = 15.0

# device choices
GATE = 20.0
SERIES = (1, 2, 3, 4, 6, 8)
SOURCE_WIDTHS = (1.0, 2.0, 4.0, 8.0)
SOURCE_FINGERS = (2, 4, 8)
SINK_WIDTHS = (1.0, 2.0, 4.0, 8.0)
SINK_FINGERS = (1, 2, 4)
PAIR_WIDTHS = (10.0, 15.0, 20.0, 25.0, 30.0, 40.0)
PAIR_FINGER = Transistor(10.0, GATE)
PAIR_FINGERS = tuple(range(2, 25, 2))
# The load runs at M1's density, and its gates are twice as many in series as a source's, up to this
MOST_LOAD_SERIES = 8
RESISTOR_WIDTHS = tuple(width for width in sorted(DEVICES) if width >= 1.41)
RATIO = 8
MOST_R1_UNITS = 8
# Long devices in strong inversion lower the mirrors' spread but eat headroom, so the gate voltage is capped
# at every search corner. A source finger at M1's density sets pg at vdd - VSG, which must stay above the
# cascodes, and a sink's VGS must leave room under the folding node.
MOST_SOURCE_VSG = 1.8
MOST_SINK_VGS = 1.4

# allowance for the routing between the drawn cells and rows
ROUTING = 1.3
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

outline_area = parts.area
longest_side = parts.longest_side


def single_rows(kind: str, name: str, devices: list[Device]) -> list[DeviceRow]:
    """Devices in rows of one kind, each row cut to keep within the longest side."""
    return parts.rows_in_bounds(kind, f"{name}_", devices)


def devices_area(kind: str, name: str, finger: Transistor, count: int) -> float:
    """Drawn area of count single fingers in rows, as the block's other devices are drawn."""
    devices = [Device(f"x{index}", "d", "g", "s", finger.w, finger.l, finger.series) for index in range(count)]
    return sum(outline_area(row) for row in single_rows(kind, name, devices))


def matched_areas(sizes: Sizes) -> dict[str, float]:
    """Drawn area of every matched cell, by name."""
    return {cell.name: outline_area(cell) for cell in parts.cells(sizes)}


def single_area(sizes: Sizes) -> float:
    """Drawn area of the block's single devices, in rows as cells.device_rows cuts them."""
    return sum(outline_area(row) for row in parts.device_rows(sizes))


def block_area(sizes: Sizes) -> float:
    return ROUTING * (sum(matched_areas(sizes).values()) + single_area(sizes))


def sides(sizes: Sizes) -> dict[str, float]:
    return {cell.name: longest_side(cell) for cell in parts.cells(sizes)}


# Candidate fingers

def shape_name(kind: str, finger: Transistor) -> str:
    return f"{kind}_{finger.w:g}_{finger.series}".replace(".", "p")


def candidates(sizes: Sizes) -> dict[str, tuple[str, Transistor]]:
    fingers = {"source": (PFET, Transistor(sizes.sources.w, sizes.sources.l, 1, sizes.sources.series)),
               "pair": (PFET, PAIR_FINGER)}
    for width in PAIR_WIDTHS:
        finger = Transistor(width, GATE)
        fingers[shape_name("pair", finger)] = (PFET, finger)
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
    """One step of a part's ladder: its sizes and drawn area, in a matched cell and in single devices."""

    part: str
    finger: Transistor
    fingers: int
    area: float
    single: float = 0.0
    # the load that goes with a choice of sources
    load: Transistor | None = None

    @property
    def drawn(self) -> float:
        return self.area + self.single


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
        return self.gm_over_id(shape_name("pair", choice.finger), half / choice.fingers) * half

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
        found["load"] = (offset * ratio * load / gm_pair * self.slopes.pfet
                         * math.sqrt(2 / sources.load.area))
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
    """Choices by drawn area, keeping each one that beats every smaller one."""
    kept, best = [], math.inf
    for choice in sorted(choices, key=lambda item: (item.drawn, figure(item))):
        value = figure(choice)
        if value < best * (1 - 1e-9):
            kept.append(choice)
            best = value
    return kept


def load_for(finger: Transistor, fingers: int) -> Transistor:
    """One load finger at M1's density with a quarter of its current, twice as long as a source finger."""
    series = min(2 * finger.series, MOST_LOAD_SERIES)
    width = round(finger.w * fingers / 4 * series / finger.series, 2)
    return Transistor(width, finger.l, 1, series)


def pair_area(finger: Transistor, fingers: int) -> float | None:
    """Drawn area of the pair, or None when a side would be too long."""
    cell = MatchedPair(kind="p", w=finger.w, l=finger.l, fingers=fingers, series=finger.series)
    return outline_area(cell) if longest_side(cell) <= LONGEST_SIDE else None


def sources_area(finger: Transistor, fingers: int) -> float | None:
    """Drawn area of the sources' mirror, or None when no fold keeps it in bounds."""
    sizes = Sizes(sources=Sources(finger.w, finger.l, finger.series, fingers, fingers // 2, (1, 1)))
    cell = parts.sources(sizes)
    return outline_area(cell) if longest_side(cell) <= LONGEST_SIDE else None


def ladders(corners: list[Corner], lengths: dict[float, float], units: tuple[int, int]) -> dict[str, list[Choice]]:
    """Choices of every part by drawn area."""
    pairs = []
    for width in PAIR_WIDTHS:
        finger = Transistor(width, GATE)
        for count in PAIR_FINGERS:
            drawn = pair_area(finger, count)
            if drawn is not None:
                pairs.append(Choice("pair", finger, count, drawn))
    reference = min(pairs, key=lambda item: abs(item.fingers * item.finger.area - 1600))

    # Sinks: two sinks and their diode of as many fingers, in strong enough inversion
    sinks = []
    for width in SINK_WIDTHS:
        for series in SERIES:
            finger = Transistor(width, GATE, 1, series)
            for count in SINK_FINGERS:
                if gate_voltage(corners, "sink", finger, 0.5, count) <= MOST_SINK_VGS:
                    sinks.append(Choice("sinks", finger, count, 0.0, devices_area("n", "sinks", finger, 3 * count)))

    def sink_figure(choice: Choice) -> float:
        chosen = {"pair": reference, "sinks": choice, "sources": found_sources[0], "resistors": found_res[0]}
        return max(corner.terms(chosen)["sinks"] for corner in corners)

    # Sources: three copies and the tail at half a copy, with the loads at M1's density
    sources = []
    for width in SOURCE_WIDTHS:
        for series in SERIES:
            finger = Transistor(width, GATE, 1, series)
            for count in SOURCE_FINGERS:
                if gate_voltage(corners, "source", finger, 1.0, count) > MOST_SOURCE_VSG:
                    continue
                drawn = sources_area(finger, count)
                if drawn is not None:
                    load = load_for(finger, count)
                    sources.append(Choice("sources", finger, count, drawn, devices_area("p", "load", load, 2), load))

    def source_figure(choice: Choice) -> float:
        chosen = {"pair": reference, "sinks": sinks[0], "sources": choice, "resistors": found_res[0]}
        terms = [corner.terms(chosen) for corner in corners]
        return max(math.hypot(term["sources"], term["load"]) for term in terms)

    r1, r2 = units
    found_res = []
    for width in RESISTOR_WIDTHS:
        cell = ResistorArray(width=width, length=lengths[width], r1_units=r1, r2_units=r2)
        if longest_side(cell) <= LONGEST_SIDE:
            found_res.append(Choice("resistors", Transistor(width, lengths[width]), r1 + r2, outline_area(cell)))
    found_res.sort(key=lambda item: item.area)
    found_sources = sorted(sources, key=lambda item: item.area)
    if not sinks or not sources or not found_res or not pairs:
        raise ValueError("no sink, source, pair or resistor keeps its gate voltage and sides in bounds at every corner")
    return {
        "pair": pareto(pairs, lambda choice: max(corner.terms(dict(
            pair=choice, sinks=sinks[0], sources=found_sources[0], resistors=found_res[0]))["pair"]
            for corner in corners)),
        "sinks": pareto(sinks, sink_figure),
        "sources": pareto(sources, source_figure),
        "resistors": pareto(found_res, lambda choice: max(corner.resistor_terms[choice.finger.w] for corner in corners)),
    }


def search(corners: list[Corner], ladder: dict[str, list[Choice]], fixed: float, target: float = SIGMA_TARGET,
           report=say) -> tuple[dict[str, Choice], float]:
    """Every combination of the ladders' steps: of those that hold the sigma, the least drawn area in all among
    those whose matched cells keep under MATCHED_AREA with the fixed cells, or else the least matched area."""
    names = list(ladder)
    held, best_sigma = [], None
    for steps in itertools.product(*(ladder[name] for name in names)):
        chosen = dict(zip(names, steps))
        sigma = max(corner.sigma(chosen) for corner in corners)
        if best_sigma is None or sigma < best_sigma[0]:
            best_sigma = (sigma, chosen)
        if sigma <= target:
            matched = fixed + sum(step.area for step in steps)
            held.append((matched, matched + sum(step.single for step in steps), sigma, chosen))
    if not held:
        sigma, chosen = best_sigma
        report(f"no combination holds {target * 1e3:g} mV, least {sigma * 1e3:.2f} mV")
        return chosen, sigma
    within = [item for item in held if item[0] <= MATCHED_AREA]
    report(f"{len(held)} combinations hold {target * 1e3:g} mV, {len(within)} of them with the matched cells "
           f"under {MATCHED_AREA:g} um2")
    matched, total, sigma, chosen = (min(within, key=lambda item: (item[1], item[2])) if within
                                     else min(held, key=lambda item: (item[0], item[1], item[2])))
    report(f"chosen: matched cells {matched:.0f} um2, with the sinks and loads {total:.0f} um2, "
           f"worst sigma {sigma * 1e3:.2f} mV")
    return chosen, sigma


def apply(sizes: Sizes, chosen: dict[str, Choice], lengths: dict[float, float]) -> Sizes:
    # Each bias branch is one finger of the sources, so with M1 of two fingers it carries half a branch.
    # The sinks' diode then has as many fingers as a sink, which keeps each sink at half a branch.
    sources, sinks, res, pair = chosen["sources"], chosen["sinks"], chosen["resistors"], chosen["pair"]
    source = sources.finger
    count = sources.fingers
    bias = count // 2
    width = res.finger.w
    return dataclasses.replace(
        sizes,
        resistors=dataclasses.replace(sizes.resistors, width=width, unit_length=lengths[width]),
        pnp=Pnp(RATIO, 1),
        sources=Sources(source.w, source.l, source.series, count, count // 2, (bias, bias)),
        pair=Transistor(pair.finger.w, pair.finger.l, pair.fingers, pair.finger.series),
        sinks=Sinks(sinks.finger.w, sinks.finger.l, sinks.finger.series, sinks.fingers, sinks.fingers),
        load=sources.load,
        cascode=widest(sizes.cascode),
        cascode_bias=cascode_bias(Sizes().cascode_bias, bias / count),
    )


# The cascodes' diode was set for a bias branch of a quarter of M1. At that density it holds the
# folding nodes at 0.5 V to 0.8 V from 0 C to 85 C, over the sinks' saturation and with at least
# 0.68 V across the cascodes at ss, 3.0 V and 85 C; twice the current on the same diode lifted them
# to 1.14 V and left 0.26 V across the cascodes there.
DIODE_SHARE = 0.25


def cascode_bias(diode: Transistor, share: float) -> Transistor:
    """The cascodes' diode widened with its bias branch's share of M1, at the density it was set for."""
    return Transistor(round(diode.w * share / DIODE_SHARE, 2), diode.l, diode.fingers, diode.series)


def widest(size: Transistor) -> Transistor:
    """The same device in one finger, at the same W/L and gate area."""
    return Transistor(round(size.w * size.fingers, 2), size.l, 1, size.series)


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
    if max(sigmas.values()) > SIGMA_TARGET:
        misses.append("sigma " + ", ".join(f"{name} {value * 1e3:.2f} mV" for name, value in sigmas.items())
                      + f" over {SIGMA_TARGET * 1e3:g} mV")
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
    matched = sum(matched_areas(model.sizes).values())
    if matched > MATCHED_AREA:
        misses.append(f"matched cells {matched:.0f} um2 over {MATCHED_AREA:g} um2, because the smallest pair, "
                      f"sources and resistors that hold the sigma take that much with their rings, tracks and dummies")
    for name, side in sides(model.sizes).items():
        if side > LONGEST_SIDE:
            misses.append(f"{name} has a side of {side:.1f} um, over {LONGEST_SIDE:g} um")
    area = block_area(model.sizes)
    if area > AREA_LIMIT:
        misses.append(f"block estimate {area:.0f} um2 over {AREA_LIMIT:g} um2")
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
    fixed = sum(outline_area(cell) for cell in (parts.pnp(sizes), parts.compensation(sizes)))
    chosen, sigma = search(corners, ladder, fixed, SIGMA_TARGET, report)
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
    aims = (f"aimed at model sigma {SIGMA_TARGET * 1e3:g} mV at tt, ss and ff, drift {DRIFT_AIM:g} ppm/C, "
            f"{BRANCH * 1e6:g} uA a branch at tt, vref inside {VREF_WINDOW[0]:g} to {VREF_WINDOW[1]:g} V, "
            f"under {CURRENT_CEILING * 1e6:g} uA, matched cells under {MATCHED_AREA:g} um2 with sides under "
            f"{LONGEST_SIDE:g} um, block under {AREA_LIMIT:g} um2")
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
    print("Drawn area (um2)")
    for cell in parts.cells(sizes):
        outline = cell.outline
        print(f"  {cell.name:42}{outline.width:>8.1f} x {outline.height:<7.1f}{outline_area(cell):>9.0f}")
    matched = sum(matched_areas(sizes).values())
    print(f"  {'matched cells':42}{'':18}{matched:>9.0f}")
    for row in parts.device_rows(sizes):
        outline = row.outline
        print(f"  {row.name + ' (' + ', '.join(part.name for part in row.parts) + ')':42}"
              f"{outline.width:>8.1f} x {outline.height:<7.1f}{outline_area(row):>9.0f}")
    print(f"  {'single devices':42}{'':18}{single_area(sizes):>9.0f}")
    print(f"  {'block':42}{'':18}{block_area(sizes):>9.0f}  (x {ROUTING:g} for the routing between them)")
    print()
    for miss in misses:
        say(f"aim not met: {miss}")
    print(last)
    return 0


if __name__ == "__main__":
    sys.exit(main())
