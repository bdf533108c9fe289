"""Trip model of the POR detector"""

from __future__ import annotations

import dataclasses
import math
import os
import shutil
from pathlib import Path

import pytest

from aberset import kit as kitmod
from aberset.kit import Kit, KitError, Scope, corners, evaluate, thermal_voltage
from aberset.por import sizing, trip
from aberset.por.sizes import load

KIT_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kitmod.KIT


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    print("trip: characterising tt at 27 C and fs at 85 C")
    return trip.characterise(load(), tmp_path_factory.mktemp("trip"), points={("tt", 27), ("fs", 85)})


def test_trip_hand_value_at_tt_27(model):
    # hand calculation: kit's xhigh_po unit from its sheet value and heads, delta VBE 1.2 % over VT ln 8
    sizes = model.sizes
    res = sizes.resistors
    unit = 2000 * (res.unit_length - 0.0592) / (res.width - 0.056) + 2 * 188.2 / (res.width - 0.056 + 1.41)
    r1, r2 = res.r1_units * unit, res.r2_units * unit
    current = 1.012 * thermal_voltage(27) * math.log(8) / r1
    found = model.trip("tt", 27)
    hand = (2 + 2 * sizes.k) * current * r2 + found.vsg + found.veb
    print(f"unit {unit:.0f} ohm, I {current * 1e9:.1f} nA, hand {hand:.4f} V, model {found.trip:.4f} V")
    assert found.r1 == pytest.approx(r1, rel=0.01)
    assert found.current == pytest.approx(current, rel=0.01)
    assert found.trip == pytest.approx(hand, abs=0.01)
    # a factor of 2 in the (2 + 2k) I R2 term moves the trip by about 0.26 V, far past the 10 mV above
    assert abs((1 + sizes.k) * current * r2 + found.vsg + found.veb - found.trip) > 0.2


def test_trip_falls_with_temperature_and_ratio(model):
    cold, hot = model.trip("tt", 27), model.trip("fs", 85)
    faulted = model.trip("tt", 27, ratio=4)
    print(f"tt 27 C {cold.trip:.3f} V, fs 85 C {hot.trip:.3f} V, tt 1:4 {faulted.trip:.3f} V")
    assert hot.trip < cold.trip
    # the 1:4 ratio cuts delta VBE and the branch current to two thirds: the R2 term falls by a third,
    # and VSG and VEB fall along their slopes over ln 1.5
    drop = cold.trip - cold.vsg - cold.veb
    hand = drop / 3 + (cold.slope_vsg + cold.slope_veb) * math.log(1.5)
    print(f"1:4 falls {cold.trip - faulted.trip:.3f} V, hand {hand:.3f} V")
    assert cold.trip - faulted.trip == pytest.approx(hand, rel=0.1)


def test_branch_current_rises_with_temperature(model):
    assert model.trip("fs", 85).current > model.trip("tt", 27).current


def test_pnp_equations_against_simulation(model):
    devices = model.devices[("tt", 27)]
    pnp = model.pnps["tt"]
    for current in (0.2e-6, 0.5e-6, 1e-6):
        one = devices._at(devices.veb1, current)
        eight = devices._at(devices.veb8, current)
        print(f"{current * 1e6:.1f} uA: VEB {pnp.veb(current, 27):.5f} V against {one:.5f} V, "
              f"eight units {pnp.veb(current, 27, units=8):.5f} V against {eight:.5f} V")
        assert pnp.veb(current, 27) == pytest.approx(one, abs=0.5e-3)
        assert pnp.veb(current, 27, units=8) == pytest.approx(eight, abs=0.5e-3)
    ratio = (pnp.veb(1e-6, 27) - pnp.veb(1e-6, 27, units=8)) / (thermal_voltage(27) * math.log(8))
    assert ratio == pytest.approx(1.012, abs=0.002)


def test_pnp_parameters_come_from_the_kit():
    pnp = Kit(corners()["tt"].at(27)).pnp()
    print(pnp)
    assert pnp.saturation == pytest.approx(7.119e-18 * 1.0046, rel=1e-6)
    assert (pnp.xti, pnp.gap, pnp.tref) == (5.0, 1.125, 30.0)
    assert pnp.sigma_is == pytest.approx(0.13 * 1.662e-2, rel=1e-6)
    assert pnp.sigma_bf == pytest.approx(0.45 * 5.537e-2, rel=1e-6)
    # res high scales IS by 197 / 228 through sw_rdp
    slow = Kit(corners()["ss"]).pnp()
    assert slow.saturation == pytest.approx(pnp.saturation * 197 / 228, rel=1e-6)


def test_mismatch_slopes_come_from_the_kit():
    kit = Kit(corners()["tt"])
    assert kit.mismatch_slope(kitmod.PFET) == pytest.approx(12e-3)
    assert kit.mismatch_slope(kitmod.NFET) == pytest.approx(8.2e-3)


def test_sigma_parts(model):
    part = model.spread("tt", 27)
    print(part)
    assert part.total == pytest.approx(math.sqrt(part.pair ** 2 + part.copies ** 2 + part.mirror ** 2
                                                 + part.resistors ** 2 + part.pnp ** 2))
    # the copies and the mirror carry the spread; the PNP adds about 1 mV
    assert part.copies > part.pair and part.mirror > part.pair
    assert 0.3e-3 < part.pnp < 3e-3


def trip_at(value: float) -> trip.Trip:
    return trip.Trip(corners()["tt"], 8, 1e-6, value, 1.3, 0.7, 1e5, 3e5, 1.0, 10.0, 13.0, 4e-6, 0.15, 0.026, 0.2)


@pytest.mark.parametrize("order", [(2.41, 2.68), (2.68, 2.41)])
def test_summary_picks_extremes_in_either_order(order):
    line = trip.summary([trip_at(value) for value in order], [trip_at(2.2), trip_at(2.1)], [0.02, 0.03])
    print(line)
    assert line == "trip: least 2.410 V, greatest 2.680 V, at 1:4 least 2.100 V, sigma 30.0 mV"
    line = trip.summary([trip_at(2.5)], [trip_at(2.1), trip_at(2.2)], [0.03, 0.02])
    assert line.endswith("at 1:4 least 2.100 V, sigma 30.0 mV")


def test_summary_refuses_nothing():
    with pytest.raises(ValueError):
        trip.summary([], [trip_at(2.1)], [0.02])


def test_misses_just_past_each_aim():
    # the model's span meets 2.40 V to 2.70 V once the extraction's 47 mV and 52 mV and the hold's 85 mV
    # and 65 mV are added
    clean = dict(least=2.2681, greatest=2.5829, sigma=0.029, detection=4.4e-6, faulted=2.29, margins=(0.05, 0.05))
    assert sizing.misses(**clean) == []
    cases = [("least", 2.2679), ("greatest", 2.5831), ("sigma", 0.0301), ("detection", 4.51e-6), ("faulted", 2.3),
             ("margins", (0.0499, 0.08)), ("margins", (0.08, 0.0499))]
    for key, value in cases:
        found = sizing.misses(**dict(clean, **{key: value}))
        print(key, value, found)
        assert len(found) == 1


def test_margins_by_hand():
    # 2.30 V + 47 mV + 85 mV - 3 x 25 mV - 2.3 V and 2.8 V - 2.55 V - 52 mV - 65 mV - 3 x 20 mV
    low, high = sizing.margins(2.30, 2.55, 0.025, 0.020)
    assert low == pytest.approx(0.057, abs=1e-9)
    assert high == pytest.approx(0.073, abs=1e-9)
    swapped = sizing.margins(2.30, 2.55, 0.020, 0.025)
    assert swapped[0] == pytest.approx(0.072, abs=1e-9)
    assert swapped[1] == pytest.approx(0.058, abs=1e-9)


def test_brownout_bounds_just_past_each_limit():
    assert sizing.brownout_fits(1.2, 2.5)
    assert not sizing.brownout_fits(1.199, 2.5)
    assert not sizing.brownout_fits(1.5, 2.501)


def test_expressions():
    assert evaluate("{1.0+corner_factor*0.3} + process_mc_factor*MC_PR_SWITCH*EXP(AGAUSS(0,0.12,1))",
                    {"corner_factor": 1.0, "process_mc_factor": 1.0, "mc_pr_switch": 0.0}) == pytest.approx(1.3)
    assert evaluate("'2k*3u'", {}) == pytest.approx(6e-3)
    assert evaluate("1meg", {}) == pytest.approx(1e6)
    scope = Scope()
    scope.define("b", "a*2")
    scope.define("a", "3")
    assert scope["b"] == 6
    scope.define("c", "c+1")
    with pytest.raises(KitError, match="depends on itself"):
        scope["c"]
    with pytest.raises(KitError):
        evaluate("__import__('os')", {})
    with pytest.raises(KitError):
        evaluate("1 +", {})


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="no kit named nokit"):
        Kit(corners()["tt"], kit="nokit")


def fake_kit(tmp_path: Path, broken: str | None, text: str = "") -> Path:
    """A kit whose continuous models are links to the real ones, with one file broken or missing."""
    source = KIT_ROOT / "libs.tech" / "combined"
    target = tmp_path / kitmod.KIT / "libs.tech" / "combined"
    (target / "continuous").mkdir(parents=True)
    for path in (source / "continuous").iterdir():
        if path.name != broken:
            (target / "continuous" / path.name).symlink_to(path)
    if broken and text:
        (target / "continuous" / broken).write_text(text)
    return tmp_path


def test_missing_model_file_fails(tmp_path):
    kit = Kit(corners()["tt"], pdk_root=fake_kit(tmp_path, "models_bjt.spice"))
    with pytest.raises(KitError, match="models_bjt.spice is missing"):
        kit.pnp()


def test_garbled_model_file_fails(tmp_path):
    real = (KIT_ROOT / "libs.tech" / "combined" / "continuous" / "models_bjt.spice").read_text()
    garbled = real.replace("+ is = '7.1190e-018*dkispp5x / sw_func_rdp*(1+mm_is)'", "+ is = '7.1190e-018*dkispp5x / '")
    assert garbled != real
    kit = Kit(corners()["tt"], pdk_root=fake_kit(tmp_path, "models_bjt.spice", garbled))
    with pytest.raises(KitError, match="cannot parse"):
        kit.pnp()


def test_model_without_pnp_fails(tmp_path):
    kit = Kit(corners()["tt"], pdk_root=fake_kit(tmp_path, "models_bjt.spice", "* no devices\n"))
    with pytest.raises(KitError, match="no complete subcircuit"):
        kit.pnp()


def test_missing_specification_fails(tmp_path):
    with pytest.raises(KitError, match="no specification"):
        corners(tmp_path / "none.toml")
    broken = tmp_path / "broken.toml"
    broken.write_text("[[corner]\nname =")
    with pytest.raises(KitError, match="not valid TOML"):
        corners(broken)


def test_sizes_file_names_its_generator(tmp_path):
    first = (Path(trip.__file__).parent / "sizes.toml").read_text().splitlines()[0]
    assert first.startswith("# generated by aberset.por.sizing")
    stray = tmp_path / "sizes.toml"
    stray.write_text("copy_fingers = 2\n")
    with pytest.raises(ValueError, match="generator"):
        load(stray)


def test_stacked_fingers_keep_their_own_inner_nodes():
    from aberset.por.detector import Stack
    from aberset.por.sizes import Transistor

    rows = [line.split() for line in Stack("xd", "d", "d", "s", "s", kitmod.PFET, Transistor(4, 20, 2, 2)).lines()]
    print(rows)
    inner = [row[1] for row in rows if row[1] != "d"]
    assert len(rows) == 4 and len(set(inner)) == 2


def test_choose_least_detection_among_kept_margins():
    def option(r1_units, low, high, detection):
        return (sizing.with_resistors(load(), r1_units, 2 * r1_units), (low, high), detection)

    edge = sizing.MARGIN + sizing.HEADROOM
    kept = [option(6, 0.061, 0.075, 3.4e-6), option(10, 0.059, edge, 2.1e-6), option(7, 0.057, 0.074, 2.9e-6)]
    assert sizing.choose(kept)[0].resistors.r1_units == 10
    assert sizing.choose(list(reversed(kept)))[0].resistors.r1_units == 10

    # one side just under the edge drops the option
    short = [option(6, 0.061, 0.075, 3.4e-6), option(10, 0.059, edge - 1e-4, 2.1e-6), option(7, 0.057, 0.074, 2.9e-6)]
    assert sizing.choose(short)[0].resistors.r1_units == 7

    # none keeps the margins: the largest smaller margin, in both orders
    none = [option(6, 0.030, 0.090, 3.4e-6), option(8, 0.045, 0.047, 2.6e-6)]
    assert sizing.choose(none)[0].resistors.r1_units == 8
    assert sizing.choose(list(reversed(none)))[0].resistors.r1_units == 8

