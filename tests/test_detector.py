"""Detector and comparator against the trip model"""

from __future__ import annotations

import shutil
import statistics
from pathlib import Path

import pytest

from aberset import ngspice
from aberset.kit import Kit, corners
from aberset.por import trip
from aberset.por.detector import Detector, cells, misses, release_rule
from aberset.por.sizes import load

SIX = [("tt", 0), ("tt", 85), ("ss", 0), ("ss", 85), ("ff", 0), ("ff", 85)]
STEPS = [("tt", 27), ("sf", 0), ("ss", 0), ("fs", 85)]
SAMPLES = 40
SIGMA_AGREEMENT = 0.25

# points that miss, with their figure; they stay listed on signoff/pending
KNOWN_MISSES: dict[tuple[str, int], str] = {}


def netlist(probes: bool = True) -> str:
    """The detector and its cells; with probes, ammeters in series with Q0 and Q1."""
    sizes = load()
    text = Detector(sizes).spice()
    if probes:
        text = text.replace("xpnp a q1 vss", "vi1 a pa 0\nvi2 q1 pq1 0\nxpnp pa pq1 vss")
        assert "vi1 a pa 0" in text
    return "\n".join([text] + [cell.spice() for cell in cells(sizes)])


BENCHES = Path(__file__).resolve().parents[1] / "benches"


def bench(name: str) -> str:
    """A bench deck without its title line, which the run's own title replaces."""
    return "\n".join((BENCHES / name).read_text().splitlines()[1:]) + "\n"


def deck(name: str, temp: float, body: str, seed: int | None = None) -> str:
    kit = Kit(corners()[name].at(temp))
    return f"* detector at {name} {temp} C\n{kit.header(mismatch=seed is not None, seed=seed)}\n{netlist()}\n{body}"


def run(decks: dict[str, str], folder: Path) -> dict[str, dict[str, float]]:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    runs = ngspice.run_all(decks, folder, progress=lambda name: print(f"detector: {name} done", flush=True))
    return {name: ngspice.figures(output) for name, (_, output) in runs.items()}


@pytest.fixture(scope="module")
def sweeps(tmp_path_factory):
    return run({f"{name}_{temp}": deck(name, temp, bench("detector_sweep.sp")) for name, temp in SIX}, tmp_path_factory.mktemp("sweep"))


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return trip.characterise(load(), tmp_path_factory.mktemp("model"), points=set(SIX) | {("tt", 27)})


@pytest.mark.parametrize("point", SIX, ids=[f"{name}_{temp}" for name, temp in SIX])
def test_schematic_agrees_with_model(point, sweeps, model):
    name, temp = point
    found = sweeps[f"{name}_{temp}"]
    for key in ("crossover", "decision", "decided_ratio"):
        assert key in found, f"the sweep at {name} {temp} C printed no {key}"
    expected = model.trip(name, temp).trip
    print(f"{name} {temp} C: model {expected:.4f} V, crossover {found['crossover']:.4f} V, "
          f"det_out rises at {found['decision']:.4f} V, I1/I2 there {found['decided_ratio']:.5f}")
    found_misses = misses(expected, found["crossover"], found["decision"], found["decided_ratio"])
    if found_misses and point in KNOWN_MISSES:
        pytest.xfail(f"listed miss: {KNOWN_MISSES[point]}; now {', '.join(found_misses)}")
    assert not found_misses, ", ".join(found_misses)


def test_agreement_judge_just_past_each_limit():
    assert misses(2.5, 2.5 + 0.0199, 2.5 - 0.0199, 1.0039) == []
    assert misses(2.5, 2.5, 2.5, 0.9961) == []
    assert len(misses(2.5, 2.5 + 0.0201, 2.5, 1.0)) == 1
    assert len(misses(2.5, 2.5 - 0.0201, 2.5, 1.0)) == 1
    assert len(misses(2.5, 2.5, 2.5 + 0.0201, 1.0)) == 1
    assert len(misses(2.5, 2.5, 2.5, 1.0041)) == 1
    assert len(misses(2.5, 2.5, 2.5, 0.9959)) == 1


def test_release_judge_in_either_order():
    assert release_rule({"a": 2e-6, "b": 7e-6}, {"a": 15e-6, "b": 14.1e-6}) == ("b", "b", True)
    assert release_rule({"a": 7e-6, "b": 2e-6}, {"a": 14.1e-6, "b": 15e-6}) == ("a", "a", True)
    assert release_rule({"a": 7e-6, "b": 2e-6}, {"a": 13.9e-6, "b": 15e-6})[2] is False
    with pytest.raises(ValueError):
        release_rule({}, {"a": 1e-6})


@pytest.fixture(scope="module")
def steps(tmp_path_factory):
    points = [(name, temp) for name in corners() for temp in trip.TEMPERATURES]
    return run({f"{name}_{temp}": deck(name, temp, bench("detector_step.sp")) for name, temp in points}, tmp_path_factory.mktemp("step"))


@pytest.mark.parametrize("point", STEPS, ids=[f"{name}_{temp}" for name, temp in STEPS])
def test_partial_recovery_keeps_det_out_low(point, steps):
    found = steps[f"{point[0]}_{point[1]}"]
    assert "det_out_max" in found, "the step printed no det_out_max"
    print(f"{point}: det_out at most {found['det_out_max'] * 1e3:.2f} mV after the step to 2.2 V")
    assert found["det_out_max"] < 0.1


def start_up_times(steps) -> tuple[dict[str, float], dict[str, float]]:
    """Time the comparator node stays high after the step to 2.2 V, and the timer's delay above the trip."""
    for key, found in steps.items():
        assert all(name in found for name in ("node_low", "node_high", "released")), \
            f"the step at {key} printed no start-up times"
    high = {key: found["node_low"] - 20e-6 for key, found in steps.items()}
    release = {key: found["released"] - found["node_high"] for key, found in steps.items()}
    return high, release


# Runs outside the xfail cases below, so that a missing or garbled start-up time fails here
def test_step_prints_start_up_times(steps):
    high, release = start_up_times(steps)
    for key in sorted(high):
        print(f"{key}: comparator node high for {high[key] * 1e6:.2f} us, timer delay {release[key] * 1e6:.2f} us")
        assert 0 < high[key] < 100e-6 and 0 < release[key] < 130e-6, key


# The timer counts only while the comparator reads above the trip, so its delay must outlast, twice over,
# the comparator's excursion after the step to 2.2 V, below the trip. Since the timer was shortened for the
# hold, this misses across the corners (7.75 us at ss and 0 C against 9.59 us at ff and 0 C) and at ff, tt,
# sf and fs, 0 C on their own. The delay still outlasts the excursion once at every point
@pytest.mark.xfail(strict=True, reason="listed miss: the shortest timer delay (ff, 0 C) is under twice the "
                   "longest excursion (ss, 0 C); signoff/pending, aberset:test:release_delay_across_corners")
def test_release_delay_is_twice_the_start_up(steps):
    high, release = start_up_times(steps)
    longest, shortest, holds = release_rule(high, release)
    print(f"comparator node high for at most {high[longest] * 1e6:.2f} us ({longest}); "
          f"timer delay above the trip at least {release[shortest] * 1e6:.2f} us ({shortest})")
    assert holds


@pytest.mark.xfail(strict=True, reason="listed miss: at ff, tt, sf and fs, 0 C the timer delay is under twice the "
                   "excursion; signoff/pending, aberset:test:release_delay_across_corners")
def test_release_delay_is_twice_the_start_up_at_each_point(steps):
    high, release = start_up_times(steps)
    short = [key for key in sorted(high) if not release_rule({key: high[key]}, {key: release[key]})[2]]
    assert not short, f"timer delay under twice the excursion at {short}"


def test_release_delay_outlasts_the_start_up_at_each_point(steps):
    high, release = start_up_times(steps)
    short = [key for key in sorted(high) if release[key] <= high[key]]
    assert not short, f"timer delay under the excursion at {short}"


def test_mismatch_sigma_agrees_with_model(tmp_path, model):
    decks = {f"seed_{seed}": deck("tt", 27, bench("detector_sweep.sp"), seed=seed) for seed in range(1, SAMPLES + 1)}
    found = run(decks, tmp_path)
    for name in decks:
        assert "decision" in found[name], f"sample {name} printed no decision"
    decisions = [found[name]["decision"] for name in decks]
    sigma = statistics.stdev(decisions)
    expected = model.spread("tt", 27).total
    print(f"{SAMPLES} samples: decision mean {statistics.mean(decisions):.4f} V, sigma {sigma * 1e3:.1f} mV; "
          f"model {expected * 1e3:.1f} mV")
    assert abs(sigma - expected) <= SIGMA_AGREEMENT * expected
