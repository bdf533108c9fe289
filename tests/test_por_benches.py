"""POR benches on behavioural stand-ins"""

import csv
import math
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from aberset import ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "benches"
CLEAN = CASES / "por_standin.spice"

# The clean stand-in's own values
RELEASE = 2.5
DELAY = 20e-6
DETECT = 2e-6
STEADY = 100e-9

# Supply of the dip and its recovery
FALL_START = 1.5e-3
FALL_END = 1.501e-3
DIP_LEVEL = 1.0
RECOVERY_START = 1.521e-3
RECOVERY_END = 1.522e-3

SUPPLIES = [3.3, 3.0]

# The early release stand-in's RC, by which por_n lags the supply's crossing of its release level
EDGE_LAG = 5e-9

# Ends of the ramp and dip runs, and the largest time step of each
ENDS = {"ramp": 2e-3, "dip": 2.022e-3}
STEPS = {"ramp": 0.5e-6, "dip": 0.1e-6}

# Sample 55 of the ramp at sf and 0 C at commit 24e985a, ve at 4.81 V and 3.94 mA back into a 3.3 V supply,
# and the trip and steady current that its run printed
SAMPLE_ABOVE = 4.81 - 3.3
SAMPLE_CURRENT = -3.94e-3
SAMPLE_TRIP = 2.658322
SAMPLE_STEADY = -3.938406e-3
PHYSICAL = ROOT / "tests" / "cases" / "physical"


def rows():
    """Limits of every row that judges a POR bench's figure run by run, by figure."""
    found = {}
    for name in ("por.limits.toml", "por.toml"):
        config = tomllib.loads((ROOT / "signoff" / name).read_text())
        for row in config.get("spec", []):
            # a statistic over mismatch samples, such as trip_sigma, judges no single run
            if "statistic" in row:
                continue
            found.setdefault(row["figure"], []).append((row["name"], row.get("min"), row.get("max")))
    return found


ROWS = rows()


def passes(bench, name, value):
    limits = ROWS[f"{bench}.{name}"]
    return all((low is None or value >= low) and (high is None or value <= high) for _, low, high in limits)


def standin(path, **values):
    text = path.read_text()
    for name, value in values.items():
        text, found = re.subn(rf"\b{name} = \S+", f"{name} = {value!r}", text)
        assert found == 1, name
    return text


def deck(bench, cells, vdd, probes=()):
    text = (BENCHES / f"{bench}.sp").read_text()
    if bench != "ripple":
        assert "{vdd}" in text, f"{bench}.sp takes no {{vdd}}"
    lines = text.replace("{vdd}", repr(vdd)).splitlines()
    # Run the test's own probes after the bench's measures
    control = lines.index(".endc")
    lines = lines[:control] + list(probes) + lines[control:]
    end = lines.index(".end")
    return "\n".join(lines[:end] + [cells] + lines[end:]) + "\n"


def simulate(tmp_path, bench, cells, vdd=3.3, label="clean", probes=()):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    output = ngspice.run(deck(bench, cells, vdd, probes), tmp_path, bench)
    figures = ngspice.figures(output)
    supply = "" if bench == "ripple" else f" at {vdd} V"
    print(f"{bench}{supply} on {label}: " + ", ".join(f"{name} {value:.6g}" for name, value in figures.items()),
          flush=True)
    return figures


def attempt(tmp_path, bench, cells, vdd=3.3):
    """Whether the run went through, and the figures that it printed."""
    try:
        return True, simulate(tmp_path, bench, cells, vdd, "a broken stand-in")
    except ngspice.SimulationError as error:
        print(f"{bench}: {error}", flush=True)
        return False, ngspice.figures((tmp_path / f"{bench}.out").read_text())


def clean(**values):
    return standin(CLEAN, **values)


def trip(vdd, release=RELEASE, delay=DELAY):
    """Supply at the release: the ramp rises at vdd per ms for one delay past the release level."""
    return release + vdd / 1e-3 * delay


def crossing(vdd, level):
    """Time at which the recovery from 1.0 V passes a level."""
    return RECOVERY_START + (level - DIP_LEVEL) / (vdd - DIP_LEVEL) * (RECOVERY_END - RECOVERY_START)


def falling(vdd, level):
    """Time at which the fall to 1.0 V passes a level."""
    return FALL_START + (vdd - level) / (vdd - DIP_LEVEL) * (FALL_END - FALL_START)


def reset_width(vdd, release=RELEASE, delay=DELAY):
    return crossing(vdd, release) + delay - RECOVERY_END


def switched(text):
    """A stand-in without ve, given one that follows por: vdd in reset, 0 V once released."""
    assert not re.search(r"\bve\b", text)
    return text.replace(".ends por", "bve ve vss v = v(por, vss)\n.ends por")


def released_at(bench, vdd, release=RELEASE, delay=DELAY):
    """Time of the last release, on the ramp or after the dip's recovery."""
    if bench == "ramp":
        return trip(vdd, release, delay) / vdd * 1e-3
    return crossing(vdd, release) + delay


def current_after(bench, vdd, detect=DETECT, steady=STEADY):
    """Mean supply current from the last release to the end of the run. The stand-in draws its
    detection current until its timer passes 0.6, tau ln(0.5 / 0.4) after the release at 0.5."""
    span = ENDS[bench] - released_at(bench, vdd)
    detecting = DELAY / math.log(2) * math.log(0.5 / 0.4)
    return steady + (detect - steady) * detecting / span


def current_tolerance(bench, vdd, detect=DETECT, steady=STEADY):
    """meas avg starts on the first point after the release, so up to one step of detection current is lost."""
    return abs(detect - steady) * STEPS[bench] / (ENDS[bench] - released_at(bench, vdd)) + 1e-3 * abs(steady)


def settled_excess(bench, vdd):
    """ve - vdd of the clean stand-in after its release: ve is at 0 V from 5 us before it, and the ramp's
    supply still rises, so the largest comes at the release."""
    return -trip(vdd) if bench == "ramp" else -vdd


def fall_excess(vdd, drain):
    """Largest ve - vdd in the dip's fall, ve following vdd through an RC of one drain time from 0 V.

    The switch turns on one 10 ns lag after the supply passes 2.5 V, at v_on. From there ve - vdd grows
    as b drain - (v_on + b drain) exp(-s / drain), b being the fall's slope, until the supply reaches 1.0 V."""
    slope = (vdd - DIP_LEVEL) / (FALL_END - FALL_START)
    level = RELEASE - slope * 10e-9
    span = (level - DIP_LEVEL) / slope
    return slope * drain - (level + slope * drain) * math.exp(-span / drain)


def test_hand_values():
    # 2.5 V plus 3.3 V/ms for 20 us, and 20 us less the 0.348 us from 2.5 V to the end of the recovery
    print(trip(3.3), trip(3.0), reset_width(3.3), crossing(3.0, 2.3))
    assert trip(3.3) == pytest.approx(2.566)
    assert trip(3.0) == pytest.approx(2.56)
    assert reset_width(3.3) == pytest.approx(19.652e-6, abs=1e-9)
    assert crossing(3.0, 2.3) == pytest.approx(1.52165e-3)


def test_physical_hand_values():
    # 6.44 us of 1.9 uA adds 10.0 nA over the 1.222 ms after the ramp's release and 25.5 nA over the
    # 0.48 ms after the dip's. Through a 0.2 us RC ve ends the dip's fall 0.342 V above vdd
    print(current_after("ramp", 3.3), current_after("dip", 3.3), fall_excess(3.3, 0.2e-6))
    assert current_after("ramp", 3.3) == pytest.approx(110.0e-9, abs=0.05e-9)
    assert current_after("dip", 3.3) == pytest.approx(125.5e-9, abs=0.05e-9)
    assert fall_excess(3.3, 0.2e-6) == pytest.approx(0.342, abs=1e-3)


def test_rows_are_found():
    for figure in ("ramp.trip_rise", "ramp.i_steady", "ramp.i_peak", "dip.reasserted", "dip.released",
                   "dip.reset_width", "ripple.false_resets", "partial_recovery.held"):
        print(figure, ROWS[figure])
        assert ROWS[figure]


# Ramp

@pytest.mark.parametrize("vdd", SUPPLIES)
def test_ramp_clean(tmp_path, vdd):
    # por_n passes 0.1 vdd 3 us before vdd/2 and 0.9 vdd 3.4 us after, 10 and 11 mV away on the ramp
    figures = simulate(tmp_path, "ramp", clean(), vdd)
    assert figures["trip_rise"] == pytest.approx(trip(vdd), abs=1e-3)
    assert figures["i_steady"] == pytest.approx(STEADY, rel=1e-3)
    assert figures["i_peak"] == pytest.approx(DETECT, rel=1e-3)
    for name in ("trip_rise", "i_steady", "i_peak"):
        assert passes("ramp", name, figures[name]), name


@pytest.mark.parametrize("vdd", SUPPLIES)
def test_ramp_takes_the_last_release(tmp_path, vdd):
    # por_n is also high while the supply is between 1.5 V and 1.6 V
    figures = simulate(tmp_path, "ramp", clean(standin_blip_low=1.5, standin_blip_high=1.6), vdd, "an early blip")
    assert figures["trip_rise"] == pytest.approx(trip(vdd), abs=1e-3)
    assert figures["i_peak"] == pytest.approx(DETECT, rel=1e-3)


def judged_by(row, value):
    """Whether one named row on ramp.trip_rise holds the value."""
    limits = [(low, high) for name, low, high in ROWS["ramp.trip_rise"] if name == row]
    assert len(limits) == 1, row
    low, high = limits[0]
    return (low is None or value >= low) and (high is None or value <= high)


# The specification's row spans 2.3 V to 2.8 V; the project's trip_centred 2.40 V to 2.70 V
@pytest.mark.parametrize("row, target, within", [
    ("trip_rise", 2.295, False), ("trip_rise", 2.305, True), ("trip_rise", 2.795, True), ("trip_rise", 2.805, False),
    ("trip_centred", 2.395, False), ("trip_centred", 2.405, True), ("trip_centred", 2.695, True),
    ("trip_centred", 2.705, False)])
def test_ramp_trip_just_past_the_limits(tmp_path, row, target, within):
    release = target - (trip(3.3) - RELEASE)
    figures = simulate(tmp_path, "ramp", clean(standin_release=release), label=f"release at {release:.4f} V")
    assert figures["trip_rise"] == pytest.approx(target, abs=1e-3)
    assert judged_by(row, figures["trip_rise"]) == within
    if row == "trip_centred":
        assert judged_by("trip_rise", figures["trip_rise"])


@pytest.mark.parametrize("steady, row, within", [(149e-9, "i_steady_typ", True), (151e-9, "i_steady_typ", False),
                                                 (0.99e-6, "i_steady_max", True), (1.01e-6, "i_steady_max", False)])
def test_ramp_steady_current_just_past_the_limits(tmp_path, steady, row, within):
    figures = simulate(tmp_path, "ramp", clean(standin_steady=steady), label=f"{steady:.3g} A steady")
    assert figures["i_steady"] == pytest.approx(steady, rel=1e-3)
    limit = [high for name, _, high in ROWS["ramp.i_steady"] if name == row][0]
    assert (figures["i_steady"] <= limit) == within


@pytest.mark.parametrize("detect, within", [(4.9e-6, True), (5.1e-6, False)])
def test_ramp_detection_current_just_past_the_limit(tmp_path, detect, within):
    figures = simulate(tmp_path, "ramp", clean(standin_detect=detect), label=f"{detect:.3g} A detection")
    assert figures["i_peak"] == pytest.approx(detect, rel=1e-3)
    assert passes("ramp", "i_peak", figures["i_peak"]) == within


@pytest.mark.parametrize("vdd", SUPPLIES)
def test_ramp_leaves_the_output_edge_out(tmp_path, vdd):
    # 50 uA for 4 us from where por_n passes 0.1 vdd; counted, it would read 52 uA. The pulse's soft
    # start puts about 0.09 pC before the cut-off, which the window that ends there counts
    cells = clean(standin_pulse=50e-6, standin_pulse_start=0.0, standin_pulse_end=4e-6)
    figures = simulate(tmp_path, "ramp", cells, vdd, "a pulse at the output edge")
    assert figures["i_peak"] == pytest.approx(DETECT + 0.09e-6, abs=0.05e-6)
    assert passes("ramp", "i_peak", figures["i_peak"])


@pytest.mark.parametrize("vdd", SUPPLIES)
@pytest.mark.parametrize("start, counted", [(-0.7e-6, True), (0.1e-6, False)], ids=["before", "after"])
def test_ramp_pulse_just_past_the_cutoff(tmp_path, vdd, start, counted):
    # 10 uA for 0.6 us ending 0.1 us before or starting 0.1 us after por_n passes 0.1 vdd,
    # which adds 6 uA to a 1 us window
    cells = clean(standin_pulse=10e-6, standin_pulse_start=start, standin_pulse_end=start + 0.6e-6)
    figures = simulate(tmp_path, "ramp", cells, vdd, f"a pulse from {start * 1e6:+.1f} us")
    expected = DETECT + 6e-6 if counted else DETECT
    assert figures["i_peak"] == pytest.approx(expected, abs=0.1e-6)
    assert passes("ramp", "i_peak", figures["i_peak"]) != counted


@pytest.mark.parametrize("vdd", SUPPLIES)
def test_ramp_counts_a_short_pulse_at_the_cutoff(tmp_path, vdd):
    # 20 uA from 150 ns to 20 ns before por_n passes 0.1 vdd, through the stand-in's 20 ns RC. By hand
    # the charge before the cut-off is 20 uA x (130 - 20 (1 - e^-6.5) + 20 (1 - e^-6.5)(1 - e^-1)) ns
    # = 2.45 pC, and a window that ends 50 ns early loses up to 1.2 pC of it
    cells = clean(standin_pulse=20e-6, standin_pulse_start=-150e-9, standin_pulse_end=-20e-9)
    figures = simulate(tmp_path, "ramp", cells, vdd, "a 130 ns pulse just before the cutoff")
    assert figures["i_peak"] == pytest.approx(DETECT + 2.45e-6, abs=0.15e-6)


@pytest.mark.parametrize("first, second", [(10e-6, 5e-6), (5e-6, 10e-6)])
def test_ramp_takes_the_larger_pulse(tmp_path, first, second):
    # Pulses of 0.6 us end 0.4 us and 2.4 us before the cutoff; the 10 uA one gives 8 uA, the 5 uA one 5 uA
    figures = simulate(tmp_path, "ramp", clean(standin_pulse=first, standin_second=second),
                       label=f"pulses of {first * 1e6:.0f} and {second * 1e6:.0f} uA")
    assert figures["i_peak"] == pytest.approx(DETECT + 6e-6, abs=0.1e-6)


# Dip

@pytest.mark.parametrize("vdd", SUPPLIES)
def test_dip_clean(tmp_path, vdd):
    figures = simulate(tmp_path, "dip", clean(), vdd)
    assert figures["reasserted"] == 1
    assert figures["released"] == 1
    assert figures["reset_width"] == pytest.approx(reset_width(vdd), abs=20e-9)
    for name in ("reasserted", "released", "reset_width"):
        assert passes("dip", name, figures[name]), name


@pytest.mark.parametrize("target, within", [(9.9e-6, False), (10.1e-6, True)])
def test_dip_reset_width_just_past_the_limit(tmp_path, target, within):
    delay = target - reset_width(3.3, delay=0.0)
    figures = simulate(tmp_path, "dip", clean(standin_delay=delay), label=f"{delay * 1e6:.3f} us delay")
    assert figures["reset_width"] == pytest.approx(target, abs=20e-9)
    assert passes("dip", "reset_width", figures["reset_width"]) == within


@pytest.mark.parametrize("vdd", SUPPLIES)
def test_dip_reset_ending_inside_the_dip(tmp_path, vdd):
    # por_n is back at 1.0 V 5 us into the dip, then released as usual after the recovery
    figures = simulate(tmp_path, "dip", switched((CASES / "por_short_dip.spice").read_text()), vdd, "short dip reset")
    assert figures["reasserted"] == 0
    assert figures["released"] == 1
    assert figures["reset_width"] == pytest.approx(reset_width(vdd), abs=20e-9)
    assert not passes("dip", "reasserted", figures["reasserted"])


@pytest.mark.parametrize("vdd", SUPPLIES)
def test_dip_release_before_the_recovery(tmp_path, vdd):
    # por_n follows the supply from 2.0 V up, 0.13 us before the recovery passes 2.3 V at 3.3 V
    figures = simulate(tmp_path, "dip", switched((CASES / "por_early_release.spice").read_text()), vdd, "early release")
    assert figures["t_release"] == pytest.approx(crossing(vdd, 2.0) + EDGE_LAG, abs=2e-9)
    assert figures["reasserted"] == 0
    assert figures["released"] == 0
    assert not passes("dip", "reasserted", figures["reasserted"])
    assert not passes("dip", "released", figures["released"])


@pytest.mark.parametrize("vdd", SUPPLIES)
def test_dip_release_that_never_comes(tmp_path, vdd):
    figures = simulate(tmp_path, "dip", switched((CASES / "por_no_release.spice").read_text()), vdd, "no release")
    assert figures["reasserted"] == 1
    assert figures["released"] == 0
    # the last release is the ramp's, 0.74 ms before the end of the recovery
    assert figures["t_release"] == pytest.approx(trip(vdd) / vdd * 1e-3, abs=0.1e-6)
    assert not passes("dip", "released", figures["released"])
    assert not passes("dip", "reset_width", figures["reset_width"])


@pytest.mark.parametrize("vdd", SUPPLIES)
@pytest.mark.parametrize("offset", [-10e-9, 10e-9], ids=["before", "after"])
def test_dip_release_just_past_2v3(tmp_path, vdd, offset):
    # por_n passes vdd/2 10 ns before or after the recovery passes 2.3 V, some 23 mV of supply at 3.3 V
    release = 2.3 + (offset - EDGE_LAG) * (vdd - DIP_LEVEL) / (RECOVERY_END - RECOVERY_START)
    cells = switched(standin(CASES / "por_early_release.spice", standin_release=release))
    figures = simulate(tmp_path, "dip", cells, vdd, f"release at {release:.4f} V")
    assert figures["t_recovered"] == pytest.approx(crossing(vdd, 2.3), abs=1e-9)
    assert figures["t_release"] == pytest.approx(figures["t_recovered"] + offset, abs=2e-9)
    assert figures["released"] == int(offset > 0)
    assert figures["reasserted"] == int(offset > 0)


@pytest.mark.parametrize("vdd", SUPPLIES)
@pytest.mark.parametrize("low, held", [(0.29, True), (0.31, False)])
def test_dip_reset_level_just_past_0v3(tmp_path, vdd, low, held):
    figures = simulate(tmp_path, "dip", clean(standin_low=low), vdd, f"por_n at {low} V in reset")
    assert figures["held_max"] == pytest.approx(low, abs=1e-6)
    assert figures["reasserted"] == int(held)
    assert figures["released"] == 1


@pytest.mark.parametrize("bench", ["dip", "partial_recovery"])
@pytest.mark.parametrize("vdd", SUPPLIES)
@pytest.mark.parametrize("offset", [-0.1e-6, 0.1e-6], ids=["before", "after"])
def test_reset_just_past_the_window_start(tmp_path, bench, vdd, offset):
    # por_n stays at 1.0 V until 0.1 us before or after the window opens 2 us into the fall
    lag = FALL_START + 2e-6 + offset - falling(vdd, RELEASE)
    figures = simulate(tmp_path, bench, clean(standin_lag=lag), vdd, f"reset {lag * 1e6:.3f} us late")
    figure = "reasserted" if bench == "dip" else "held"
    assert figures["held_max"] == pytest.approx(0.0 if offset < 0 else DIP_LEVEL, abs=1e-6)
    assert figures[figure] == int(offset < 0)


@pytest.mark.parametrize("vdd", SUPPLIES)
@pytest.mark.parametrize("high, released", [(0.89, False), (0.91, True)])
def test_dip_end_level_just_past_0p9_vdd(tmp_path, vdd, high, released):
    figures = simulate(tmp_path, "dip", clean(standin_high=high), vdd, f"por_n at {high} vdd when released")
    assert figures["end_por_n"] / figures["end_vdd"] == pytest.approx(high, abs=1e-6)
    assert figures["released"] == int(released)
    assert figures["reasserted"] == 1


# Physical run

@pytest.mark.parametrize("bench", ["ramp", "dip"])
@pytest.mark.parametrize("vdd", SUPPLIES)
def test_physical_clean(tmp_path, bench, vdd):
    figures = simulate(tmp_path, bench, clean(), vdd)
    release = figures["t_settled" if bench == "ramp" else "t_release"]
    assert release == pytest.approx(released_at(bench, vdd), abs=0.3e-6)
    assert figures["ve_excess"] == pytest.approx(settled_excess(bench, vdd), abs=2e-3)
    assert figures["i_after"] == pytest.approx(current_after(bench, vdd), abs=current_tolerance(bench, vdd))
    assert figures["physical"] == 1


@pytest.mark.parametrize("bench", ["ramp", "dip"])
def test_physical_like_sample_55(tmp_path, bench):
    # ve settles 1.51 V above vdd after the release and 3.94 mA flows back into the supply
    cells = clean(standin_tied=1, standin_above=SAMPLE_ABOVE, standin_steady=SAMPLE_CURRENT)
    figures = simulate(tmp_path, bench, cells, label="ve above vdd and current back into the supply")
    expected = current_after(bench, 3.3, steady=SAMPLE_CURRENT)
    assert figures["ve_excess"] == pytest.approx(SAMPLE_ABOVE, abs=1e-3)
    assert figures["i_after"] == pytest.approx(expected, abs=current_tolerance(bench, 3.3, steady=SAMPLE_CURRENT))
    assert figures["physical"] == 0
    if bench == "ramp":
        assert figures["i_steady"] == pytest.approx(SAMPLE_CURRENT, rel=1e-3)


@pytest.mark.parametrize("bench", ["ramp", "dip"])
@pytest.mark.parametrize("above, physical", [(0.09, 1), (0.11, 0)])
def test_physical_ve_just_past_0v1(tmp_path, bench, above, physical):
    figures = simulate(tmp_path, bench, clean(standin_tied=1, standin_above=above), label=f"ve {above} V above vdd")
    assert figures["ve_excess"] == pytest.approx(above, abs=1e-3)
    assert figures["i_after"] == pytest.approx(current_after(bench, 3.3), abs=current_tolerance(bench, 3.3))
    assert figures["physical"] == physical


@pytest.mark.parametrize("bench", ["ramp", "dip"])
@pytest.mark.parametrize("steady, physical", [(0.1e-9, 1), (-0.1e-9, 0)])
def test_physical_current_just_past_zero(tmp_path, bench, steady, physical):
    # With no detection current the mean is the steady current over all but the 6.44 us after the release
    figures = simulate(tmp_path, bench, clean(standin_detect=0, standin_steady=steady),
                       label=f"{steady:.3g} A after the release")
    assert figures["i_after"] == pytest.approx(current_after(bench, 3.3, detect=0, steady=steady), rel=1e-3)
    assert figures["ve_excess"] == pytest.approx(settled_excess(bench, 3.3), abs=2e-3)
    assert figures["physical"] == physical


@pytest.mark.parametrize("early, late", [(0.2, 0.05), (0.05, 0.2)])
def test_physical_takes_the_larger_lift(tmp_path, early, late):
    # ve, tied to vdd after the release, rises above it for 10 us at 1.2 ms and again at 1.6 ms
    cells = clean(standin_tied=1, standin_early=early, standin_late=late)
    figures = simulate(tmp_path, "ramp", cells, label=f"ve lifted {early} V, then {late} V")
    assert figures["ve_excess"] == pytest.approx(max(early, late), abs=1e-3)
    assert figures["physical"] == 0


@pytest.mark.parametrize("vdd", SUPPLIES)
def test_physical_takes_the_last_release(tmp_path, vdd):
    # por_n also rises while the supply is between 1.5 V and 1.6 V, where ve still follows vdd
    cells = clean(standin_blip_low=1.5, standin_blip_high=1.6)
    figures = simulate(tmp_path, "ramp", cells, vdd, "an early blip")
    assert figures["t_settled"] == pytest.approx(released_at("ramp", vdd), abs=0.3e-6)
    assert figures["ve_excess"] == pytest.approx(settled_excess("ramp", vdd), abs=2e-3)
    assert figures["physical"] == 1


@pytest.mark.parametrize("vdd", SUPPLIES)
def test_physical_leaves_out_the_fall(tmp_path, vdd):
    # Through a 0.2 us RC ve ends the fall about 0.34 V above vdd, and is back at 0 V by the release.
    # ngspice takes steps of up to 0.34 us late in the fall, and its RC reads some 15 mV high there
    probes = ["meas tran fall_excess max excess from=1.5m to=1.502m"]
    figures = simulate(tmp_path, "dip", clean(standin_drain=0.2e-6), vdd, "ve lagging the fall", probes)
    assert figures["fall_excess"] == pytest.approx(fall_excess(vdd, 0.2e-6), abs=0.02)
    assert figures["ve_excess"] == pytest.approx(-vdd, abs=1e-3)
    assert figures["physical"] == 1


@pytest.mark.parametrize("bench", ["ramp", "dip"])
def test_physical_without_a_release(tmp_path, bench):
    # A release level of 4.0 V is never reached, so there is no span to judge and the run is void
    ran, figures = attempt(tmp_path, bench, clean(standin_release=4.0))
    assert not ran
    assert figures.get("physical") != 1
    assert not {"ve_excess", "i_after"} & set(figures)


@pytest.mark.parametrize("bench", ["ramp", "dip"])
def test_physical_without_ve(tmp_path, bench):
    # The short dip stand-in has no node ve to probe
    ran, figures = attempt(tmp_path, bench, (CASES / "por_short_dip.spice").read_text())
    assert not ran
    assert not {"ve_excess", "physical"} & set(figures)


# Recorded sample

def recorded():
    """Rows of the recorded trace of sample 55: time, vdd, ve, supply current and por_n."""
    with open(PHYSICAL / "sample_55.csv", newline="") as stream:
        rows = [tuple(float(row[name]) for name in ("time", "vdd", "ve", "supply", "por_n"))
                for row in csv.DictReader(stream)]
    assert len(rows) > 10 and all(later[0] > earlier[0] for earlier, later in zip(rows, rows[1:]))
    return rows


def between(earlier, later, time):
    """A row interpolated between two recorded rows, as the PWL sources play it."""
    fraction = (time - earlier[0]) / (later[0] - earlier[0])
    return tuple(low + fraction * (high - low) for low, high in zip(earlier, later))


def recorded_release(rows):
    """Time of the last rising crossing of por_n through vdd/2 in the record."""
    found = None
    for earlier, later in zip(rows, rows[1:]):
        low, high = earlier[4] - earlier[1] / 2, later[4] - later[1] / 2
        if low < 0 <= high:
            found = earlier[0] + (later[0] - earlier[0]) * -low / (high - low)
    assert found is not None
    return found


def recorded_after(rows, start):
    """The record from start on, beginning with the row interpolated at start."""
    index = next(number for number, row in enumerate(rows) if row[0] > start)
    return [between(rows[index - 1], rows[index], start)] + rows[index:]


def test_recorded_hand_values():
    # The latch sets 17 ns before por_n passes vdd/2, and ve is 1.58 V above vdd by then
    rows = recorded()
    release = recorded_release(rows)
    after = recorded_after(rows, release)
    charge = sum((later[0] - earlier[0]) * (earlier[3] + later[3]) / 2 for earlier, later in zip(after, after[1:]))
    print(release, after[0], charge / (after[-1][0] - release))
    assert release == pytest.approx(805.552e-6, abs=1e-9)
    assert after[0][1] == pytest.approx(SAMPLE_TRIP, abs=1e-5)
    assert after[0][2] - after[0][1] == pytest.approx(1.58, abs=0.01)
    assert rows[-1][0] == 2e-3
    assert rows[-1][2] == pytest.approx(4.81, abs=0.01) and rows[-1][3] == pytest.approx(SAMPLE_CURRENT, abs=0.01e-3)


def test_recorded_sample_55_is_not_physical(tmp_path):
    rows = recorded()
    release = recorded_release(rows)
    after = recorded_after(rows, release)
    excess = max(row[2] - row[1] for row in after)
    # The PWL current is linear between the recorded points, so its mean is the trapezoid sum
    charge = sum((later[0] - earlier[0]) * (earlier[3] + later[3]) / 2 for earlier, later in zip(after, after[1:]))
    mean = charge / (ENDS["ramp"] - release)
    figures = simulate(tmp_path, "ramp", (PHYSICAL / "por_sample_55.spice").read_text(), label="recorded sample 55")
    assert figures["t_settled"] == pytest.approx(release, abs=1e-9)
    assert figures["trip_rise"] == pytest.approx(SAMPLE_TRIP, abs=1e-5)
    assert figures["i_steady"] == pytest.approx(SAMPLE_STEADY, rel=1e-4)
    assert figures["ve_excess"] == pytest.approx(excess, abs=1e-3)
    assert figures["i_after"] == pytest.approx(mean, rel=1e-3)
    assert figures["physical"] == 0


# Partial recovery

@pytest.mark.parametrize("vdd", SUPPLIES)
def test_partial_recovery_clean(tmp_path, vdd):
    figures = simulate(tmp_path, "partial_recovery", clean(), vdd)
    assert figures["held"] == 1
    assert passes("partial_recovery", "held", figures["held"])


@pytest.mark.parametrize("case", ["por_fast_set", "por_short_dip", "por_early_release"])
def test_partial_recovery_that_releases(tmp_path, case):
    # The fast rise to 2.2 V starts the release timer, the reset ends inside the dip, or por_n follows from 2.0 V
    figures = simulate(tmp_path, "partial_recovery", (CASES / f"{case}.spice").read_text(), label=case)
    assert figures["held_max"] == pytest.approx(2.2, abs=1e-3)
    assert figures["held"] == 0
    assert not passes("partial_recovery", "held", figures["held"])


def test_fast_set_passes_the_dip(tmp_path):
    # The same stand-in releases after a full recovery, so only the partial recovery finds it
    figures = simulate(tmp_path, "dip", switched((CASES / "por_fast_set.spice").read_text()), label="fast set")
    assert figures["reasserted"] == 1
    assert figures["released"] == 1


@pytest.mark.parametrize("low, held", [(0.29, True), (0.31, False)])
def test_partial_recovery_level_just_past_0v3(tmp_path, low, held):
    figures = simulate(tmp_path, "partial_recovery", clean(standin_low=low), label=f"por_n at {low} V in reset")
    assert figures["held_max"] == pytest.approx(low, abs=1e-6)
    assert figures["held"] == int(held)


# Dip below the trip during power-up

@pytest.mark.parametrize("vdd", SUPPLIES)
def test_rising_dip_clean(tmp_path, vdd):
    figures = simulate(tmp_path, "rising_dip", clean(), vdd)
    assert figures["held"] == 1


@pytest.mark.parametrize("release, held", [(2.24, False), (2.26, True)])
def test_rising_dip_release_just_past_2v25(tmp_path, release, held):
    # A stand-in that releases at 2.24 V lets por_n follow the supply at 2.25 V; one at 2.26 V never releases
    figures = simulate(tmp_path, "rising_dip", clean(standin_release=release), label=f"release at {release} V")
    assert figures["held"] == int(held)


def test_rising_dip_fast_set(tmp_path):
    # The stand-in whose release timer starts on a fast rise to 2.2 V sets on the recovery
    figures = simulate(tmp_path, "rising_dip", (CASES / "por_fast_set.spice").read_text(), label="fast set")
    assert figures["held"] == 0


# Second power-up

@pytest.mark.parametrize("vdd", SUPPLIES)
def test_repower_clean(tmp_path, vdd):
    figures = simulate(tmp_path, "repower", clean(), vdd)
    assert figures["held"] == 1 and figures["released"] == 1
    assert figures["release_vdd"] == pytest.approx(vdd, abs=1e-3)


@pytest.mark.parametrize("delay, held", [(1e-6, False), (30e-6, True)])
def test_repower_early_release(tmp_path, delay, held):
    # A stand-in that releases 1 us after 1.4 V lets por_n rise at about 1.5 V on the 30 us recovery from
    # 0.8 V; with 30 us of delay it rises only after the recovery
    figures = simulate(tmp_path, "repower", clean(standin_release=1.4, standin_delay=delay),
                       label=f"release 1.4 V after {delay * 1e6:g} us")
    assert figures["held"] == int(held)
    assert figures["released"] == 1
    if not held:
        assert figures["release_vdd"] == pytest.approx(0.8 + 2.5 * 7.6e-6 / 30e-6, abs=0.05)


# Ripple

def test_ripple_clean(tmp_path):
    figures = simulate(tmp_path, "ripple", clean())
    assert figures["false_resets"] == 0
    assert passes("ripple", "false_resets", figures["false_resets"])


def test_ripple_late_release_is_no_false_reset(tmp_path):
    # A 500 us delay releases at 1.33 ms, a rising crossing after 1.2 ms
    figures = simulate(tmp_path, "ripple", clean(standin_delay=500e-6), label="release at 1.33 ms")
    assert figures["false_resets"] == 0


def test_ripple_one_glitch(tmp_path):
    figures = simulate(tmp_path, "ripple", (CASES / "por_ripple_glitch.spice").read_text(), label="one glitch")
    assert figures["false_resets"] == 1
    assert not passes("ripple", "false_resets", figures["false_resets"])


# Missing and garbled stand-ins

FIGURES = {
    "ramp": ["trip_rise", "i_steady", "i_peak"],
    "dip": ["reasserted", "released", "reset_width"],
    "partial_recovery": ["held"],
    "rising_dip": ["held"],
    "repower": ["held", "released", "release_vdd"],
    "ripple": ["false_resets"],
}


@pytest.mark.parametrize("bench", sorted(FIGURES))
def test_missing_standin_gives_no_figure(tmp_path, bench):
    ran, figures = attempt(tmp_path, bench, "* no cell")
    assert not ran
    assert not set(FIGURES[bench]) & set(figures)


def truncated():
    """The first half of the stand-in's lines."""
    lines = CLEAN.read_text().splitlines()
    return "\n".join(lines[:len(lines) // 2])


def broken_expression():
    """The stand-in with por_n's expression cut off halfway."""
    lines = CLEAN.read_text().splitlines()
    index = [number for number, line in enumerate(lines) if line.startswith("bpor_n ")]
    assert len(index) == 1
    lines[index[0]] = lines[index[0]][:len(lines[index[0]]) // 2]
    return "\n".join(lines)


@pytest.mark.parametrize("bench", sorted(FIGURES))
@pytest.mark.parametrize("garble", [truncated, broken_expression], ids=["truncated", "broken_expression"])
def test_garbled_standin_gives_no_passing_figure(tmp_path, bench, garble):
    ran, figures = attempt(tmp_path, bench, garble())
    for name in FIGURES[bench]:
        assert not ran or name not in figures or not passes(bench, name, figures[name]), name


def missing():
    return "* no cell"


@pytest.mark.parametrize("bench", ["ramp", "dip"])
@pytest.mark.parametrize("garble", [missing, truncated, broken_expression], ids=["missing", "truncated", "broken_expression"])
def test_garbled_standin_reads_no_physical_run(tmp_path, bench, garble):
    ran, figures = attempt(tmp_path, bench, garble())
    assert not ran or figures.get("physical") != 1
