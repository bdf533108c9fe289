"""Bandgap model"""

from __future__ import annotations

import math
import shutil
from pathlib import Path

import pytest

from aberset import kit as kitmod
from aberset import ngspice
from aberset.bandgap import model
from aberset.bandgap.sizes import SizesError, load
from aberset.kit import KitError, thermal_voltage

CASES = Path(__file__).resolve().parent / "cases" / "bandgap_sizes"


def tt_corner(temp: float = 27) -> kitmod.Corner:
    return kitmod.corners(model.LIMITS)["tt"].at(temp)


@pytest.fixture(scope="module")
def devices(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    print("bandgap model: characterising tt at 27 C")
    found = model.characterise(load(), tmp_path_factory.mktemp("bandgap"), {"tt": (27,)}, jobs=1)
    return found


# Box drift

def test_box_drift_by_hand():
    values = [1.2300, 1.2330, 1.2310]
    hand = (1.2330 - 1.2300) / (sum(values) / 3 * 85) * 1e6
    print(f"hand {hand:.3f} ppm/C")
    assert model.box_drift(values, 85) == pytest.approx(hand, rel=1e-9)
    assert model.box_drift(values[::-1], 85) == pytest.approx(hand, rel=1e-9)
    assert model.box_drift(values, 85) == pytest.approx(28.66, abs=0.01)


def test_box_drift_needs_two_values():
    with pytest.raises(ValueError):
        model.box_drift([1.23], 85)


# Summary

@pytest.mark.parametrize("order", [1, -1])
def test_summary_extremes_in_both_orders(order):
    vrefs = [1.2210, 1.2350, 1.2280][::order]
    drifts = [12.0, 18.5][::order]
    sigmas = [5.1e-3, 6.4e-3][::order]
    currents = [4.2e-6, 6.6e-6][::order]
    line = model.summary(vrefs, drifts, sigmas, currents)
    print(line)
    assert "least 1.2210 V, greatest 1.2350 V" in line
    assert "drift 18.5 ppm/C" in line
    assert "sigma 6.4 mV" in line
    assert "current 6.6 uA" in line


def test_summary_without_values_fails():
    with pytest.raises(ValueError):
        model.summary([], [10.0], [5e-3], [5e-6])


# Sizes file

@pytest.mark.parametrize("name", ["absent.toml", "garbled.toml", "no_table.toml", "no_generator.toml"])
def test_bad_sizes_file_fails(name):
    print(f"loading {name}")
    with pytest.raises(SizesError):
        load(CASES / name)


def test_present_sizes_load():
    sizes = load()
    assert sizes.pnp.ratio == 8
    assert sizes.load_share > 0


# Resistor unit

def test_resistor_unit_by_hand_at_tt_27():
    sizes = load()
    res = sizes.resistors
    kit = kitmod.Kit(tt_corner())
    sheet = kit.globals()["sw_sky130_fd_pr__res_xhigh_po_rs"]
    # body from the card's rbody0, heads from rhead0, both at tt with no width bias
    hand = sheet * (res.unit_length - 0.0592) / (res.width - 0.056) + 2 * 188.2 / (res.width - 0.056 + 1.41)
    unit = model.resistor_unit(kit, res.width, res.unit_length)
    found = unit.value(27, 0.01, 0.6)
    print(f"sheet {sheet:g} ohm/sq, hand {hand:.0f} ohm, model {found:.0f} ohm")
    assert found == pytest.approx(hand, rel=0.005)


def test_resistor_unit_against_ngspice_at_0_and_85(tmp_path):
    # ngspice drops the body's tc1 and tc2, so the model must follow it and not the card
    sizes = load()
    res = sizes.resistors
    kit = kitmod.Kit(tt_corner())
    unit = model.resistor_unit(kit, res.width, res.unit_length)
    deck = ["* one xhigh_po unit at 0 and 85 C", kit.header(), "va a 0 0.605", "vb b 0 0.595",
            f"xr a b 0 {model.resistor_device(res.width)} l={res.unit_length:g}", ".control", "set num_threads=1"]
    for temp in (0, 85):
        deck += [f"option temp={temp}", "op", f"print 0.01/(-i(va))"]
    deck += [".endc", ".end"]
    output = ngspice.run("\n".join(deck) + "\n", tmp_path)
    values = [float(line.split("=")[1]) for line in output.splitlines() if "0.01/(-i(va))" in line and "=" in line]
    assert len(values) == 2, output
    for temp, simulated in zip((0, 85), values):
        print(f"{temp} C: ngspice {simulated:.1f} ohm, model {unit.value(temp, 0.01, 0.6):.1f} ohm")
        assert unit.value(temp, 0.01, 0.6) == pytest.approx(simulated, rel=2e-4)


# PNP

def test_veb_and_delta_vbe_by_hand(devices):
    current = 1e-6
    pnp = devices.pnps["tt"]
    found = devices.devices[("tt", 27)]
    # hand: IS, BF and ISE scaled to 27 C from the card's tref, then VEB from
    # I = IS (1 / q1 + 1 / BF) exp(VEB / (nf VT)) + ISE exp(VEB / (ne VT)) with q1 = 1 / (1 - VEB / VAR),
    # solved by a few substitutions
    kelvin, nominal = 27 + kitmod.KELVIN, pnp.tref + kitmod.KELVIN
    vt = thermal_voltage(27)
    factlog = (kelvin / nominal - 1) * pnp.gap / vt + pnp.xti * math.log(kelvin / nominal)
    saturation = pnp.saturation * math.exp(factlog)
    beta = pnp.beta * (kelvin / nominal) ** pnp.xtb
    leakage = pnp.leakage * math.exp(factlog / pnp.leakage_emission) / (kelvin / nominal) ** pnp.xtb
    hand = 0.6
    for _ in range(20):
        recombination = leakage * math.exp(hand / (pnp.leakage_emission * vt))
        charge = 1 - hand / pnp.early_reverse
        hand = pnp.emission * vt * math.log((current - recombination) / (saturation * (charge + 1 / beta)))
    one = pnp.veb(current, 27)
    eight = pnp.veb(current, 27, units=8)
    simulated = found._at(found.veb1, current), found._at(found.veb8, current)
    print(f"VEB hand {hand:.4f} V, model {one:.4f} V, ngspice {simulated[0]:.4f} V")
    print(f"delta VBE model {(one - eight) * 1e3:.2f} mV, ngspice {(simulated[0] - simulated[1]) * 1e3:.2f} mV, "
          f"VT ln 8 {vt * math.log(8) * 1e3:.2f} mV")
    assert one == pytest.approx(hand, abs=1e-3)
    assert one == pytest.approx(simulated[0], abs=1e-4)
    assert eight == pytest.approx(simulated[1], abs=1e-4)
    assert one - eight == pytest.approx(vt * math.log(8), rel=0.02)


def test_core_current_and_vref_at_tt_27(devices):
    core = devices.core("tt", 27)
    res = devices.sizes.resistors
    print(f"I {core.current * 1e6:.3f} uA, R1 {core.r1 / 1e3:.2f} kOhm, vref {core.vref:.4f} V")
    assert core.current == pytest.approx((core.a - core.veb8) / core.r1, rel=1e-6)
    assert core.vref == pytest.approx(core.veb2 + core.i3 * core.r2, rel=1e-9)
    assert core.r2 / core.r1 == pytest.approx(res.ratio, rel=0.002)


# Kit name

def test_wrong_kit_name_fails():
    with pytest.raises(KitError):
        model.read_kit(tt_corner(), load(), kit_name="nokit")


def test_model_command_with_wrong_kit_fails(capsys):
    assert model.main(["--kit", "nokit"]) == 1
    assert "nokit" in capsys.readouterr().err
