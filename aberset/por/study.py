"""POR characterisation study"""

from __future__ import annotations

import argparse
import csv
import itertools
import math
import os
import re
import signal
import statistics
import subprocess
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

from aberset.kit import ROOT

CONFIG = "signoff/por.toml"
OUT = ROOT / "build" / "study"
DOC = ROOT / "doc" / "study"
JOBS = 8
GENERATOR = "python -m aberset.por.study"

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (0, 27, 85)
TRIP_TEMPS = (0, 27, 55, 85)

# Points of the single-corner parts
SLOW_RAMP_POINTS = (("tt", 27), ("ss", 0), ("ff", 85))
DIP_POINTS = (("tt", 27), ("ss", 0), ("ff", 85), ("sf", 0), ("fs", 85))
MISMATCH_POINTS = (("sf", 0), ("fs", 85))
HOLD_POINTS = (("tt", 0), ("ff", 0))

DEPTHS = ("0", "0.5", "0.8", "1.0", "1.2", "1.4", "1.6", "1.8", "2.0", "2.2")
DURATIONS = ("1u", "5u", "20u", "100u", "1m")
FALL_RATES = ("1000", "100")
SAG_BOTTOMS = ("2.0", "1.5")
LEVELS = ("2.0", "2.25")
SAMPLES = 40
HOLD_SAMPLES = 10
SEED = 7
REPOWER = {"low": ("0.8",), "recovery": ("100e-6",)}
HOLD_LEVEL = ("2.25",)

# Limits of the misses
RELEASE_FLOOR = 2.3
TRIP_CEILING = 2.8
DEEP_DIP = 1.2
LONG_DIP = 5e-6
RESET_WIDTH = 10e-6
MARGIN = 0.050
TOLERANCE = 1e-9

# Figures each bench must print
FIGURES = {
    "study_ramp": ("held", "released", "trip_rise", "release_delay"),
    "study_dip": ("asserted", "released", "reset_width"),
    "study_fall": ("released_before", "asserted", "assert_vdd"),
    "study_sag": ("released_before", "asserted", "assert_vdd", "released_after"),
    "rising_dip": ("held", "held_max"),
    "ramp": ("trip_rise",),
    "repower": ("held", "released", "release_vdd"),
}

# Figures read from each mismatch sample's run log, the first being the one checked against signoff's spread
SAMPLE_FIGURES = {
    "ramp": ("trip_rise",),
    "repower": ("release_vdd", "held", "released"),
    "rising_dip": ("held_max", "held"),
}

PARAMETERS = ("rise", "depth", "duration", "rate", "bottom", "level", "low", "recovery")
COLUMNS = ("part", "bench", "corner", "temp", *PARAMETERS, "sample",
           "held", "released", "trip_rise", "release_delay", "asserted", "reset_width", "held_max", "release_vdd",
           "released_before", "assert_vdd", "released_after",
           "mean", "sigma", "margin_low", "margin_high", "miss", "run")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
POINT_LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<parameters>(?: \w+=[^\s:]+)*)(?P<mismatch> mismatch)?: "
                        r"(?P<body>.*)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")
SPREAD = re.compile(r"^(\w+)=(\S+?)\.\.(\S+?)\(sigma (\S+)\)$")
IGNORED = ("row ", "Not a sign-off")
FINISHED = "Simulation executed"


class StudyError(Exception):
    """A run failed, a figure is missing or signoff printed a line that cannot be read."""


def spice_number(text: str) -> float:
    found = SPICE_NUMBER.match(text.strip())
    if not found:
        raise StudyError(f"cannot read {text!r} as a number")
    return float(found.group(1)) * SUFFIXES.get((found.group(2) or "").lower(), 1.0)


def number(text: str, what: str) -> float:
    try:
        value = spice_number(text)
    except StudyError as error:
        raise StudyError(f"{what}: {error}") from None
    if not math.isfinite(value):
        raise StudyError(f"{what}: {text!r} is not a finite number")
    return value


# Calls and points

@dataclass
class Call:
    part: str
    bench: str
    corner: str
    temps: tuple[float, ...]
    sweeps: dict[str, tuple[str, ...]] = field(default_factory=dict)
    samples: int = 0
    name: str = ""
    nominal: bool = True

    @property
    def runs(self) -> int:
        return len(self.points()) * (int(self.nominal) + self.samples)

    def points(self) -> list[dict[str, float]]:
        names = ["temp", *self.sweeps]
        values = [[float(temp) for temp in self.temps]] + [[spice_number(value) for value in self.sweeps[name]]
                                                           for name in self.sweeps]
        return [dict(zip(names, combination)) for combination in itertools.product(*values)]

    def command(self, out: Path, jobs: int, schematic: bool = False) -> list[str]:
        words = ["signoff", "sim", CONFIG, self.bench, "--corner", self.corner,
                 "--at", "temp=" + ",".join(f"{temp:g}" for temp in self.temps)]
        for name, values in self.sweeps.items():
            words += ["--at", f"{name}=" + ",".join(values)]
        if self.samples:
            words += ["--samples", str(self.samples), "--seed", str(SEED)]
        else:
            words += ["--samples", "0"]
        if schematic:
            words.append("--schematic")
        return words + ["--out", str(out), "-j", str(jobs)]


@dataclass
class Point:
    bench: str
    corner: str
    parameters: dict[str, float]
    figures: dict[str, float]
    folder: Path | None = None

    @property
    def temp(self) -> float:
        return self.parameters["temp"]

    @property
    def label(self) -> str:
        rest = " ".join(f"{name}={value:g}" for name, value in self.parameters.items() if name != "temp")
        return f"{self.corner} {self.temp:g} C" + (f" {rest}" if rest else "")


@dataclass
class Spread:
    bench: str
    corner: str
    parameters: dict[str, float]
    least: float
    greatest: float
    sigma: float
    figures: dict[str, tuple[float, float, float]] = field(default_factory=dict)


def same_parameters(found: dict[str, float], wanted: dict[str, float]) -> bool:
    return found.keys() == wanted.keys() and all(
        math.isclose(found[name], wanted[name], rel_tol=TOLERANCE, abs_tol=TOLERANCE) for name in wanted)


def parse(text: str, benches: set[str]) -> tuple[list[Point], list[Spread]]:
    """Points and mismatch spreads that signoff sim printed."""
    points, spreads = [], []
    for line in text.splitlines():
        line = line.rstrip()
        if not line.strip() or line.startswith(IGNORED):
            continue
        found = POINT_LINE.match(line)
        if not found or found.group("bench") not in benches:
            raise StudyError(f"cannot parse this line of signoff sim: {line!r}")
        parameters = {}
        for word in found.group("parameters").split():
            name, value = word.split("=", 1)
            parameters[name] = number(value, f"parameter {name} in {line!r}")
        items = found.group("body").split(", ")

        # Read a mismatch spread; a figure that every sample shares is printed as one value
        if found.group("mismatch"):
            spread_figures = {}
            for item in items:
                match = SPREAD.match(item)
                if match:
                    spread_figures[match.group(1)] = tuple(number(match.group(index), f"{match.group(1)} in {line!r}")
                                                           for index in (2, 3, 4))
                    continue
                match = FIGURE.match(item)
                if not match:
                    raise StudyError(f"cannot parse the mismatch figure {item!r} in {line!r}")
                value = number(match.group(2), f"{match.group(1)} in {line!r}")
                spread_figures[match.group(1)] = (value, value, 0.0)
            main = SAMPLE_FIGURES.get(found.group("bench"), ("trip_rise",))[0]
            if main not in spread_figures:
                raise StudyError(f"the mismatch line prints no {main}: {line!r}")
            spreads.append(Spread(found.group("bench"), found.group("corner"), parameters, *spread_figures[main],
                                  spread_figures))
            continue

        # Read the figures, or the reason that the run failed
        pairs = [FIGURE.match(item) for item in items]
        if not all(pairs):
            raise StudyError(f"a run failed: {line}")
        figures = {match.group(1): number(match.group(2), f"{match.group(1)} in {line!r}") for match in pairs}
        points.append(Point(found.group("bench"), found.group("corner"), parameters, figures))
    return points, spreads


def check(call: Call, points: list[Point], spreads: list[Spread]) -> list[Point]:
    """The call's points in order, each printed once with every figure that its bench owes.

    A call without its nominal run takes its points from the mismatch lines, as signoff sim runs the nominal
    point of a bench only where a row of the specification judges it.
    """
    ordered = []
    for wanted in call.points():
        matches = [point for point in points
                   if point.bench == call.bench and point.corner == call.corner
                   and same_parameters(point.parameters, wanted)]
        label = f"{call.bench} {call.corner} " + " ".join(f"{name}={value:g}" for name, value in wanted.items())
        if not call.nominal and not matches:
            ordered.append(Point(call.bench, call.corner, dict(wanted), {}))
            continue
        if len(matches) != 1:
            raise StudyError(f"signoff sim printed {len(matches)} lines for {label}, not 1")
        missing = [name for name in FIGURES[call.bench] if name not in matches[0].figures]
        if missing:
            raise StudyError(f"figure {', '.join(missing)} missing at {label}")
        ordered.append(matches[0])
    if call.samples:
        for point in ordered:
            found = [spread for spread in spreads if spread.bench == call.bench and spread.corner == call.corner
                     and same_parameters(spread.parameters, point.parameters)]
            if len(found) != 1:
                raise StudyError(f"signoff sim printed {len(found)} mismatch lines for {call.name} at "
                                 f"{point.label}, not 1")
    return ordered


def sample_figures(folder: Path, corner: str, names: tuple[str, ...]) -> dict[int, dict[str, list[float]]]:
    """Every value that each mismatch sample's run log prints for the figures, from the logs that signoff sim keeps."""
    samples = {}
    for run in sorted(folder.glob(f"{corner}_*sample_*")):
        log = run / "run.log"
        if not log.is_file():
            raise StudyError(f"{log} is missing")
        text = log.read_text(errors="replace")
        figures = {}
        for name in names:
            # A measure that is also printed appears twice, with more digits the second time
            found = [number(value, f"{name} in {log}")
                     for value in re.findall(rf"^{name}[ \t]*=[ \t]*(\S+)", text, re.MULTILINE)]
            if not found:
                raise StudyError(f"{log} prints no {name}")
            if any(not math.isclose(value, found[0], rel_tol=1e-5, abs_tol=1e-12) for value in found):
                raise StudyError(f"{log} prints {name} as {', '.join(f'{value:.6g}' for value in found)}")
            figures[name] = found
        samples[int(run.name.rsplit("_", 1)[1])] = figures
    return samples


def sample_trips(folder: Path, corner: str) -> dict[int, float]:
    """trip_rise of each mismatch sample of the ramp, printed once in each log."""
    trips = {}
    for sample, figures in sample_figures(folder, corner, ("trip_rise",)).items():
        if len(figures["trip_rise"]) != 1:
            raise StudyError(f"sample {sample} prints trip_rise {len(figures['trip_rise'])} times, not once")
        trips[sample] = figures["trip_rise"][0]
    return trips


def agree(trips: list[float], spread: Spread) -> None:
    """The run logs' samples must give the spread that signoff printed."""
    if not trips:
        raise StudyError("no mismatch sample was found")
    sigma = statistics.stdev(trips) if len(trips) > 1 else 0.0
    checks = ((min(trips), spread.least, 1e-4), (max(trips), spread.greatest, 1e-4), (sigma, spread.sigma, 6e-3))
    for own, printed, tolerance in checks:
        if not math.isclose(own, printed, rel_tol=tolerance, abs_tol=1e-15):
            raise StudyError(f"the run logs give {own:.6g} where signoff sim printed {printed:.6g} "
                             f"at {spread.corner}")


def agree_all(samples: dict[int, dict[str, list[float]]], spread: Spread) -> None:
    """Every figure of the samples must give the spread that signoff printed for it."""
    for name in SAMPLE_FIGURES[spread.bench]:
        if name not in spread.figures:
            raise StudyError(f"signoff sim printed no spread of {name} at {spread.corner}")

        # Count a value printed twice in a log twice, as signoff's spread does
        try:
            agree([value for figures in samples.values() for value in figures[name]],
                  Spread(spread.bench, spread.corner, spread.parameters, *spread.figures[name]))
        except StudyError as error:
            raise StudyError(f"{name}: {error}") from None


# Judges

def ramp_misses(figures: dict[str, float]) -> list[str]:
    misses = []
    if figures["held"] < 1:
        misses.append("releases below 2.3 V (held = 0)")
    elif 0 < figures["trip_rise"] < RELEASE_FLOOR:
        misses.append(f"releases at {figures['trip_rise']:.4g} V, below 2.3 V")
    if figures["released"] < 1:
        misses.append("never releases")
    return misses


def dip_misses(depth: float, duration: float, figures: dict[str, float]) -> list[str]:
    deep = depth <= DEEP_DIP + TOLERANCE
    long = duration >= LONG_DIP * (1 - TOLERANCE)
    if figures["asserted"] < 1:
        if deep and long:
            return [f"a dip to {depth:g} V for {duration * 1e6:g} us does not assert reset"]
        return []
    if figures["released"] < 1:
        return [f"reset is not released after a dip to {depth:g} V for {duration * 1e6:g} us"]
    if figures["reset_width"] < RESET_WIDTH * (1 - TOLERANCE):
        return [f"reset lasts {figures['reset_width'] * 1e6:.3g} us after the supply is back, under 10 us"]
    return []


def rising_dip_misses(level: float, figures: dict[str, float]) -> list[str]:
    if figures["held"] < 1:
        return [f"reset released at {level:g} V after a dip to 1.0 V during power-up"]
    return []


def repower_misses(figures: dict[str, float]) -> list[str]:
    misses = []
    if figures["held"] < 1:
        misses.append("por_n rose above 0.3 V before the supply was back at 2.3 V")
    if figures["released"] < 1:
        misses.append("never releases")
    elif figures["release_vdd"] < RELEASE_FLOOR:
        misses.append(f"releases at {figures['release_vdd']:.3f} V, below 2.3 V")
    return misses


def settled_misses(figures: dict[str, float]) -> list[str]:
    if figures["released_before"] < 1:
        return ["reset was not released before the supply fell"]
    return []


def margins(mean: float, sigma: float) -> tuple[float, float]:
    return mean - 3 * sigma - RELEASE_FLOOR, TRIP_CEILING - (mean + 3 * sigma)


def margin_misses(mean: float, sigma: float) -> list[str]:
    low, high = margins(mean, sigma)
    misses = []
    if low < MARGIN:
        misses.append(f"margin to 2.3 V is {low * 1e3:.1f} mV, under 50 mV")
    if high < MARGIN:
        misses.append(f"margin to 2.8 V is {high * 1e3:.1f} mV, under 50 mV")
    return misses


def extremes(rows: list[dict], name: str) -> tuple[dict, dict] | None:
    """Rows with the least and the greatest value of a figure; the first of equal values is kept."""
    rows = [row for row in rows if row.get(name) not in (None, "")]
    if not rows:
        return None
    least = greatest = rows[0]
    for row in rows[1:]:
        if row[name] < least[name]:
            least = row
        if row[name] > greatest[name]:
            greatest = row
    return least, greatest


# Running

class Cores:
    def __init__(self, total: int):
        self.free = total
        self.condition = threading.Condition()

    def take(self, wanted: int) -> int:
        with self.condition:
            while self.free == 0:
                self.condition.wait()
            taken = min(wanted, self.free)
            self.free -= taken
            return taken

    def give(self, count: int) -> None:
        with self.condition:
            self.free += count
            self.condition.notify_all()


def finished_runs(folder: Path) -> int:
    return sum(FINISHED in log.read_text(errors="replace") for log in folder.glob("spec/*/*/run.log"))


def reused(call: Call, folder: Path) -> tuple[list[Point], list[Spread]] | None:
    """The points of a call that an earlier study finished in this folder, or None."""
    saved = folder / "signoff.out"
    if not saved.is_file():
        return None
    try:
        points, spreads = parse(saved.read_text(errors="replace"), {call.bench})
        ordered = check(call, points, spreads)
    except StudyError as error:
        print(f"study: {call.name}: not reused, {error}", flush=True)
        return None
    print(f"study: {call.name}: reused from {saved}", flush=True)
    return ordered, spreads


UNFINISHED: list[str] = []


def run_call(call: Call, out: Path, jobs: int, schematic: bool = False, running: dict | None = None,
             reuse: bool = False, finished_only: bool = False) -> list[Point]:
    """Run one call of signoff sim in its own folder, and return its points."""
    folder = out / call.name
    found = reused(call, folder) if reuse or finished_only else None
    if found is not None:
        return locate(call, folder, *found)
    if finished_only:
        print(f"study: {call.name}: not finished, left out", flush=True)
        UNFINISHED.append(call.name)
        return []
    command = call.command(folder, jobs, schematic)
    print(f"study: {call.name}: {call.runs} runs on {jobs} cores: {' '.join(command)}", flush=True)
    started = time.monotonic()
    try:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   errors="replace", stdin=subprocess.DEVNULL, start_new_session=True)
    except FileNotFoundError as error:
        raise StudyError("signoff is not on PATH") from error
    if running is not None:
        running[call.name] = process
    try:
        text, _ = process.communicate()
    finally:
        if running is not None:
            running.pop(call.name, None)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "signoff.out").write_text(text)
    try:
        points, spreads = parse(text, {call.bench})
        ordered = check(call, points, spreads)
    except StudyError as error:
        raise StudyError(f"{call.name} (signoff sim exited {process.returncode}, output in {folder}/signoff.out): "
                         f"{error}") from None

    # Accept a non-zero exit only where a row of the ramp bench missed, which the study does not judge
    if process.returncode != 0:
        rows = [line for line in text.splitlines() if line.startswith("row ") and ", met" not in line]
        if not rows:
            last = (text.strip().splitlines() or ["no output"])[-1]
            raise StudyError(f"signoff sim exited {process.returncode} on {call.name}: {last}")
        print(f"study: {call.name}: signoff sim exited {process.returncode} for its rows: {'; '.join(rows)}",
              flush=True)
    located = locate(call, folder, ordered, spreads)
    print(f"study: {call.name}: done in {time.monotonic() - started:.0f} s", flush=True)
    return located


def locate(call: Call, folder: Path, ordered: list[Point], spreads: list[Spread]) -> list[Point]:
    """Attach each point's run folder, and the sample trips of a mismatch call."""
    for point in ordered:
        matches = sorted((folder / "spec" / call.bench).glob(f"{point.corner}_*"))
        point.folder = next((run for run in matches if "sample" not in run.name
                             and same_parameters(folder_parameters(run.name, point.corner), point.parameters)), None)
    if call.samples and call.bench == "ramp":
        spec = folder / "spec" / call.bench
        for point, spread in zip(ordered, spreads):
            trips = sample_trips(spec, point.corner)
            if len(trips) != call.samples:
                raise StudyError(f"{spec} holds {len(trips)} samples at {point.corner}, not {call.samples}")
            agree(list(trips.values()), spread)
            point.figures["samples"] = trips
    elif call.samples:
        spec = folder / "spec" / call.bench
        for point in ordered:
            spread = next(spread for spread in spreads
                          if same_parameters(spread.parameters, point.parameters))
            samples = sample_figures(spec, point.corner, SAMPLE_FIGURES[call.bench])
            if len(samples) != call.samples:
                raise StudyError(f"{spec} holds {len(samples)} samples at {point.corner}, not {call.samples}")
            agree_all(samples, spread)
            point.figures["samples"] = {sample: {name: values[0] for name, values in figures.items()}
                                        for sample, figures in samples.items()}
    return ordered


def folder_parameters(name: str, corner: str) -> dict[str, float]:
    """Parameters of a run folder named like tt_rise_10u_temp_27.0."""
    words = name[len(corner) + 1:].split("_") if name.startswith(corner + "_") else []
    parameters = {}
    index = 0
    while index + 1 < len(words):
        try:
            parameters[words[index]] = spice_number(words[index + 1])
        except StudyError:
            return {}
        index += 2
    return parameters


def run_part(part: str, calls: list[Call], out: Path, jobs: int, schematic: bool,
             reuse: bool = False, finished_only: bool = False) -> tuple[list[Point], float]:
    """Run a part's calls side by side on at most jobs cores, the first calls first."""
    print(f"study: {part}: {len(calls)} calls, {sum(call.runs for call in calls)} runs", flush=True)
    started = time.monotonic()
    cores = Cores(jobs)
    results: dict[str, list[Point]] = {}
    errors: list[StudyError] = []
    running: dict[str, subprocess.Popen] = {}
    stop = threading.Event()

    def work(call: Call, count: int) -> None:
        try:
            results[call.name] = run_call(call, out, count, schematic, running, reuse, finished_only)
        except StudyError as error:
            errors.append(error)
            stop.set()
            # End the other calls of this study, each by its own process group
            for process in list(running.values()):
                try:
                    os.killpg(process.pid, signal.SIGTERM)
                except ProcessLookupError:
                    pass
        finally:
            cores.give(count)

    def report() -> None:
        total = sum(call.runs for call in calls)
        while not stop.wait(60):
            done = sum(finished_runs(out / call.name) for call in calls)
            print(f"study: {part}: {done} of {total} runs finished, {time.monotonic() - started:.0f} s", flush=True)

    reporter = threading.Thread(target=report, daemon=True)
    reporter.start()
    threads = []
    for call in calls:
        count = cores.take(min(jobs, call.runs))
        if stop.is_set():
            cores.give(count)
            break
        thread = threading.Thread(target=work, args=(call, count))
        thread.start()
        threads.append(thread)
    for thread in threads:
        thread.join()
    stop.set()
    if errors:
        raise errors[0]
    elapsed = time.monotonic() - started
    print(f"study: {part}: done in {elapsed:.0f} s", flush=True)
    return [point for call in calls for point in results[call.name]], elapsed


# Parts

def ramp_calls() -> list[Call]:
    calls = [Call("ramp", "study_ramp", corner, (temp,), {"rise": ("100m",)}, name=f"ramp_100m_{corner}_{temp}")
             for corner, temp in SLOW_RAMP_POINTS]
    calls.append(Call("ramp", "study_ramp", "tt", (27,), {"rise": ("1m",), "trace": ("1",)}, name="ramp_1m_tt_27"))
    for corner in CORNERS:
        calls.append(Call("ramp", "study_ramp", corner, TRIP_TEMPS, {"rise": ("10m",)}, name=f"ramp_10m_{corner}"))
        calls.append(Call("ramp", "study_ramp", corner, TEMPS, {"rise": ("10u",)}, name=f"ramp_10u_{corner}"))
    return calls


def dip_calls() -> list[Call]:
    calls = [Call("dip", "study_dip", corner, (temp,), {"depth": DEPTHS, "duration": DURATIONS},
                  name=f"dip_{corner}_{temp}") for corner, temp in DIP_POINTS]
    calls.append(Call("trace", "study_dip", "tt", (27,), {"depth": ("1.0",), "duration": ("20u",), "trace": ("1",)},
                      name="dip_trace_tt_27"))
    return calls


def fall_calls() -> list[Call]:
    calls = [Call("fall", "study_fall", corner, TEMPS, {"rate": FALL_RATES}, name=f"fall_{corner}")
             for corner in CORNERS]
    calls += [Call("sag", "study_sag", corner, TEMPS, {"bottom": SAG_BOTTOMS}, name=f"sag_{corner}")
              for corner in CORNERS]
    return calls


def rising_dip_calls() -> list[Call]:
    return [Call("rising_dip", "rising_dip", corner, (temp,), {"level": LEVELS}, name=f"rising_dip_{corner}_{temp}")
            for corner, temp in DIP_POINTS]


def mismatch_calls() -> list[Call]:
    return [Call("mismatch", "ramp", corner, (temp,), samples=SAMPLES, name=f"mismatch_{corner}_{temp}")
            for corner, temp in MISMATCH_POINTS]


def hold_calls() -> list[Call]:
    calls = []
    for corner, temp in HOLD_POINTS:
        calls.append(Call("hold_mismatch", "repower", corner, (temp,), dict(REPOWER), samples=HOLD_SAMPLES,
                          nominal=False, name=f"hold_repower_{corner}_{temp}"))
        calls.append(Call("hold_mismatch", "rising_dip", corner, (temp,), {"level": HOLD_LEVEL},
                          samples=HOLD_SAMPLES, nominal=False, name=f"hold_rising_dip_{corner}_{temp}"))
    return calls


PARTS = {"ramp": ramp_calls, "dip": dip_calls, "fall": fall_calls, "rising_dip": rising_dip_calls,
         "mismatch": mismatch_calls, "hold_mismatch": hold_calls}


# Rows

def row(part: str, point: Point, out: Path, misses: list[str]) -> dict:
    entry = {"part": part, "bench": point.bench, "corner": point.corner, "temp": point.temp,
             "miss": "; ".join(misses)}
    for name in PARAMETERS:
        if name in point.parameters:
            entry[name] = point.parameters[name]
    for name in FIGURES[point.bench]:
        entry[name] = point.figures[name]
    if point.folder is not None:
        entry["run"] = os.path.relpath(point.folder, ROOT)
    return entry


def rows_of(points: list[Point], out: Path) -> list[dict]:
    rows = []
    for point in points:
        if point.bench == "study_ramp":
            rows.append(row("ramp", point, out, ramp_misses(point.figures)))
        elif point.bench == "study_dip" and "trace" not in point.parameters:
            rows.append(row("dip", point, out, dip_misses(point.parameters["depth"], point.parameters["duration"],
                                                          point.figures)))
        elif point.bench in ("repower", "rising_dip") and "samples" in point.figures:
            rows += hold_rows(point)
        elif point.bench == "rising_dip":
            rows.append(row("rising_dip", point, out, rising_dip_misses(point.parameters["level"], point.figures)))
        elif point.bench in ("study_fall", "study_sag"):
            rows.append(row(point.bench.removeprefix("study_"), point, out, settled_misses(point.figures)))
        elif point.bench == "ramp":
            trips = point.figures["samples"]
            for sample, trip in trips.items():
                rows.append({"part": "mismatch", "bench": "ramp", "corner": point.corner, "temp": point.temp,
                             "rise": 1e-3, "sample": sample, "trip_rise": trip})
            mean, sigma = statistics.mean(trips.values()), statistics.stdev(trips.values())
            low, high = margins(mean, sigma)
            rows.append({"part": "mismatch", "bench": "ramp", "corner": point.corner, "temp": point.temp,
                         "rise": 1e-3, "mean": mean, "sigma": sigma, "margin_low": low, "margin_high": high,
                         "miss": "; ".join(margin_misses(mean, sigma))})
    return rows


def hold_rows(point: Point) -> list[dict]:
    rows = []
    for sample, figures in point.figures["samples"].items():
        if point.bench == "repower":
            misses = repower_misses(figures)
        else:
            misses = rising_dip_misses(point.parameters["level"], figures)
        entry = {"part": "hold_mismatch", "bench": point.bench, "corner": point.corner, "temp": point.temp,
                 "sample": sample, **figures, "miss": "; ".join(misses)}
        entry.update({name: value for name, value in point.parameters.items() if name in PARAMETERS})
        rows.append(entry)
    return rows


def where(entry: dict) -> str:
    text = f"{entry['corner']} {entry['temp']:g} C"
    for name in PARAMETERS:
        if entry.get(name) not in (None, ""):
            text += f" {name} {entry[name]:g}"
    return text


def miss_lines(rows: list[dict]) -> list[str]:
    return [f"{entry['part']} {where(entry)}: {entry['miss']}" for entry in rows if entry.get("miss")]


def write_csv(rows: list[dict], path: Path, run: str, command: str = GENERATOR) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write(f"# Generated by {command} on the {run}; units V, s, V/s and C\n")
        if UNFINISHED:
            stream.write(f"# Left out, not finished: {', '.join(UNFINISHED)}\n")
        writer = csv.DictWriter(stream, fieldnames=COLUMNS, extrasaction="raise")
        writer.writeheader()
        for entry in rows:
            writer.writerow({name: format_value(entry.get(name, "")) for name in COLUMNS})


def format_value(value) -> str:
    if isinstance(value, float):
        return f"{value:.6g}"
    return str(value)


def describe_tree() -> str:
    """The commit the study runs on, and whether the tree holds changes on top of it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                                 check=True).stdout.rstrip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise StudyError(f"cannot read the commit: {error}") from error
    if not changes:
        return f"commit {commit[:7]}"
    paths = sorted(line[3:] for line in changes.splitlines() if line.strip())
    named = ", ".join(paths[:6]) + (f" and {len(paths) - 6} more" if len(paths) > 6 else "")
    return f"uncommitted tree on top of {commit[:7]} (changed: {named})"


# Summary

def summary(rows: list[dict]) -> list[str]:
    lines = []

    # Ramps
    for rise in sorted({entry["rise"] for entry in rows if entry["part"] == "ramp"}):
        group = [entry for entry in rows if entry["part"] == "ramp" and entry["rise"] == rise]
        held = sum(entry["held"] == 1 for entry in group)
        released = sum(entry["released"] == 1 for entry in group)
        text = f"ramp {rise * 1e3:g} ms: {len(group)} points, held {held}, released {released}"
        during = [entry for entry in group if entry["trip_rise"] > 0]
        trips = extremes(during, "trip_rise")
        if trips:
            text += (f", trip {trips[0]['trip_rise']:.4f} V ({where(trips[0])}) to "
                     f"{trips[1]['trip_rise']:.4f} V ({where(trips[1])})")
        delays = extremes(group, "release_delay")
        text += (f", release delay {delays[0]['release_delay'] * 1e6:.1f} us to "
                 f"{delays[1]['release_delay'] * 1e6:.1f} us")
        lines.append(text)

    # Dip map
    for corner, temp in DIP_POINTS:
        group = [entry for entry in rows if entry["part"] == "dip" and entry["corner"] == corner
                 and entry["temp"] == temp]
        if not group:
            continue
        missed = [f"{entry['depth']:g} V/{entry['duration'] * 1e6:g} us" for entry in group if entry["asserted"] != 1]
        stuck = [f"{entry['depth']:g} V/{entry['duration'] * 1e6:g} us" for entry in group
                 if entry["asserted"] == 1 and entry["released"] != 1]
        text = f"dip {corner} {temp} C: asserted at every length down from {asserted_depth(group)}"
        text += f"; not asserted at {', '.join(missed) or 'no point'}"
        if stuck:
            text += f"; asserted and not released at {', '.join(stuck)}"
        for label, deep in (("to 1.0 V or below", True), ("above 1.0 V", False)):
            chosen = [entry for entry in group if entry["asserted"] == 1 and entry["released"] == 1
                      and (entry["depth"] <= 1.0 + TOLERANCE) == deep]
            widths = extremes(chosen, "reset_width")
            if widths:
                text += (f"; reset after dips {label} {widths[0]['reset_width'] * 1e6:.2f} us "
                         f"({widths[0]['depth']:g} V/{widths[0]['duration'] * 1e6:g} us) to "
                         f"{widths[1]['reset_width'] * 1e6:.2f} us "
                         f"({widths[1]['depth']:g} V/{widths[1]['duration'] * 1e6:g} us)")
        lines.append(text)

    # Slow falls and sags
    for part, name, unit in (("fall", "rate", "V/s"), ("sag", "bottom", "V")):
        for value in sorted({entry[name] for entry in rows if entry["part"] == part}, reverse=True):
            group = [entry for entry in rows if entry["part"] == part and entry[name] == value]
            asserted = [entry for entry in group if entry["asserted"] == 1]
            text = f"{part} {value:g} {unit}: asserted at {len(asserted)} of {len(group)} points"
            levels = extremes(asserted, "assert_vdd")
            if levels:
                text += (f", vdd {levels[0]['assert_vdd']:.3f} V ({where(levels[0])}) to "
                         f"{levels[1]['assert_vdd']:.3f} V ({where(levels[1])})")
            crossings = extremes([entry for entry in group if entry["asserted"] != 1], "assert_vdd")
            if crossings:
                text += (f"; elsewhere por_n fell through vdd/2 at {crossings[0]['assert_vdd']:.3f} V to "
                         f"{crossings[1]['assert_vdd']:.3f} V")
            lines.append(text)

    # Dips during power-up
    group = [entry for entry in rows if entry["part"] == "rising_dip"]
    if group:
        released = [where(entry) for entry in group if entry["held"] != 1]
        lines.append(f"rising dip: held at {len(group) - len(released)} of {len(group)} points"
                     + (f", released at {', '.join(released)}" if released else ""))

    # Hold over mismatch
    for bench in ("repower", "rising_dip"):
        for corner, temp in HOLD_POINTS:
            group = [entry for entry in rows if entry["part"] == "hold_mismatch" and entry["bench"] == bench
                     and entry["corner"] == corner and entry["temp"] == temp]
            if not group:
                continue
            held = sum(entry["held"] == 1 for entry in group)
            text = f"hold {bench} {corner} {temp} C: held at {held} of {len(group)} samples"
            if bench == "repower":
                released = sum(entry["released"] == 1 for entry in group)
                levels = extremes(group, "release_vdd")
                text += (f", released at {released}, release vdd {levels[0]['release_vdd']:.3f} V "
                         f"(sample {levels[0]['sample']}) to {levels[1]['release_vdd']:.3f} V "
                         f"(sample {levels[1]['sample']})")
            else:
                highest = extremes(group, "held_max")[1]
                text += f", por_n at most {highest['held_max'] * 1e3:.2f} mV (sample {highest['sample']})"
            lines.append(text)

    # Mismatch
    for entry in rows:
        if entry["part"] == "mismatch" and entry.get("mean") not in (None, ""):
            lines.append(f"mismatch {entry['corner']} {entry['temp']:g} C: mean {entry['mean']:.4f} V, "
                         f"sigma {entry['sigma'] * 1e3:.1f} mV, margins {entry['margin_low'] * 1e3:.1f} mV "
                         f"to 2.3 V and {entry['margin_high'] * 1e3:.1f} mV to 2.8 V")
    return lines


def asserted_depth(group: list[dict]) -> str:
    """The shallowest depth down from which every dip of the group asserted reset."""
    depths = sorted({entry["depth"] for entry in group})
    reached = None
    for depth in depths:
        if all(entry["asserted"] == 1 for entry in group if entry["depth"] == depth):
            reached = depth
        else:
            break
    return "no depth" if reached is None else f"{reached:g} V"


# Plots

def trace(point: Point) -> tuple[list[float], list[float], list[float]]:
    if point.folder is None:
        raise StudyError(f"no run folder for the trace at {point.label}")
    path = point.folder / "trace.txt"
    if not path.is_file():
        raise StudyError(f"{path} is missing; signoff sim kept no trace")
    times, supply, output = [], [], []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise StudyError(f"cannot read {path}: {line.strip()!r}") from None
        if len(values) != 4:
            raise StudyError(f"{path} has {len(values)} columns, not 4: {line.strip()!r}")
        times.append(values[0])
        supply.append(values[1])
        output.append(values[3])
    if not times:
        raise StudyError(f"{path} holds no data")
    return times, supply, output


def plots(rows: list[dict], ramp_trace: Point | None, dip_trace: Point | None, folder: Path, run: str,
          command: str = GENERATOR) -> list[Path]:
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder.mkdir(parents=True, exist_ok=True)
    written = []
    footer = f"{command}, {run}"
    metadata = {"Software": GENERATOR, "Description": f"Generated by {command} on the {run}"}

    def save(figure, name: str) -> None:
        figure.text(0.01, 0.01, footer, fontsize=6, color="0.4")
        path = folder / name
        figure.savefig(path, dpi=100, metadata=metadata)
        pyplot.close(figure)
        size = path.stat().st_size
        if size >= 100_000:
            raise StudyError(f"{path} is {size} bytes, over 100 kB")
        print(f"study: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} ({size // 1000} kB)",
              flush=True)
        written.append(path)

    # Draw the ramp
    if ramp_trace is not None:
        draw_ramp(ramp_trace, save, pyplot)

    # Draw the dip
    if dip_trace is None:
        print("study: no dip trace, so no dip_waveform.png", flush=True)
    else:
        draw_dip(dip_trace, save, pyplot)
    draw_rest(rows, save, pyplot)
    return written


def draw_ramp(ramp_trace: Point, save, pyplot) -> None:
    times, supply, output = trace(ramp_trace)
    figure, axes = pyplot.subplots(figsize=(7, 4))
    axes.plot([value * 1e3 for value in times], supply, label="vdd")
    axes.plot([value * 1e3 for value in times], output, label="por_n")
    if ramp_trace.figures["trip_rise"] > 0:
        axes.axhline(ramp_trace.figures["trip_rise"], color="0.6", linestyle=":",
                     label=f"trip {ramp_trace.figures['trip_rise']:.3f} V")
    axes.set(xlabel="time (ms)", ylabel="V", title="1 ms ramp, tt, 27 C, extracted")
    axes.legend(loc="upper left")
    axes.grid(alpha=0.3)
    save(figure, "ramp_waveform.png")


def draw_dip(dip_trace: Point, save, pyplot) -> None:
    times, supply, output = trace(dip_trace)
    start, end = 1.49e-3, 1.58e-3
    window = [index for index, value in enumerate(times) if start <= value <= end]
    figure, axes = pyplot.subplots(figsize=(7, 4))
    axes.plot([(times[index] - 1.5e-3) * 1e6 for index in window], [supply[index] for index in window], label="vdd")
    axes.plot([(times[index] - 1.5e-3) * 1e6 for index in window], [output[index] for index in window],
              label="por_n")
    axes.set(xlabel="time from the start of the fall (us)", ylabel="V",
             title="Dip to 1.0 V for 20 us, tt, 27 C, extracted")
    axes.legend(loc="lower right")
    axes.grid(alpha=0.3)
    save(figure, "dip_waveform.png")


def draw_rest(rows: list[dict], save, pyplot) -> None:
    parts = {entry["part"] for entry in rows}
    if "ramp" in parts:
        draw_trip(rows, save, pyplot)
    if "mismatch" in parts:
        draw_mismatch(rows, save, pyplot)
    if "dip" in parts:
        draw_dip_map(rows, save, pyplot)


def draw_trip(rows: list[dict], save, pyplot) -> None:
    figure, axes = pyplot.subplots(figsize=(7, 4))
    for corner in CORNERS:
        group = sorted((entry for entry in rows if entry["part"] == "ramp" and entry["corner"] == corner
                        and math.isclose(entry["rise"], 10e-3)), key=lambda entry: entry["temp"])
        axes.plot([entry["temp"] for entry in group], [entry["trip_rise"] for entry in group], marker="o",
                  label=corner)
    for level in (RELEASE_FLOOR, TRIP_CEILING):
        axes.axhline(level, color="0.5", linestyle="--", linewidth=0.8)
    axes.set(xlabel="temperature (C)", ylabel="trip_rise (V)", title="Trip on the 10 ms ramp, extracted")
    axes.legend(ncol=5, fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, "trip_temperature.png")


def draw_mismatch(rows: list[dict], save, pyplot) -> None:
    figure, panels = pyplot.subplots(1, len(MISMATCH_POINTS), figsize=(8, 3.6))
    for axes, (corner, temp) in zip(panels, MISMATCH_POINTS):
        trips = [entry["trip_rise"] for entry in rows if entry["part"] == "mismatch" and entry["corner"] == corner
                 and entry["temp"] == temp and entry.get("sample") not in (None, "")]
        summary_row = next((entry for entry in rows if entry["part"] == "mismatch" and entry["corner"] == corner
                            and entry["temp"] == temp and entry.get("mean") not in (None, "")), None)
        if summary_row is None:
            axes.set_title(f"{corner}, {temp} C: not finished", fontsize=9)
            continue
        axes.hist(trips, bins=12, color="tab:blue", alpha=0.8)
        for offset in (-3, 0, 3):
            axes.axvline(summary_row["mean"] + offset * summary_row["sigma"], color="0.3",
                         linestyle="-" if offset == 0 else ":")
        axes.set(xlabel="trip_rise (V)", ylabel="samples",
                 title=f"{corner}, {temp} C: {summary_row['mean']:.3f} V, sigma {summary_row['sigma'] * 1e3:.1f} mV")
        axes.title.set_fontsize(9)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, "mismatch.png")


def draw_dip_map(rows: list[dict], save, pyplot) -> None:
    figure, panels = pyplot.subplots(1, len(DIP_POINTS), figsize=(12, 3.6), sharey=True)
    depths = [spice_number(depth) for depth in DEPTHS]
    durations = [spice_number(duration) for duration in DURATIONS]
    for axes, (corner, temp) in zip(panels, DIP_POINTS):
        for entry in rows:
            if entry["part"] == "dip" and entry["corner"] == corner and entry["temp"] == temp:
                column = min(range(len(durations)), key=lambda index: abs(durations[index] - entry["duration"]))
                if entry["asserted"] != 1:
                    color = "tab:red"
                elif entry.get("miss"):
                    color = "tab:orange"
                else:
                    color = "tab:green"
                axes.scatter(column, entry["depth"], marker="s", s=90, color=color)
        if not any(entry["part"] == "dip" and entry["corner"] == corner and entry["temp"] == temp for entry in rows):
            axes.text((len(durations) - 1) / 2, (depths[0] + depths[-1]) / 2, "not run", ha="center", va="center",
                      color="0.4")
        axes.set_xticks(range(len(durations)), [f"{value * 1e6:g}" for value in durations])
        axes.set_yticks(depths)
        axes.set(xlabel="length (us)", title=f"{corner}, {temp} C")
        axes.set_xlim(-0.6, len(durations) - 0.4)
    panels[0].set_ylabel("depth (V)")
    figure.legend(handles=[pyplot.Line2D([], [], marker="s", linestyle="", color="tab:green", label="asserted"),
                           pyplot.Line2D([], [], marker="s", linestyle="", color="tab:orange",
                                         label="asserted, reset short or stuck"),
                           pyplot.Line2D([], [], marker="s", linestyle="", color="tab:red", label="not asserted")],
                  loc="upper right", ncol=3, fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 0.93))
    save(figure, "dip_map.png")


# Entry

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Characterisation study of the extracted POR through signoff sim")
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the run folders (default build/study)")
    parser.add_argument("--doc", type=Path, default=DOC, help="folder of the CSV and plots (default doc/study)")
    parser.add_argument("-j", "--jobs", type=int, default=4, help=f"cores to use, at most {JOBS}")
    parser.add_argument("--schematic", action="store_true", help="simulate the schematic instead of the layout")
    parser.add_argument("--finished-only", action="store_true",
                        help="run nothing: write the CSV and plots from the calls that have finished, and name the rest")
    parser.add_argument("--reuse", action="store_true",
                        help="take a call's figures from the signoff.out that an earlier study left in its folder")
    parser.add_argument("--parts", nargs="+", choices=list(PARTS), metavar="NAME",
                        help=f"run only these parts, in this order ({', '.join(PARTS)}; default every part); "
                             "the CSV is then named after them, so that study.csv keeps the other parts")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= JOBS:
        print(f"study: -j must be 1 to {JOBS}")
        return 2
    parts = list(dict.fromkeys(args.parts or PARTS))
    command, table = GENERATOR, "study.csv"
    if set(parts) != set(PARTS):
        command += " --parts " + " ".join(parts)
        table = "-".join(parts) + ".csv"

    started = time.monotonic()
    try:
        run = describe_tree() + (", schematic" if args.schematic else ", extracted layout")
        print(f"study: {command} on the {run}", flush=True)
        points, times = [], {}
        for part in parts:
            found, times[part] = run_part(part, PARTS[part](), args.out.resolve(), args.jobs, args.schematic,
                                          args.reuse, args.finished_only)
            points += found

        # Judge and write
        rows = rows_of(points, args.out)
        write_csv(rows, args.doc / table, run, command)
        print(f"study: wrote {args.doc / table} ({len(rows)} rows)", flush=True)
        ramp_trace = next((point for point in points if point.bench == "study_ramp" and "trace" in point.parameters),
                          None)
        dip_trace = next((point for point in points if point.bench == "study_dip" and "trace" in point.parameters),
                         None)
        plots(rows, ramp_trace, dip_trace, args.doc, run, command)
    except StudyError as error:
        print(f"study: FAILED: {error}", flush=True)
        return 1

    # Print the figures and the misses
    print("study: figures")
    for line in summary(rows):
        print(f"  {line}")
    print("study: wall time " + ", ".join(f"{part} {seconds:.0f} s" for part, seconds in times.items())
          + f", whole {time.monotonic() - started:.0f} s")
    if UNFINISHED:
        print(f"study: left out, not finished: {', '.join(UNFINISHED)}")
    print("study: misses")
    for line in miss_lines(rows) or ["none"]:
        print(f"  {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
