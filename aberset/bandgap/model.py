"""Bandgap reference model"""

from __future__ import annotations

import argparse
import math
import sys
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

from aberset import kit as kitmod
from aberset import ngspice
from aberset.bandgap.sizes import Sizes, SizesError, load
from aberset.kit import NFET, PFET, PNP, XHIGH, Corner, Kit, KitError, Scope, thermal_voltage
from aberset.por.detector import Stack
from aberset.por.sizes import Transistor
from aberset.por.trip import resistor_device

LIMITS = kitmod.ROOT / "signoff" / "bandgap.limits.toml"
TEMPERATURES = (0, 27, 85)
CURVE = tuple(range(0, 90, 5))
SIGMA_CORNERS = ("tt", "ss", "ff")
JOBS = 2

# feed current of every characterised finger, swept in ln I
SWEEP = (math.log(1e-9), math.log(8e-6), 0.05)
# drains of the two copies of a source finger, on either side of a and vref
DRAIN_LOW = 0.5
DRAIN_HIGH = 1.3
# the start-up pull-up works into node s, which the sense device holds near vss once the core conducts
STARTUP_DRAIN = 0.05
# one resistor unit with 10 mV across it at each of these levels, to compare with the code's value
RESISTOR_LEVELS = (0.6, 1.2)


def fingers_of(size: Transistor) -> Transistor:
    return Transistor(size.w, size.l, 1, size.series)


def units(sizes: Sizes) -> dict[str, tuple[str, Transistor]]:
    """Fingers that the model characterises: a source of M1 to M3, the pair, the load and the sinks."""
    sources = sizes.sources
    return {
        "source": (PFET, Transistor(sources.w, sources.l, 1, sources.series)),
        "pair": (PFET, fingers_of(sizes.pair)),
        "load": (PFET, fingers_of(sizes.load)),
        "sink": (NFET, Transistor(sizes.sinks.w, sizes.sinks.l, 1, sizes.sinks.series)),
    }


# Resistor unit

@dataclass(frozen=True)
class ResistorUnit:
    """One xhigh_po unit as ngspice evaluates the kit's subcircuit."""

    body: float
    head: float
    body_tc: tuple[float, float, float]
    head_tc: tuple[float, float, float]
    efac: float
    voltco: tuple[float, float]
    substrate: tuple[float, float, float, float, float]
    sigma: float
    # ngspice drops the body's tc1 and tc2 because the body's value depends on node voltages, so the
    # simulated body has no temperature term; True applies the card's terms as the kit means them
    body_temperature: bool = False

    @staticmethod
    def _factor(tc: tuple[float, float, float], temp: float) -> float:
        tc1, tc2, tnom = tc
        delta = temp - tnom
        return 1 + tc1 * delta + tc2 * delta * delta

    def value(self, temp: float, across: float = 0.0, level: float = 0.0) -> float:
        """Resistance with across volts over the unit and its r1 end at level volts above the substrate."""
        bp2, bq2 = self.voltco
        s1, s2, s3, s4, s5 = self.substrate
        body = self.body * (1 - bp2 + bp2 * math.sqrt(1 + (bq2 * abs(across) * self.efac) ** 2))
        body *= (s1 + s2 * math.tanh(s3 * (min(-2 * level, s4) + s5))) / (s1 + s2 * math.tanh(s3 * s5))
        if self.body_temperature:
            body *= self._factor(self.body_tc, temp)
        return body + 2 * self.head * self._factor(self.head_tc, temp)


def model_cards(cell: kitmod.Subcircuit) -> dict[str, list[tuple[str, str]]]:
    cards = {}
    for statement in cell.body[1:]:
        words = statement.split()
        if words[0].lower() == ".model" and len(words) > 2:
            rest = statement.split(None, 3)[3] if len(words) > 3 else ""
            cards[words[1].lower()] = kitmod.assignments(rest)
    return cards


def resistor_unit(kit: Kit, width: float, length: float, body_temperature: bool = False) -> ResistorUnit:
    path = kit.continuous / "models_resistors.spice"
    values = kit.globals()
    cell = kitmod.subcircuit(path, XHIGH)
    local = cell.params(values, {"w": width, "l": length, "mult": 1.0})
    cards = model_cards(cell)

    # Read the temperature terms of both cards
    terms = {}
    for name in ("resbody", "reshead"):
        if name not in cards:
            raise KitError(f"{XHIGH} in {path} has no model card {name}")
        scope = Scope(parent=local)
        given = dict(cards[name])
        for key, text in given.items():
            scope.define(key, text)
        missing = [key for key in ("tc1", "tc2", "tnom") if key not in given]
        if missing:
            raise KitError(f"the card {name} in {path} gives no {', '.join(missing)}")
        terms[name] = (scope["tc1"], scope["tc2"], scope["tnom"])

    # Body, heads and their mismatch
    body = local["rbody0"]
    head = local["rhead0"] * local["sw_poly_head_res"]
    spread_body = values["sw_mm_sky130_fd_pr__res_xhigh_po"] * values["mismatch_factor"]
    spread_head = values["sw_mm_sky130_fd_pr__res_generic_po_head"] * values["mismatch_factor"]
    sigma = math.sqrt((body * spread_body / math.sqrt(width * length)) ** 2
                      + 2 * (head * spread_head / math.sqrt(width)) ** 2) / (body + 2 * head)
    return ResistorUnit(body, head, terms["resbody"], terms["reshead"], local["efac"],
                        (local["bp2"], local["bq2"]), tuple(local[f"sub{index}"] for index in range(1, 6)),
                        sigma, body_temperature)


# Device curves

@dataclass
class Devices:
    """Curves of the characterised fingers at one corner and temperature, from one ngspice run."""

    corner: Corner
    log_currents: list[float]
    gates: dict[str, list[float]]
    low: list[float]
    high: list[float]
    veb1: list[float]
    veb8: list[float]
    startup: float
    resistors: tuple[float, ...]

    def _at(self, values: list[float], current: float) -> float:
        if current <= 0:
            raise ValueError(f"no current ({current:.3g} A) to look up at {self.corner.label}")
        start = self.log_currents[0]
        step = self.log_currents[1] - start
        place = (math.log(current) - start) / step
        if not 0 <= place <= len(self.log_currents) - 1:
            raise ValueError(f"{current:.3g} A per finger lies outside the characterised range at {self.corner.label}")
        index = min(int(place), len(self.log_currents) - 2)
        share = place - index
        return values[index] + share * (values[index + 1] - values[index])

    def gate_voltage(self, name: str, current: float) -> float:
        """VSG or VGS of one finger at this current."""
        return self._at(self.gates[name], current)

    def gm_over_id(self, name: str, current: float, step: float = 0.05) -> float:
        high = self._at(self.gates[name], current * math.exp(step))
        low = self._at(self.gates[name], current * math.exp(-step))
        return 2 * step / (high - low)

    def source_ratio(self, current: float, drain: float, reference: float) -> float:
        """Current of a source finger with its drain at drain over one at reference, gates shared."""
        low, high = self._at(self.low, current), self._at(self.high, current)

        def at(level: float) -> float:
            return low + (level - DRAIN_LOW) / (DRAIN_HIGH - DRAIN_LOW) * (high - low)

        return at(drain) / at(reference)


def characterisation_deck(kit: Kit, sizes: Sizes, temps, fingers: dict[str, tuple[str, Transistor]]) -> str:
    corner = kit.corner
    res = sizes.resistors
    start, stop, step = SWEEP
    lines = [f"* bandgap devices at {corner.name}", kit.header(), f"vdd vdd 0 {corner.vdd:g}", f"vx x 0 {start}"]

    # Diode fingers fed from the swept current
    for name, (device, finger) in fingers.items():
        gate = f"g_{name}"
        if device == PFET:
            lines += Stack(f"x{name}", gate, gate, "vdd", "vdd", PFET, finger).lines()
            lines.append(f"b{name} {gate} 0 i=exp(v(x))")
        else:
            lines += Stack(f"x{name}", gate, gate, "0", "0", NFET, finger).lines()
            lines.append(f"b{name} vdd {gate} i=exp(v(x))")

    # Source copies at two drain levels
    source = fingers["source"][1]
    lines += Stack("xcopy_low", "dlow", "g_source", "vdd", "vdd", PFET, source).lines() + [f"vlow dlow 0 {DRAIN_LOW}"]
    lines += Stack("xcopy_high", "dhigh", "g_source", "vdd", "vdd", PFET, source).lines()
    lines.append(f"vhigh dhigh 0 {DRAIN_HIGH}")

    # PNP units fed like Q0 and Q1
    lines += [f"xq0 0 0 e0 {PNP}", "bq0 0 e0 i=exp(v(x))"]
    lines += [f"xq1_{index} 0 0 e8 {PNP}" for index in range(sizes.pnp.ratio)] + ["bq1 0 e8 i=exp(v(x))"]

    # Start-up pull-up and resistor units
    lines += Stack("xpullup", "su", "0", "vdd", "vdd", PFET, sizes.startup_pullup).lines()
    lines.append(f"vsu su 0 {STARTUP_DRAIN}")
    device = resistor_device(res.width)
    for index, level in enumerate(RESISTOR_LEVELS):
        lines += [f"vr{index}a r{index}a 0 {level + 0.005}", f"vr{index}b r{index}b 0 {level - 0.005}",
                  f"xr{index} r{index}a r{index}b 0 {device} l={res.unit_length:g}"]

    vectors = ["v(x)"] + [f"v(g_{name})" for name in fingers] + ["i(vlow)", "i(vhigh)", "v(e0)", "v(e8)", "i(vsu)"]
    vectors += [f"i(vr{index}a)" for index in range(len(RESISTOR_LEVELS))]
    lines += [".control", "set num_threads=1"]
    for temp in temps:
        lines += [f"option temp={temp:g}", f"dc vx {start} {stop} {step}",
                  f"wrdata devices_{temp:g}.txt {' '.join(vectors)}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_devices(corner: Corner, folder: Path, fingers: dict[str, tuple[str, Transistor]]) -> Devices:
    names = list(fingers)
    columns = 1 + len(names) + 5 + len(RESISTOR_LEVELS)
    rows = ngspice.table(folder / f"devices_{corner.temp:g}.txt", columns)
    if any(len(row) < columns for row in rows):
        raise ngspice.SimulationError(f"{folder / f'devices_{corner.temp:g}.txt'} has short rows")
    gates = {}
    for index, name in enumerate(names, start=1):
        values = [row[index] for row in rows]
        gates[name] = [corner.vdd - value for value in values] if fingers[name][0] == PFET else values
    base = 1 + len(names)
    # the copies push current into their drain sources, the resistor units draw it out of theirs
    resistors = tuple(-0.01 / rows[0][base + 5 + index] for index in range(len(RESISTOR_LEVELS)))
    if min(resistors) <= 0:
        raise ngspice.SimulationError(f"a resistor unit drew no current at {corner.label}")
    return Devices(corner, [row[0] for row in rows], gates, [row[base] for row in rows],
                   [row[base + 1] for row in rows], [row[base + 2] for row in rows], [row[base + 3] for row in rows],
                   rows[0][base + 4], resistors)


# Core

@dataclass
class Core:
    corner: Corner
    current: float
    i1: float
    i2: float
    i3: float
    a: float
    veb8: float
    veb2: float
    r1: float
    r2: float
    m3: float
    vref: float


def chain(unit: ResistorUnit, temp: float, current: float, bottom: float, count: int) -> float:
    """Resistance of count units in series from bottom volts up, each at its own level."""
    drop = current * unit.value(temp)
    return sum(unit.value(temp, drop, bottom + (index + 0.5) * drop) for index in range(count))


def solve(devices: Devices, pnp: kitmod.PnpModel, unit: ResistorUnit, sizes: Sizes, offset: float = 0.0,
          errors: tuple[float, float, float] = (0.0, 0.0, 0.0), resistor_shift: tuple[float, float] = (0.0, 0.0),
          veb_shift: tuple[float, float, float] = (0.0, 0.0, 0.0)) -> Core:
    """Core with a held to b + offset, M1 to M3 off by the given relative errors."""
    corner = devices.corner
    temp = corner.temp
    res, ratio, q2_units = sizes.resistors, sizes.pnp.ratio, sizes.pnp.q2_units
    e1, e2, e3 = errors

    # Find the branch current where Q0 and Q1 with R1 balance
    log_current = math.log(thermal_voltage(temp) * math.log(ratio) / (res.r1_units * unit.value(temp)))
    for _ in range(60):
        current = math.exp(log_current)
        i1, i2 = current * (1 + e1), current * (1 + e2)
        veb8 = pnp.veb(i2, temp, units=ratio) + veb_shift[1]
        r1 = chain(unit, temp, i2, veb8, res.r1_units) * math.exp(resistor_shift[0])
        a = pnp.veb(i1, temp) + veb_shift[0]
        residual = a - offset - veb8 - i2 * r1
        step = residual / (i2 * r1)
        log_current += step
        if abs(step) < 1e-12:
            break
    else:
        raise ValueError(f"the core found no balance at {corner.label}")
    current = math.exp(log_current)
    i1, i2 = current * (1 + e1), current * (1 + e2)
    a = pnp.veb(i1, temp) + veb_shift[0]
    veb8 = pnp.veb(i2, temp, units=ratio) + veb_shift[1]
    r1 = chain(unit, temp, i2, veb8, res.r1_units) * math.exp(resistor_shift[0])

    # Settle M3 on its own drain voltage
    m3, vref = 1.0, a
    per_finger = current / sizes.sources.fingers
    for _ in range(4):
        i3 = current * (1 + e3) * m3
        veb2 = pnp.veb(i3, temp, units=q2_units) + veb_shift[2]
        r2 = chain(unit, temp, i3, veb2, res.r2_units) * math.exp(resistor_shift[1])
        vref = veb2 + i3 * r2
        m3 = devices.source_ratio(per_finger, vref, a)
    i3 = current * (1 + e3) * m3
    veb2 = pnp.veb(i3, temp, units=q2_units) + veb_shift[2]
    r2 = chain(unit, temp, i3, veb2, res.r2_units) * math.exp(resistor_shift[1])
    return Core(corner, current, i1, i2, i3, a, veb8, veb2, r1, r2, m3, veb2 + i3 * r2)


# Spread

PARTS = ("pair", "load", "sinks", "m1", "m2", "m3", "resistors", "pnp")


@dataclass
class Spread:
    pair: float
    load: float
    sinks: float
    m1: float
    m2: float
    m3: float
    resistors: float
    pnp: float
    # change of vref per volt of offset, per unit of current error, per unit of ln R, per volt of VEB
    weights: dict[str, float] = field(default_factory=dict)
    # change of vref per volt of threshold in each device
    per_threshold: dict[str, float] = field(default_factory=dict)

    @property
    def parts(self) -> dict[str, float]:
        return {name: getattr(self, name) for name in PARTS}

    @property
    def total(self) -> float:
        return math.sqrt(sum(value ** 2 for value in self.parts.values()))


WEIGHT_STEPS = {"offset": 1e-4, "e1": 1e-3, "e2": 1e-3, "e3": 1e-3, "r1": 1e-3, "r2": 1e-3,
                "q0": 1e-4, "q1": 1e-4, "q2": 1e-4}


def weights(devices: Devices, pnp: kitmod.PnpModel, unit: ResistorUnit, sizes: Sizes) -> dict[str, float]:
    """Derivatives of vref, each from a pair of solves either side of the balance."""
    found = {}
    for name, step in WEIGHT_STEPS.items():
        values = []
        for sign in (1, -1):
            delta = sign * step
            kwargs = {}
            if name == "offset":
                kwargs["offset"] = delta
            elif name.startswith("e"):
                errors = [0.0, 0.0, 0.0]
                errors[int(name[1]) - 1] = delta
                kwargs["errors"] = tuple(errors)
            elif name.startswith("r"):
                kwargs["resistor_shift"] = (delta, 0.0) if name == "r1" else (0.0, delta)
            else:
                shift = [0.0, 0.0, 0.0]
                shift[int(name[1])] = delta
                kwargs["veb_shift"] = tuple(shift)
            values.append(solve(devices, pnp, unit, sizes, **kwargs).vref)
        found[name] = (values[0] - values[1]) / (2 * step)
    return found


@dataclass(frozen=True)
class Slopes:
    """Threshold mismatch of the kit's devices in V um, and the PNP unit's IS and BF terms."""

    pfet: float
    nfet: float
    sigma_is: float
    sigma_bf: float


def slopes(kit: Kit, pnp: kitmod.PnpModel) -> Slopes:
    return Slopes(kit.mismatch_slope(PFET), kit.mismatch_slope(NFET), pnp.sigma_is, pnp.sigma_bf)


def gains(core: Core, devices: Devices, sizes: Sizes) -> dict[str, float]:
    """gm over Id of the source fingers, and the gm of the pair, load and sinks at their currents."""
    sources, sinks = sizes.sources, sizes.sinks
    current = core.current
    half = current * sources.share(sources.tail) / 2
    load = current * sizes.load_share
    sink = current * sources.share(sources.bias[0]) * sinks.fingers / sinks.diode
    if load <= 0:
        raise ValueError(f"the sinks carry {sink * 1e9:.0f} nA, no more than half the tail's {2 * half * 1e9:.0f} nA")
    return {
        "source": devices.gm_over_id("source", current / sources.fingers),
        "pair": devices.gm_over_id("pair", half / sizes.pair.fingers) * half,
        "load": devices.gm_over_id("load", load / sizes.load.fingers) * load,
        "sinks": devices.gm_over_id("sink", sink / sinks.fingers) * sink,
    }


def spread_from(weight: dict[str, float], gain: dict[str, float], core: Core, pnp: kitmod.PnpModel,
                unit: ResistorUnit, sizes: Sizes, slope: Slopes) -> Spread:
    sources, res = sizes.sources, sizes.resistors
    offset = abs(weight["offset"])
    per = {
        "pair": offset,
        "load": offset * gain["load"] / gain["pair"],
        "sinks": offset * gain["sinks"] / gain["pair"],
        "m1": abs(weight["e1"]) * gain["source"],
        "m2": abs(weight["e2"]) * gain["source"],
        "m3": abs(weight["e3"]) * gain["source"],
    }
    # every pair of devices differs by sqrt(2) of one device's threshold spread
    pair = per["pair"] * slope.pfet * math.sqrt(2 / sizes.pair.area)
    load = per["load"] * slope.pfet * math.sqrt(2 / sizes.load.area)
    sinks = per["sinks"] * slope.nfet * math.sqrt(2 / sizes.sinks.device.area)
    source = slope.pfet / math.sqrt(sources.core.area)
    resistors = math.hypot(weight["r1"] * unit.sigma / math.sqrt(res.r1_units),
                           weight["r2"] * unit.sigma / math.sqrt(res.r2_units))

    return Spread(pair, load, sinks, per["m1"] * source, per["m2"] * source, per["m3"] * source, resistors,
                  pnp_spread(weight, core, pnp, sizes, slope), weight, per)


def pnp_spread(weight: dict[str, float], core: Core, pnp: kitmod.PnpModel, sizes: Sizes, slope: Slopes) -> float:
    """Spread of vref from the IS and BF mismatch of Q0, Q1 and Q2."""
    temp = core.corner.temp

    def per_unit(current: float) -> float:
        step = 1e-3
        d_is = (pnp.veb(current, temp, is_scale=1 + step) - pnp.veb(current, temp, is_scale=1 - step)) / (2 * step)
        d_bf = (pnp.veb(current, temp, bf_scale=1 + step) - pnp.veb(current, temp, bf_scale=1 - step)) / (2 * step)
        return math.hypot(d_is * slope.sigma_is, d_bf * slope.sigma_bf)

    ratio, q2_units = sizes.pnp.ratio, sizes.pnp.q2_units
    return math.sqrt((weight["q0"] * per_unit(core.i1)) ** 2
                     + (weight["q1"] * per_unit(core.i2 / ratio) / math.sqrt(ratio)) ** 2
                     + (weight["q2"] * per_unit(core.i3 / q2_units) / math.sqrt(q2_units)) ** 2)


# Supply current

@dataclass
class Supply:
    core: float
    tail: float
    bias: float
    load: float
    startup: float

    @property
    def total(self) -> float:
        return self.core + self.tail + self.bias + self.load + self.startup


def supply(core: Core, devices: Devices, sizes: Sizes) -> Supply:
    sources = sizes.sources
    current = core.current
    return Supply(core.i1 + core.i2 + core.i3, current * sources.share(sources.tail),
                  current * sum(sources.share(fingers) for fingers in sources.bias),
                  2 * current * sizes.load_share, devices.startup)


# Model

@dataclass
class Model:
    sizes: Sizes
    corners: dict[str, Corner]
    devices: dict[tuple[str, float], Devices] = field(default_factory=dict)
    pnps: dict[str, kitmod.PnpModel] = field(default_factory=dict)
    resistors: dict[str, ResistorUnit] = field(default_factory=dict)
    slopes: dict[str, Slopes] = field(default_factory=dict)
    cores: dict[tuple[str, float], Core] = field(default_factory=dict)
    spreads: dict[tuple[str, float], Spread] = field(default_factory=dict)

    def core(self, name: str, temp: float) -> Core:
        key = (name, temp)
        if key not in self.cores:
            if key not in self.devices:
                raise ValueError(f"{name} at {temp:g} C was not characterised")
            self.cores[key] = solve(self.devices[key], self.pnps[name], self.resistors[name], self.sizes)
        return self.cores[key]

    def vref(self, name: str, temp: float) -> float:
        return self.core(name, temp).vref

    def curve(self, name: str) -> list[tuple[float, float]]:
        return [(temp, self.vref(name, temp)) for temp in CURVE]

    def drift(self, name: str) -> float:
        """Box-method drift from 0 C to 85 C in 5 C steps, in ppm/C."""
        return box_drift([value for _, value in self.curve(name)], CURVE[-1] - CURVE[0])

    def spread(self, name: str, temp: float | None = None) -> Spread:
        temp = self.corners[name].temp if temp is None else temp
        key = (name, temp)
        if key not in self.spreads:
            devices, pnp, unit = self.devices[key], self.pnps[name], self.resistors[name]
            core = self.core(name, temp)
            self.spreads[key] = spread_from(weights(devices, pnp, unit, self.sizes), gains(core, devices, self.sizes),
                                            core, pnp, unit, self.sizes, self.slopes[name])
        return self.spreads[key]

    def sigma(self, name: str) -> float:
        """Model sigma of vref at the corner's own temperature."""
        return self.spread(name).total

    def supply(self, name: str, temp: float) -> Supply:
        return supply(self.core(name, temp), self.devices[(name, temp)], self.sizes)


def box_drift(values: list[float], span: float) -> float:
    if len(values) < 2:
        raise ValueError("a drift needs at least two temperatures")
    mean = sum(values) / len(values)
    return (max(values) - min(values)) / (mean * span) * 1e6


def read_kit(corner: Corner, sizes: Sizes, pdk_root=None, kit_name: str = kitmod.KIT,
             body_temperature: bool = False) -> tuple[Kit, kitmod.PnpModel, ResistorUnit, Slopes]:
    """The kit's PNP, resistor unit and mismatch terms at one corner, read from its model files."""
    kit = Kit(corner, pdk_root, kit_name)
    pnp = kit.pnp()
    unit = resistor_unit(kit, sizes.resistors.width, sizes.resistors.unit_length, body_temperature)
    return kit, pnp, unit, slopes(kit, pnp)


def characterise(sizes: Sizes, work: Path, points: dict[str, tuple[float, ...]] | None = None, pdk_root=None,
                 kit_name: str = kitmod.KIT, limits: Path = LIMITS, progress=None, jobs: int = JOBS,
                 fingers: dict[str, tuple[str, Transistor]] | None = None, body_temperature: bool = False) -> Model:
    """Model of the bandgap at the given temperatures of each corner, every corner from 0 C to 85 C if none."""
    corners = kitmod.corners(limits)
    if points is None:
        points = {name: tuple(sorted(set(CURVE) | set(TEMPERATURES))) for name in corners}
    fingers = fingers or units(sizes)
    model = Model(sizes, corners)
    decks = {}
    for name, temps in points.items():
        if name not in corners:
            raise ValueError(f"{limits} names no corner {name}")
        kit, model.pnps[name], model.resistors[name], model.slopes[name] = read_kit(
            corners[name], sizes, pdk_root, kit_name, body_temperature)
        decks[name] = characterisation_deck(kit, sizes, temps, fingers)
    runs = ngspice.run_all(decks, work, progress, jobs=jobs)
    for name, temps in points.items():
        folder, _ = runs[name]
        for temp in temps:
            model.devices[(name, temp)] = read_devices(corners[name].at(temp), folder, fingers)
    return model


# Figures for the schematic comparison

def figures(sizes_path: Path | None = None, work: Path | None = None, pdk_root=None,
            kit_name: str = kitmod.KIT, jobs: int = JOBS) -> Model:
    """The model at every corner from 0 C to 85 C. model.vref(corner, temp), model.drift(corner) and
    model.sigma(corner) give the figures to set beside the schematic's."""
    sizes = load(sizes_path) if sizes_path else load()
    work = work or Path(tempfile.mkdtemp(prefix="aberset-bandgap-"))
    return characterise(sizes, work, pdk_root=pdk_root, kit_name=kit_name, jobs=jobs)


# Report

def summary(vrefs: list[float], drifts: list[float], sigmas: list[float], currents: list[float]) -> str:
    """The model's last line: extremes of vref, the worst drift and sigma, the greatest current."""
    if not vrefs or not drifts or not sigmas or not currents:
        raise ValueError("no vref, drift, sigma or current to summarise")
    return (f"bandgap: vref least {min(vrefs):.4f} V, greatest {max(vrefs):.4f} V, drift {max(drifts):.1f} ppm/C, "
            f"sigma {max(sigmas) * 1e3:.1f} mV, current {max(currents) * 1e6:.1f} uA")


def shape(size: Transistor) -> str:
    return f"{size.fingers} x {size.w:g}/{size.l:g}" + (f" x {size.series} in series" if size.series > 1 else "")


def report(model: Model) -> tuple[list[str], str]:
    sizes = model.sizes
    res, sources = sizes.resistors, sizes.sources
    names = list(model.corners)
    tt = model.core("tt", 27)
    lines = [f"Design: R1 {res.r1_units} and R2 {res.r2_units} units of xhigh_po {res.width:g} x {res.unit_length:g} um "
             f"(R2/R1 {res.ratio:.4f}, R1 {tt.r1 / 1e3:.2f} kOhm at tt and 27 C), PNP 1:{sizes.pnp.ratio} with Q2 of "
             f"{sizes.pnp.q2_units}, sources {shape(sources.core)}, pair {shape(sizes.pair)}, "
             f"load {shape(sizes.load)}, sinks {shape(sizes.sinks.device)}", ""]

    lines.append("vref at each corner (V) and box-method drift from 0 C to 85 C")
    lines.append(f"{'corner':8}{'res':6}{'vdd':>5}{'I 27 C (uA)':>13}{'0 C':>9}{'27 C':>9}{'85 C':>9}{'ppm/C':>8}")
    vrefs, drifts = [], []
    for name in names:
        corner = model.corners[name]
        values = [model.vref(name, temp) for temp in TEMPERATURES]
        vrefs += values
        drifts.append(model.drift(name))
        lines.append(f"{name:8}{corner.res:6}{corner.vdd:>5g}{model.core(name, 27).current * 1e6:>13.4f}"
                     + "".join(f"{value:>9.4f}" for value in values) + f"{drifts[-1]:>8.1f}")
    lines += ["", "vref at tt (V)", "  ".join(f"{temp:g} C {value:.4f}" for temp, value in model.curve("tt")), ""]

    lines.append("vref sigma by part (mV) at each corner's own temperature")
    lines.append(f"{'corner':10}" + "".join(f"{part:>10}" for part in PARTS) + f"{'total':>10}")
    sigmas = []
    for name in names:
        part = model.spread(name)
        if name in SIGMA_CORNERS:
            sigmas.append(part.total)
        lines.append(f"{model.corners[name].label:10}" + "".join(f"{value * 1e3:>10.2f}" for value in part.parts.values())
                     + f"{part.total * 1e3:>10.2f}")
    part = model.spread("tt", 27)
    lines.append("weights at tt and 27 C: " + ", ".join(
        f"{name} {value:.3f}" for name, value in part.weights.items())
        + " (V/V for offset and VEB, V per unit for current errors and ln R)")
    lines.append("vref per mV of threshold at tt and 27 C: " + ", ".join(
        f"{name} {value:.2f}" for name, value in part.per_threshold.items()))
    lines.append("")

    lines.append("Supply current (uA)")
    lines.append(f"{'corner':10}{'core':>8}{'tail':>8}{'bias':>8}{'load':>8}{'start-up':>10}{'total':>8}")
    currents = []
    for name in names:
        for temp in TEMPERATURES:
            drawn = model.supply(name, temp)
            currents.append(drawn.total)
            lines.append(f"{model.corners[name].at(temp).label:10}{drawn.core * 1e6:>8.3f}{drawn.tail * 1e6:>8.3f}"
                         f"{drawn.bias * 1e6:>8.3f}{drawn.load * 1e6:>8.3f}{drawn.startup * 1e6:>10.4f}"
                         f"{drawn.total * 1e6:>8.3f}")
    return lines, summary(vrefs, drifts, sigmas, currents)


def draw(model: Model, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for name in model.corners:
        temps, values = zip(*model.curve(name))
        axes.plot(temps, [value * 1e3 for value in values], marker=".", label=name)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("vref (mV)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, ncol=5)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Model of the bandgap reference")
    parser.add_argument("--sizes", type=Path, default=None, help="sizes file (default: aberset/bandgap/sizes.toml)")
    parser.add_argument("--work", type=Path, default=None, help="folder for the ngspice runs (default: a new temporary one)")
    parser.add_argument("--plot", type=Path, default=None, help="draw vref against temperature to this PNG")
    parser.add_argument("--kit", default=kitmod.KIT, help="process kit under PDK_ROOT")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at a time")
    args = parser.parse_args(argv)
    started = time.monotonic()
    work = args.work or Path(tempfile.mkdtemp(prefix="aberset-bandgap-"))
    try:
        sizes = load(args.sizes) if args.sizes else load()
        corners = kitmod.corners(LIMITS)
        done = []

        def progress(name):
            done.append(name)
            print(f"bandgap: {len(done)} of {len(corners)} runs done ({name})", flush=True)

        print(f"bandgap: characterising the devices at {len(corners)} corners from 0 C to 85 C in {work}", flush=True)
        model = characterise(sizes, work, kit_name=args.kit, progress=progress, jobs=args.jobs)
        print("bandgap: solving the core and its spread", flush=True)
        lines, last = report(model)
        if args.plot:
            draw(model, args.plot)
    except (KitError, SizesError, ngspice.SimulationError, ValueError, OSError) as error:
        print(f"bandgap: error: {error}", file=sys.stderr)
        return 1
    print(f"bandgap: done in {time.monotonic() - started:.0f} s")
    print()
    print("\n".join(lines))
    print()
    print(last)
    return 0


if __name__ == "__main__":
    sys.exit(main())
