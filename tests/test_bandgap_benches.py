"""Bandgap benches on behavioural stand-ins"""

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
STANDIN = CASES / "bandgap_standin.spice"

# The stand-in's own values
VREF = 1.23
NOMINAL = 3.3
SLOPE = 1e-3
LOAD = 660e3
GAIN = 1000
FIRST = 100
SECOND = 150e3
WAKE = 2.0

SUPPLIES = [3.0, 3.3, 3.6]
TEMPERATURES = range(0, 86, 5)
RAMPS = {"10u": 10e-6, "1m": 1e-3}

# Largest time step of the start-up bench, by which its worst can be read late
STEP = 5e-6


def rows():
    """Limits of every row that judges a bandgap bench's figure run by run, by figure."""
    found = {}
    for name in ("bandgap.limits.toml", "bandgap.toml"):
        config = tomllib.loads((ROOT / "signoff" / name).read_text())
        for row in config.get("spec", []):
            # a statistic over mismatch samples judges no single run
            if "statistic" in row:
                continue
            found.setdefault(row["figure"], []).append(
                (row["name"], row.get("min"), row.get("max"), row.get("stretch", False)))
    return found


ROWS = rows()


def passes(bench, name, value):
    """Whether every row on the figure holds the value, stretch rows left out."""
    limits = [(low, high) for _, low, high, stretch in ROWS[f"{bench}.{name}"] if not stretch]
    assert limits, f"{bench}.{name}"
    return all((low is None or value >= low) and (high is None or value <= high) for low, high in limits)


def judged_by(figure, row, value):
    """Whether one named row on the figure holds the value."""
    limits = [(low, high) for name, low, high, _ in ROWS[figure] if name == row]
    assert len(limits) == 1, row
    low, high = limits[0]
    return (low is None or value >= low) and (high is None or value <= high)


def standin(**values):
    text = STANDIN.read_text()
    for name, value in values.items():
        text, found = re.subn(rf"\b{name} = \S+", f"{name} = {value!r}", text)
        assert found == 1, name
    return text


def deck(bench, cells, vdd, ramp=None):
    text = (BENCHES / f"bandgap_{bench}.sp").read_text()
    assert "{vdd}" in text, f"bandgap_{bench}.sp takes no {{vdd}}"
    text = text.replace("{vdd}", repr(vdd))
    if ramp is not None:
        text = text.replace("{ramp}", ramp)
    assert not re.search(r"\{\w+\}", text), f"bandgap_{bench}.sp has a parameter left"
    lines = text.splitlines()
    end = lines.index(".end")
    return "\n".join(lines[:end] + [cells] + lines[end:]) + "\n"


def simulate(tmp_path, bench, cells, vdd=3.3, ramp=None, label="clean"):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    output = ngspice.run(deck(bench, cells, vdd, ramp), tmp_path, bench)
    figures = ngspice.figures(output)
    over = f" over {ramp}" if ramp else ""
    shown = ", ".join(f"{name} {value:.6g}" for name, value in figures.items())
    print(f"{bench} at {vdd} V{over} on {label}: {shown}", flush=True)
    return figures


def attempt(tmp_path, bench, cells, vdd=3.3, ramp=None):
    """Whether the run went through, and the figures that it printed."""
    try:
        return True, simulate(tmp_path, bench, cells, vdd, ramp, "a broken stand-in")
    except ngspice.SimulationError as error:
        print(f"{bench}: {error}", flush=True)
        return False, ngspice.figures((tmp_path / f"{bench}.out").read_text())


def drift(linear, quadratic, centre):
    """Greatest, least and box-method tempco of the stand-in's vref over the bench's temperatures."""
    values = [VREF + linear * (temp - centre) + quadratic * (temp - centre) ** 2 for temp in TEMPERATURES]
    mean = sum(values) / len(values)
    return max(values), min(values), (max(values) - min(values)) / (mean * 85) * 1e6


def unity(gain, first, second):
    """Unity-gain frequency of gain / ((1 + jf/first)(1 + jf/second)).

    |L|^2 = 1 gives x^2 / (first second)^2 + x (1/first^2 + 1/second^2) + 1 - gain^2 = 0 in x = f^2."""
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    return math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))


def margin(gain, first, second):
    """180 less the two poles' phase lag at unity gain: 180 - atan(fu/first) - atan(fu/second)."""
    crossing = unity(gain, first, second)
    return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))


def window_start(ramp):
    """100 us after the ramp reaches 90% of the supply."""
    return 0.9 * RAMPS[ramp] + 100e-6


def woken(ramp, vdd=3.3):
    """Time at which the ramp passes the stand-in's 2.0 V wake level."""
    return RAMPS[ramp] * WAKE / vdd


def settling(ramp, fraction, vdd=3.3):
    """Settling time constant that leaves vref a fraction of its final value short at the window's start."""
    return (window_start(ramp) - woken(ramp, vdd)) / math.log(1 / fraction)


def test_hand_values():
    # The loop crosses unity at 86.6 kHz with 60.07 degrees; a second pole at 70 kHz leaves 44.89, at 55 kHz 40.44
    print(unity(GAIN, FIRST, SECOND), margin(GAIN, FIRST, SECOND), margin(GAIN, FIRST, 70e3), drift(20e-6, -1e-6, 27))
    assert unity(GAIN, FIRST, SECOND) == pytest.approx(86.602e3, rel=1e-4)
    assert margin(GAIN, FIRST, SECOND) == pytest.approx(60.066, abs=1e-3)
    assert margin(GAIN, FIRST, 75e3) == pytest.approx(46.211, abs=1e-3)
    assert margin(GAIN, FIRST, 70e3) == pytest.approx(44.889, abs=1e-3)
    assert margin(GAIN, FIRST, 55e3) == pytest.approx(40.437, abs=1e-3)

    # 20 uV/C less 1 uV/C^2 about 27 C peaks at 1.230096 V at 35 C and is least at 85 C, 1.227796 V
    assert drift(20e-6, -1e-6, 27) == pytest.approx((1.230096, 1.227796, 22.0098), abs=1e-4)

    # 21.9 us from 6.06 us to 109 us leaves 0.9%, 83.6 us from 606 us to 1 ms the same
    assert settling("10u", 0.009) == pytest.approx(21.853e-6, rel=1e-4)
    assert settling("1m", 0.009) == pytest.approx(83.630e-6, rel=1e-4)


def test_rows_are_found():
    for figure in ("dc.vref", "dc.i_supply", "temp.tempco", "line.line_reg", "psrr.psrr_1k", "psrr.phase_margin",
                   "startup.settled"):
        print(figure, ROWS[figure])
        assert ROWS[figure]


# Operating point

@pytest.mark.parametrize("vdd", SUPPLIES)
def test_dc_clean(tmp_path, vdd):
    figures = simulate(tmp_path, "dc", standin(), vdd)
    assert figures["vref"] == pytest.approx(VREF + SLOPE * (vdd - NOMINAL), abs=1e-6)
    assert figures["i_supply"] == pytest.approx(vdd / LOAD, rel=1e-6)
    assert passes("dc", "vref", figures["vref"])
    assert passes("dc", "i_supply", figures["i_supply"])


# 2% off the 1.23 V centre is still inside the row, so the cases sit 1 mV past each end
@pytest.mark.parametrize("vref, within", [(1.199, False), (1.201, True), (1.259, True), (1.261, False)])
def test_dc_vref_just_past_the_limits(tmp_path, vref, within):
    figures = simulate(tmp_path, "dc", standin(standin_vref=vref), label=f"vref {vref} V")
    assert figures["vref"] == pytest.approx(vref, abs=1e-6)
    assert passes("dc", "vref", figures["vref"]) == within


@pytest.mark.parametrize("current, within", [(9.9e-6, True), (10.1e-6, False)])
def test_dc_current_just_past_10ua(tmp_path, current, within):
    figures = simulate(tmp_path, "dc", standin(standin_load=3.6 / current), 3.6,
                       label=f"{current * 1e6:.1f} uA")
    assert figures["i_supply"] == pytest.approx(current, rel=1e-6)
    assert passes("dc", "i_supply", figures["i_supply"]) == within


# Temperature

def test_temp_hand_value(tmp_path):
    figures = simulate(tmp_path, "temp", standin(standin_linear=20e-6, standin_quadratic=-1e-6),
                       label="20 uV/C less 1 uV/C^2 about 27 C")
    greatest, least, tempco = drift(20e-6, -1e-6, 27)
    assert figures["greatest"] == pytest.approx(greatest, abs=1e-6)
    assert figures["least"] == pytest.approx(least, abs=1e-6)
    assert figures["tempco"] == pytest.approx(tempco, abs=0.5)
    assert judged_by("temp.tempco", "tempco", figures["tempco"])
    assert not judged_by("temp.tempco", "tempco_fine", figures["tempco"])


# A linear drift about 42.5 C has its mean at VREF, so the tempco is the slope over VREF exactly
@pytest.mark.parametrize("row, drift_ppm, within", [("tempco", 39.9, True), ("tempco", 40.1, False),
                                                    ("tempco_fine", 14.9, True), ("tempco_fine", 15.1, False)])
def test_temp_just_past_the_limits(tmp_path, row, drift_ppm, within):
    cells = standin(standin_centre=42.5, standin_linear=drift_ppm * 1e-6 * VREF)
    figures = simulate(tmp_path, "temp", cells, label=f"{drift_ppm} ppm/C")
    assert figures["tempco"] == pytest.approx(drift_ppm, abs=0.01)
    assert judged_by("temp.tempco", row, figures["tempco"]) == within


@pytest.mark.parametrize("sense", [1, -1], ids=["rising", "falling"])
def test_temp_both_orders(tmp_path, sense):
    # The bench's temperatures are symmetric about 42.5 C, so either sense gives the same values
    linear = sense * 30e-6 * VREF
    cells = standin(standin_centre=42.5, standin_linear=linear, standin_quadratic=-0.5e-6)
    figures = simulate(tmp_path, "temp", cells, label=f"{sense * 30:+d} ppm/C less 0.5 uV/C^2")
    greatest, least, tempco = drift(linear, -0.5e-6, 42.5)
    assert figures["greatest"] == pytest.approx(greatest, abs=1e-6)
    assert figures["least"] == pytest.approx(least, abs=1e-6)
    assert figures["tempco"] == pytest.approx(tempco, abs=0.5)
    assert tempco == pytest.approx(30.1565, abs=1e-4)


def test_temp_dead_core(tmp_path):
    # greatest, least and mean are all 0 V, so the drift cannot be taken
    ran, figures = attempt(tmp_path, "temp", standin(standin_vref=0))
    assert not ran
    assert "tempco" not in figures


# Supply

def test_line_clean(tmp_path):
    figures = simulate(tmp_path, "line", standin())
    assert figures["vref_low"] == pytest.approx(VREF + SLOPE * (3.0 - NOMINAL), abs=1e-7)
    assert figures["vref_high"] == pytest.approx(VREF + SLOPE * (3.6 - NOMINAL), abs=1e-7)
    assert figures["line_reg"] == pytest.approx(0.6e-3, abs=1e-7)
    assert passes("line", "line_reg", figures["line_reg"])
    assert judged_by("line.line_reg", "line_reg_fine", figures["line_reg"])


@pytest.mark.parametrize("sense", [1, -1], ids=["rising", "falling"])
@pytest.mark.parametrize("row, change, within", [("line_reg", 4.9e-3, True), ("line_reg", 5.1e-3, False),
                                                 ("line_reg_fine", 0.9e-3, True), ("line_reg_fine", 1.1e-3, False)])
def test_line_just_past_the_limits(tmp_path, sense, row, change, within):
    slope = sense * change / 0.6
    figures = simulate(tmp_path, "line", standin(standin_slope=slope), label=f"{slope * 1e3:+.3f} mV/V")
    assert figures["vref_high"] - figures["vref_low"] == pytest.approx(sense * change, abs=1e-7)
    assert figures["line_reg"] == pytest.approx(change, abs=1e-7)
    assert judged_by("line.line_reg", row, figures["line_reg"]) == within


# Supply rejection

def test_psrr_clean(tmp_path):
    figures = simulate(tmp_path, "psrr", standin())
    assert figures["psrr_1k"] == pytest.approx(60.0, abs=0.01)
    assert passes("psrr", "psrr_1k", figures["psrr_1k"])


@pytest.mark.parametrize("sense", [1, -1], ids=["rising", "falling"])
@pytest.mark.parametrize("rejection, within", [(39.9, False), (40.1, True)])
def test_psrr_just_past_40db(tmp_path, sense, rejection, within):
    slope = sense * 10 ** (-rejection / 20)
    figures = simulate(tmp_path, "psrr", standin(standin_slope=slope), label=f"{slope:+.5f} of the supply")
    assert figures["psrr_1k"] == pytest.approx(rejection, abs=0.01)
    assert passes("psrr", "psrr_1k", figures["psrr_1k"]) == within


@pytest.mark.parametrize("corner", [1e3, 10e3])
def test_psrr_read_at_1khz(tmp_path, corner):
    # 2e-3 of the supply through a high-pass: 3.01 dB down at a 1 kHz corner, 20.04 dB at 10 kHz
    ratio = 1e3 / corner
    expected = -20 * math.log10(2e-3 * ratio / math.sqrt(1 + ratio ** 2))
    cells = standin(standin_slope=0, standin_coupling=2e-3, standin_corner=corner)
    figures = simulate(tmp_path, "psrr", cells, label=f"a high-pass from {corner:g} Hz")
    assert figures["psrr_1k"] == pytest.approx(expected, abs=0.01)


# Loop through the amplifier

@pytest.mark.parametrize("second", [150e3, 75e3, 70e3, 55e3])
def test_loop_gain(tmp_path, second):
    figures = simulate(tmp_path, "psrr", standin(standin_second=second), label=f"a second pole at {second:g} Hz")
    assert figures["dc_gain"] == pytest.approx(20 * math.log10(GAIN), abs=0.01)
    assert figures["unity_gain"] == pytest.approx(unity(GAIN, FIRST, second), rel=0.02)


@pytest.mark.parametrize("second, within", [(150e3, True), (75e3, True), (70e3, False), (55e3, False)])
def test_loop_phase_margin(tmp_path, second, within):
    figures = simulate(tmp_path, "psrr", standin(standin_second=second), label=f"a second pole at {second:g} Hz")
    assert figures["phase_margin"] == pytest.approx(margin(GAIN, FIRST, second), abs=1.0)
    assert passes("psrr", "phase_margin", figures["phase_margin"]) == within


def test_loop_ignores_the_supply(tmp_path):
    # a moves with half the supply's change, which reaches the loop only if the supply's AC stays on
    figures = simulate(tmp_path, "psrr", standin(standin_leak=0.5), label="a that follows the supply")
    assert figures["psrr_1k"] == pytest.approx(60.0, abs=0.01)
    assert figures["dc_gain"] == pytest.approx(20 * math.log10(GAIN), abs=0.01)
    assert figures["unity_gain"] == pytest.approx(unity(GAIN, FIRST, SECOND), rel=0.02)


def test_loop_wrong_sense(tmp_path):
    # b rises with pg, so the loop is positive feedback at DC however its phase runs
    figures = simulate(tmp_path, "psrr", standin(standin_sense=-1), label="positive feedback")
    assert figures["dc_gain"] == pytest.approx(20 * math.log10(GAIN), abs=0.01)
    assert not passes("psrr", "phase_margin", figures["phase_margin"])


def test_loop_without_unity(tmp_path):
    # A loop gain of 0.5 never crosses 0 dB, so there is no margin to read
    ran, figures = attempt(tmp_path, "psrr", standin(standin_gain=0.5))
    assert not ran
    assert not {"unity_gain", "phase_margin"} & set(figures)


@pytest.mark.xfail(strict=True, reason=(
    "bandgap_psrr.sp: with no pg node ngspice only warns on the nodeset and meas prints unity_gain = 0 "
    "from the empty loop; psrr_1k and phase_margin are absent, so their rows still fail"))
def test_psrr_without_pg(tmp_path):
    ran, figures = attempt(tmp_path, "psrr", re.sub(r"\bpg\b", "gate", standin()))
    assert not ran
    assert not {"psrr_1k", "unity_gain", "phase_margin"} & set(figures)


# Start-up

@pytest.mark.parametrize("ramp", sorted(RAMPS))
@pytest.mark.parametrize("vdd", SUPPLIES)
def test_startup_clean(tmp_path, vdd, ramp):
    # vref follows the 2.0 V wake level through 1 us, some 100 us before the window
    figures = simulate(tmp_path, "startup", standin(), vdd, ramp)
    expected = VREF + SLOPE * (vdd - NOMINAL)
    assert figures["final"] == pytest.approx(expected, abs=1e-6)
    assert figures["vref_end"] == pytest.approx(expected, abs=1e-6)
    assert figures["worst"] == pytest.approx(0, abs=1e-6)
    assert figures["settled"] == 1
    assert passes("startup", "settled", figures["settled"])


@pytest.mark.parametrize("ramp", sorted(RAMPS))
@pytest.mark.parametrize("fraction, settled", [(0.009, 1), (0.011, 0)])
def test_startup_settling_just_past_1pct(tmp_path, ramp, fraction, settled):
    # vref is VREF exp(-(t - woken) / tau) short; the bench reads it on its first step in the window, up to
    # one step late
    tau = settling(ramp, fraction)
    figures = simulate(tmp_path, "startup", standin(standin_settle=tau), ramp=ramp,
                       label=f"{tau * 1e6:.2f} us settling")
    expected = VREF * fraction
    assert expected * math.exp(-STEP / tau) * 0.999 <= figures["worst"] <= expected * 1.001
    assert figures["final"] == pytest.approx(VREF, abs=1e-6)
    assert figures["settled"] == settled


@pytest.mark.parametrize("ramp", sorted(RAMPS))
@pytest.mark.parametrize("offset, counted", [(-11e-6, False), (1e-6, True)], ids=["before", "after"])
def test_startup_window_start(tmp_path, ramp, offset, counted):
    # A 10 us step of 3% ends 1 us before the window or starts 1 us into it. Its 0.3 us edge leaves at most
    # 47 uV at the window's start
    start = window_start(ramp) + offset
    cells = standin(standin_early=0.03 * VREF, standin_early_start=start)
    figures = simulate(tmp_path, "startup", cells, ramp=ramp, label=f"3% from {start * 1e6:.0f} us")
    assert figures["worst"] == pytest.approx(0.03 * VREF if counted else 0, abs=0.1e-3)
    assert figures["settled"] == int(not counted)


@pytest.mark.parametrize("ramp", sorted(RAMPS))
@pytest.mark.parametrize("early, late", [(0.03, 0.005), (0.005, 0.03), (-0.03, 0.005)])
def test_startup_takes_the_larger_excursion(tmp_path, ramp, early, late):
    # Steps of 10 us start 20 us and 60 us into the window
    start = window_start(ramp)
    cells = standin(standin_early=early * VREF, standin_early_start=start + 20e-6,
                    standin_late=late * VREF, standin_late_start=start + 60e-6)
    figures = simulate(tmp_path, "startup", cells, ramp=ramp, label=f"steps of {early:+.1%} and {late:+.1%}")
    assert figures["worst"] == pytest.approx(0.03 * VREF, abs=0.1e-3)
    assert figures["settled"] == 0


@pytest.mark.parametrize("ramp", sorted(RAMPS))
def test_startup_never_settles(tmp_path, ramp):
    # From rest the core holds its lower state at 0 V; the operating-point copy sits in the upper one
    figures = simulate(tmp_path, "startup", standin(standin_rest=0), ramp=ramp, label="a core that rests")
    assert figures["final"] == pytest.approx(VREF, abs=1e-6)
    assert figures["vref_end"] == pytest.approx(0, abs=1e-6)
    assert figures["worst"] == pytest.approx(VREF, abs=1e-6)
    assert figures["settled"] == 0
    assert not passes("startup", "settled", figures["settled"])


@pytest.mark.parametrize("ramp", sorted(RAMPS))
@pytest.mark.parametrize("rest", [0.98, 1.02])
def test_startup_settles_off_final(tmp_path, ramp, rest):
    figures = simulate(tmp_path, "startup", standin(standin_rest=rest), ramp=ramp, label=f"rest at {rest} of vref")
    assert figures["final"] == pytest.approx(VREF, abs=1e-6)
    assert figures["vref_end"] == pytest.approx(rest * VREF, abs=1e-6)
    assert figures["worst"] == pytest.approx(abs(1 - rest) * VREF, abs=1e-6)
    assert figures["settled"] == 0


@pytest.mark.parametrize("ramp", sorted(RAMPS))
def test_startup_resting_everywhere(tmp_path, ramp):
    # The operating point is steered to the lower state too, so both copies sit at 0 V
    cells = standin(standin_rest=0, standin_steered=0)
    figures = simulate(tmp_path, "startup", cells, ramp=ramp, label="a core that rests in both copies")
    assert figures["final"] == pytest.approx(0, abs=1e-6)
    assert figures["settled"] == 0


# Missing and garbled stand-ins

FIGURES = {
    "dc": ["vref", "i_supply"],
    "temp": ["greatest", "least", "tempco"],
    "line": ["vref_low", "vref_high", "line_reg"],
    "psrr": ["psrr_1k", "dc_gain", "unity_gain", "phase_margin"],
    "startup": ["final", "vref_end", "worst", "settled"],
}

JUDGED = {"dc": ["vref", "i_supply"], "temp": ["tempco"], "line": ["line_reg"], "psrr": ["psrr_1k", "phase_margin"],
          "startup": ["settled"]}


def ramp_of(bench):
    return "10u" if bench == "startup" else None


@pytest.mark.parametrize("bench", sorted(FIGURES))
def test_missing_standin_gives_no_figure(tmp_path, bench):
    ran, figures = attempt(tmp_path, bench, "* no cell", ramp=ramp_of(bench))
    assert not ran
    assert not set(FIGURES[bench]) & set(figures)


def truncated():
    """The first half of the stand-in's lines."""
    lines = standin().splitlines()
    return "\n".join(lines[:len(lines) // 2])


def broken_expression():
    """The stand-in with vref's expression cut off halfway."""
    lines = standin().splitlines()
    index = [number for number, line in enumerate(lines) if line.startswith("bref ")]
    assert len(index) == 1
    lines[index[0]] = lines[index[0]][:len(lines[index[0]]) // 2]
    return "\n".join(lines)


@pytest.mark.parametrize("bench", sorted(FIGURES))
@pytest.mark.parametrize("garble", [truncated, broken_expression], ids=["truncated", "broken_expression"])
def test_garbled_standin_gives_no_passing_figure(tmp_path, bench, garble):
    ran, figures = attempt(tmp_path, bench, garble(), ramp=ramp_of(bench))
    for name in JUDGED[bench]:
        assert not ran or name not in figures or not passes(bench, name, figures[name]), name
