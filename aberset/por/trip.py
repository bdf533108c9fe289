"""Trip point model of the POR detector"""

from __future__ import annotations

import argparse
import bisect
import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from aberset import kit as kitmod
from aberset import ngspice
from aberset.kit import NFET, PFET, PNP, XHIGH, Corner, Kit, KitError, thermal_voltage
from aberset.por.detector import Stack
from aberset.por.sizes import Sizes, load

# source of the diodes in the characterisation runs, near VSG + VEB at the trip
SOURCE = 2.0
# resistor common modes: R1 sits on the Q1 emitters, R2 between ve and s
R1_LEVEL = 0.65
R2_LEVEL = 2.3
SWEEP = (50e-9, 3e-6, 10e-9)
# the brown-out output resets the latch through an NMOS gate, taken as asserting above this level
BROWNOUT_OUTPUT = 0.8
TEMPERATURES = (0, 27, 85)
CURVE = tuple(range(0, 90, 5))


def resistor_device(width: float) -> str:
    return f"{XHIGH}_{width:.2f}".replace(".", "p")


@dataclass
class Devices:
    """Device curves of one corner and temperature from one ngspice run."""

    corner: Corner
    currents: list[float]
    vsg: list[float]
    vgs_mirror: list[float]
    veb1: list[float]
    veb8: list[float]
    r1_unit: float
    r2_unit: float

    def _at(self, values: list[float], current: float) -> float:
        if not self.currents[0] <= current <= self.currents[-1]:
            raise ValueError(f"{current:.3g} A lies outside the characterised range at {self.corner.label}")
        index = min(max(bisect.bisect_left(self.currents, current), 1), len(self.currents) - 1)
        low, high = self.currents[index - 1], self.currents[index]
        share = (current - low) / (high - low)
        return values[index - 1] + share * (values[index] - values[index - 1])

    def source_gate(self, current: float) -> float:
        return self._at(self.vsg, current)

    def gate_source_mirror(self, current: float) -> float:
        return self._at(self.vgs_mirror, current)

    def slope(self, values: list[float], current: float, step: float = 0.02) -> float:
        """d value / d ln I."""
        high = self._at(values, current * (1 + step))
        low = self._at(values, current * (1 - step))
        return (high - low) / math.log((1 + step) / (1 - step))


def characterisation_deck(kit: Kit, sizes: Sizes) -> str:
    diode, mirror, res = sizes.diode, sizes.mirror, sizes.resistors
    lines = [f"* detector devices at {kit.corner.label}", kit.header()]
    lines.append(f"vs s 0 {SOURCE}")
    lines += Stack("xd", "d", "d", "s", "s", PFET, diode).lines()
    lines += ["vsense d dx 0", "isweep dx 0 dc 1u"]
    lines += Stack("xn", "g", "g", "0", "0", NFET, mirror).lines()
    # the mirror carries the copy's current, k times the branch current
    lines.append(f"fn 0 g vsense {sizes.k}")
    lines += [f"xq0 0 0 e1 {PNP}", "fq0 0 e1 vsense 1"]
    lines += [f"xq{index} 0 0 e8 {PNP}" for index in range(1, 9)]
    lines.append("fq8 0 e8 vsense 1")
    device = resistor_device(res.width)
    for name, level in (("r1", R1_LEVEL), ("r2", R2_LEVEL)):
        lines += [f"v{name}a {name}a 0 {level + 0.005}", f"v{name}b {name}b 0 {level - 0.005}",
                  f"x{name} {name}a {name}b 0 {device} l={res.unit_length}"]
    start, stop, step = SWEEP
    lines += [".control", "set num_threads=1", f"dc isweep {start} {stop} {step}",
              "wrdata devices.txt v(d) v(g) v(e1) v(e8) i(vr1a) i(vr2a)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_devices(corner: Corner, folder: Path) -> Devices:
    rows = ngspice.table(folder / "devices.txt", 6)
    start, _, step = SWEEP
    currents = [start + index * step for index in range(len(rows))]
    r1 = -0.01 / rows[0][4]
    r2 = -0.01 / rows[0][5]
    if not (r1 > 0 and r2 > 0):
        raise ngspice.SimulationError(f"negative resistor unit at {corner.label}")
    return Devices(corner, currents, [SOURCE - row[0] for row in rows], [row[1] for row in rows],
                   [row[2] for row in rows], [row[3] for row in rows], r1, r2)


@dataclass
class Trip:
    corner: Corner
    ratio: int
    current: float
    trip: float
    vsg: float
    veb: float
    r1: float
    r2: float
    k: float
    loop_gain: float
    sensitivity: float
    detection: float
    slope_vsg: float
    slope_veb: float
    slope_mirror: float


def solve(devices: Devices, pnp: kitmod.PnpModel, sizes: Sizes, ratio: int = 8) -> Trip:
    """Branch crossover I1 = I2 and the supply at which it happens."""
    temp = devices.corner.temp
    r1 = sizes.resistors.r1_units * devices.r1_unit
    r2 = sizes.resistors.r2_units * devices.r2_unit

    def mismatch(current: float) -> float:
        return current * r1 - (pnp.veb(current, temp) - pnp.veb(current, temp, units=ratio))

    low, high = devices.currents[0] * 1.05, devices.currents[-1] / 1.05
    if mismatch(low) * mismatch(high) > 0:
        raise ValueError(f"no crossover between {low:.3g} A and {high:.3g} A at {devices.corner.label}")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if mismatch(low) * mismatch(middle) <= 0:
            high = middle
        else:
            low = middle
    current = math.sqrt(low * high)

    k = sizes.k
    vsg = devices.source_gate(current)
    veb = pnp.veb(current, temp)
    drop = (2 + 2 * k) * current * r2
    vt = thermal_voltage(temp)
    slope_vsg = devices.slope(devices.vsg, current)
    step = 0.02
    slope_veb = (pnp.veb(current * (1 + step), temp) - pnp.veb(current * (1 - step), temp)) / math.log((1 + step) / (1 - step))
    slope_veb_n = (pnp.veb(current * (1 + step), temp, units=ratio)
                   - pnp.veb(current * (1 - step), temp, units=ratio)) / math.log((1 + step) / (1 - step))
    slope_mirror = devices.slope(devices.vgs_mirror, current)
    loop_gain = drop / (vt * math.log(8))
    # trip change per volt of offset in the loop, with the slopes of VSG and VEB
    sensitivity = (drop + slope_vsg + slope_veb) / (current * r1 - (slope_veb - slope_veb_n))
    return Trip(devices.corner, ratio, current, drop + vsg + veb, vsg, veb, r1, r2, k, loop_gain, sensitivity,
                (2 + 2 * k) * current, slope_vsg, slope_veb, slope_mirror)


@dataclass
class Spread:
    pair: float
    copies: float
    mirror: float
    resistors: float
    pnp: float

    @property
    def total(self) -> float:
        return math.sqrt(self.pair ** 2 + self.copies ** 2 + self.mirror ** 2 + self.resistors ** 2 + self.pnp ** 2)


def spread(trip: Trip, kit: Kit, pnp: kitmod.PnpModel, sizes: Sizes) -> Spread:
    """Trip sigma by part, from the kit's mismatch terms."""
    diode, copy, mirror, res = sizes.diode, sizes.copy, sizes.mirror, sizes.resistors
    slope_p = kit.mismatch_slope(PFET)
    slope_n = kit.mismatch_slope(NFET)
    s_vsg, s_veb = trip.slope_vsg, trip.slope_veb
    g = trip.sensitivity

    # the copies turn each diode's gate voltage back into a current, so the decision is where the
    # copies' gates agree; the diode pair enters only through the PNP's slope
    # a comparison error e (I1 = I2 (1 + e)) moves the trip by c e: through the loop, and because the
    # total current and the diode and PNP drops are taken at I1
    drop = trip.trip - trip.vsg - trip.veb
    comparison = g * (s_veb + s_vsg) + drop / 2 + s_vsg + s_veb
    pair = abs(g - comparison / s_vsg) * slope_p * math.sqrt(2 / diode.area)
    copies = comparison / s_vsg * slope_p * math.sqrt(2 / copy.area)
    mirror_term = comparison / trip.slope_mirror * slope_n * math.sqrt(2 / mirror.area)

    values = kit.globals()
    unit_body = values["sw_mm_sky130_fd_pr__res_xhigh_po"]
    unit_head = values["sw_mm_sky130_fd_pr__res_generic_po_head"]
    resistor = kitmod.subcircuit(kit.continuous / "models_resistors.spice", XHIGH)
    local = resistor.params(values, {"w": res.width, "l": res.unit_length, "mult": 1.0})
    body, head = local["rbody0"], local["rhead0"] * local["sw_poly_head_res"]
    unit = math.sqrt((body * unit_body / math.sqrt(res.width * res.unit_length)) ** 2
                     + 2 * (head * unit_head / math.sqrt(res.width)) ** 2) / (body + 2 * head)
    resistors = math.sqrt((drop * unit / math.sqrt(res.r2_units)) ** 2
                          + ((drop + s_vsg + s_veb) * unit / math.sqrt(res.r1_units)) ** 2)

    temp = trip.corner.temp
    step = 1e-3
    d_is = (pnp.veb(trip.current, temp, is_scale=1 + step) - pnp.veb(trip.current, temp, is_scale=1 - step)) / (2 * step)
    d_bf = (pnp.veb(trip.current, temp, bf_scale=1 + step) - pnp.veb(trip.current, temp, bf_scale=1 - step)) / (2 * step)
    per_unit = math.hypot(d_is * pnp.sigma_is, d_bf * pnp.sigma_bf)
    pnp_term = g * per_unit * math.sqrt(1 + 1 / trip.ratio)
    return Spread(pair, copies, mirror_term, resistors, pnp_term)


def brownout_decks(kit: Kit, sizes: Sizes, top: float) -> tuple[str, str]:
    charge, m9, m10 = sizes.charge, sizes.m9, sizes.m10
    head = kit.header()
    charging = "\n".join([
        f"* n4 charge from {top} V at {kit.corner.label}", head,
        f"vdd vdd 0 pwl(0 0 1m {top} 1.5m {top})",
        *Stack("xch", "n4", "n4", "vdd", "n4", PFET, charge).lines(),
        *Stack("xm9", "o", "vdd", "n4", "n4", PFET, m9).lines(),
        *Stack("xm10", "o", "vdd", "0", "0", NFET, m10).lines(),
        f"c2 n4 0 {sizes.c2}",
        ".control", "set num_threads=1", "tran 1u 1.5m", "meas tran n4 find v(n4) at=1.5m", ".endc", ".end"]) + "\n"
    sweep = "\n".join([
        f"* M9 against M10 at {kit.corner.label}", head,
        "vn4 n4 0 N4LEVEL", f"vdd vdd 0 {top}",
        *Stack("xm9", "o", "vdd", "n4", "n4", PFET, m9).lines(),
        *Stack("xm10", "o", "vdd", "0", "0", NFET, m10).lines(),
        ".control", "set num_threads=1", f"dc vdd {top} 0 -0.002",
        f"meas dc level when v(o)={BROWNOUT_OUTPUT} cross=1", ".endc", ".end"]) + "\n"
    return charging, sweep


def brownout_level(kit: Kit, sizes: Sizes, top: float, n4: float, work: Path) -> float:
    """Supply at which M9, on n4 held at the given level, overcomes M10."""
    deck = brownout_decks(kit, sizes, top)[1].replace("N4LEVEL", f"{n4:.6f}")
    found = ngspice.figures(ngspice.run(deck, work))
    if "level" not in found:
        raise ngspice.SimulationError(f"M9 never overcomes M10 at {kit.corner.label} with n4 at {n4:.3f} V")
    return found["level"]


BROWNOUT_CASES = (("ss", 0, 3.0), ("sf", 0, 3.0), ("fs", 0, 3.0), ("ff", 85, 3.1))


def brownout(corners: dict[str, Corner], sizes: Sizes, work: Path, pdk_root=None, kit_name=kitmod.KIT,
             progress=None) -> dict[str, tuple[float, float]]:
    """Brown-out level, the vdd at which M9 on the held n4 overcomes M10."""
    charges = {}
    for name, temp, top in BROWNOUT_CASES:
        kit = Kit(corners[name].at(temp), pdk_root, kit_name)
        charges[f"{name}_{temp}"] = brownout_decks(kit, sizes, top)[0]
    runs = ngspice.run_all(charges, work / "charge", progress)
    levels = {}
    sweeps = {}
    for name, temp, top in BROWNOUT_CASES:
        key = f"{name}_{temp}"
        found = ngspice.figures(runs[key][1])
        if "n4" not in found:
            raise ngspice.SimulationError(f"the n4 charge run at {key} printed no n4")
        levels[key] = found["n4"]
        kit = Kit(corners[name].at(temp), pdk_root, kit_name)
        sweeps[key] = brownout_decks(kit, sizes, top)[1].replace("N4LEVEL", f"{found['n4']:.6f}")
    runs = ngspice.run_all(sweeps, work / "sweep", progress)
    result = {}
    for key, (_, output) in runs.items():
        found = ngspice.figures(output)
        if "level" not in found:
            raise ngspice.SimulationError(f"M9 never overcomes M10 at {key}")
        result[key] = (levels[key], found["level"])
    return result


@dataclass
class Model:
    sizes: Sizes
    corners: dict[str, Corner]
    devices: dict[tuple[str, float], Devices] = field(default_factory=dict)
    pnps: dict[str, kitmod.PnpModel] = field(default_factory=dict)
    kits: dict[str, Kit] = field(default_factory=dict)

    def trip(self, name: str, temp: float, ratio: int = 8) -> Trip:
        return solve(self.devices[(name, temp)], self.pnps[name], self.sizes, ratio)

    def spread(self, name: str, temp: float) -> Spread:
        trip = self.trip(name, temp)
        return spread(trip, self.kits[name], self.pnps[name], self.sizes)


def characterise(sizes: Sizes, work: Path, points=None, pdk_root=None, kit_name=kitmod.KIT,
                 limits: Path = kitmod.LIMITS, progress=None) -> Model:
    corners = kitmod.corners(limits)
    if points is None:
        points = {(name, temp) for name in corners for temp in TEMPERATURES} | {("tt", temp) for temp in CURVE}
    model = Model(sizes, corners)
    decks = {}
    for name, temp in sorted(points):
        kit = Kit(corners[name].at(temp), pdk_root, kit_name)
        model.kits.setdefault(name, kit)
        model.pnps.setdefault(name, kit.pnp())
        decks[f"{name}_{temp:g}"] = characterisation_deck(kit, sizes)
    runs = ngspice.run_all(decks, work, progress)
    for name, temp in points:
        folder, _ = runs[f"{name}_{temp:g}"]
        model.devices[(name, temp)] = read_devices(corners[name].at(temp), folder)
    return model


def report(model: Model, brownouts: dict[str, tuple[float, float]]) -> tuple[list[str], str]:
    sizes = model.sizes
    res = sizes.resistors
    lines = []
    names = list(model.corners)
    rows = {(name, temp): model.trip(name, temp) for name in names for temp in TEMPERATURES}
    faulted = {(name, temp): model.trip(name, temp, ratio=4) for name in names for temp in TEMPERATURES}

    def shape(size) -> str:
        return f"{size.fingers} x {size.w:g}/{size.l:g}" + (f" x {size.series} in series" if size.series > 1 else "")

    lines.append(f"Design: R1 = {res.r1_units} and R2 = {res.r2_units} units of xhigh_po {res.width} x "
                 f"{res.unit_length} um, k = {sizes.k:g}, diodes {shape(sizes.diode)}, copies {shape(sizes.copy)}, "
                 f"mirror {shape(sizes.mirror)}")
    lines.append("")
    lines.append("Trip at each corner (V), ratio 1:8 and 1:4")
    lines.append(f"{'corner':8}{'res':6}{'T (C)':>6}{'I (uA)':>9}{'R1 (k)':>9}{'R2 (k)':>9}{'VSG':>8}{'VEB':>8}"
                 f"{'trip':>8}{'1:4':>8}{'I det (uA)':>12}")
    for (name, temp), trip in rows.items():
        lines.append(f"{name:8}{model.corners[name].res:6}{temp:>6g}{trip.current * 1e6:>9.3f}{trip.r1 / 1e3:>9.1f}"
                     f"{trip.r2 / 1e3:>9.1f}{trip.vsg:>8.3f}{trip.veb:>8.3f}{trip.trip:>8.3f}"
                     f"{faulted[(name, temp)].trip:>8.3f}{trip.detection * 1e6:>12.2f}")
    lines.append("")
    lines.append("Temperature curve at tt")
    curve = [(temp, model.trip("tt", temp).trip) for temp in CURVE if ("tt", temp) in model.devices]
    lines.append("  ".join(f"{temp:g} C {value:.3f}" for temp, value in curve))
    if len(curve) > 1:
        lines.append(f"slope {1e3 * (curve[-1][1] - curve[0][1]) / (curve[-1][0] - curve[0][0]):+.2f} mV/K")
    lines.append("")
    lines.append("Loop gain and trip sigma by part (mV) at each corner's own temperature")
    lines.append(f"{'corner':8}{'G':>7}{'G eff':>7}{'pair':>8}{'copies':>8}{'mirror':>8}{'resist':>8}{'pnp':>8}{'total':>8}")
    sigmas = {}
    for name in names:
        temp = model.corners[name].temp
        trip = model.trip(name, temp)
        part = model.spread(name, temp)
        sigmas[name] = part.total
        lines.append(f"{name:8}{trip.loop_gain:>7.2f}{trip.sensitivity:>7.2f}{part.pair * 1e3:>8.2f}"
                     f"{part.copies * 1e3:>8.2f}{part.mirror * 1e3:>8.2f}{part.resistors * 1e3:>8.2f}"
                     f"{part.pnp * 1e3:>8.2f}{part.total * 1e3:>8.2f}")
    lines.append("")
    lines.append(f"Brown-out level (V), M9 {shape(sizes.m9)} against M10 {shape(sizes.m10)}, "
                 f"output at {BROWNOUT_OUTPUT} V")
    for key, (n4, level) in brownouts.items():
        name, temp = key.split("_")
        top = dict(((case[0], case[2]) for case in BROWNOUT_CASES))[name]
        lines.append(f"{name:8}{temp:>4} C  n4 {n4:.3f} V from {top} V  level {level:.3f} V")
    return lines, summary(list(rows.values()), list(faulted.values()),
                          [sigmas[name] for name in ("tt", "ss", "ff") if name in sigmas])


def summary(trips: list[Trip], faulted: list[Trip], sigmas: list[float]) -> str:
    """The model's last line: extremes of the trip, the least 1:4 trip and the greatest sigma."""
    if not trips or not faulted or not sigmas:
        raise ValueError("no trip, 1:4 trip or sigma to summarise")
    least = min(trip.trip for trip in trips)
    greatest = max(trip.trip for trip in trips)
    least_faulted = min(trip.trip for trip in faulted)
    return (f"trip: least {least:.3f} V, greatest {greatest:.3f} V, at 1:4 least {least_faulted:.3f} V, "
            f"sigma {max(sigmas) * 1e3:.1f} mV")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Trip point model of the POR detector")
    parser.add_argument("--sizes", type=Path, default=None, help="sizes file (default: aberset/por/sizes.toml)")
    parser.add_argument("--work", type=Path, default=Path("build/trip"), help="folder for the ngspice runs")
    parser.add_argument("--plot", type=Path, default=None, help="draw the temperature curve to this PNG")
    parser.add_argument("--kit", default=kitmod.KIT, help="process kit under PDK_ROOT")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        sizes = load(args.sizes) if args.sizes else load()
        corners = kitmod.corners()
        total = len({(name, temp) for name in corners for temp in TEMPERATURES} | {("tt", temp) for temp in CURVE})
        done = []

        def progress(name):
            done.append(name)
            print(f"trip: {len(done)} runs done ({name})", flush=True)

        print(f"trip: characterising the devices at {total} corners and temperatures", flush=True)
        model = characterise(sizes, args.work / "devices", kit_name=args.kit, progress=progress)
        print("trip: finding the brown-out levels", flush=True)
        brownouts = brownout(corners, sizes, args.work / "brownout", kit_name=args.kit, progress=progress)
        lines, last = report(model, brownouts)
        if args.plot:
            draw(model, args.plot)
    except (KitError, ngspice.SimulationError, ValueError, OSError) as error:
        print(f"trip: error: {error}", file=sys.stderr)
        return 1
    print(f"trip: done in {time.monotonic() - started:.0f} s")
    print()
    print("\n".join(lines))
    print()
    print(last)
    return 0


def draw(model: Model, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    temps = [temp for temp in CURVE if ("tt", temp) in model.devices]
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(temps, [model.trip("tt", temp).trip for temp in temps], marker="o", label="tt, 1:8")
    axes.plot(temps, [model.trip("tt", temp, ratio=4).trip for temp in temps], marker=".", linestyle="--",
              label="tt, 1:4")
    axes.axhspan(2.3, 2.8, color="0.9", zorder=0, label="specification")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Rising trip (V)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


if __name__ == "__main__":
    sys.exit(main())
