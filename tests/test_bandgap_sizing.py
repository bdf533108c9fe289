"""Bandgap sizing"""

from __future__ import annotations

from pathlib import Path

import pytest

from aberset.bandgap import sizing
from aberset.bandgap.sizes import GENERATOR, SIZES, Sizes, load, to_toml
from aberset.por.sizes import Transistor


# Ratio from the slope

@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("order", [1, -1])
def test_slope_zero_on_either_side(rising, order):
    # a straight slope through zero at 10.17, sampled on both sides of it
    def slope(ratio):
        return (ratio - 10.17) * (2e-3 if rising else -2e-3)

    points = [(ratio, slope(ratio)) for ratio in (9.6, 9.9, 10.2, 10.5, 10.8)][::order]
    found = sizing.slope_zero(points)
    print(f"rising {rising}: zero at {found:.4f}")
    assert found == pytest.approx(10.17, abs=1e-9)


def test_slope_zero_at_a_sample():
    assert sizing.slope_zero([(10.0, -1e-3), (10.2, 0.0), (10.4, 1e-3)]) == pytest.approx(10.2)


def test_slope_without_a_crossing_fails():
    with pytest.raises(ValueError):
        sizing.slope_zero([(9.6, 1e-3), (9.9, 2e-3), (10.2, 3e-3)])
    with pytest.raises(ValueError):
        sizing.slope_zero([(10.2, 1e-3)])


def test_candidate_units_near_the_ratio():
    found = sizing.candidate_units(10.2, 6)
    print(found)
    assert found[0] == (1, 10)
    assert (5, 51) in found
    assert all(abs(r2 / r1 - 10.2) <= 0.5 / r1 for r1, r2 in found)


# Choices

def test_pareto_keeps_only_better_choices_in_both_orders():
    finger = Transistor(1.0, 20.0)
    choices = [sizing.Choice("sinks", finger, count, area) for count, area in ((2, 100), (4, 200), (6, 300), (8, 400))]
    figure = {2: 5.0, 4: 3.0, 6: 3.5, 8: 2.0}
    for order in (1, -1):
        kept = sizing.pareto(choices[::order], lambda item: figure[item.fingers])
        assert [item.fingers for item in kept] == [2, 4, 8]


# Area

def test_area_by_hand():
    sizes = Sizes()
    parts = sizing.areas(sizes)
    finger = sizes.sources.w * sizes.sources.l * sizes.sources.series
    hand = finger * (3 * sizes.sources.fingers + sizes.sources.tail + sum(sizes.sources.bias))
    assert parts["sources"] == pytest.approx(hand)
    assert parts["pair"] == pytest.approx(2 * 10.0 * 20.0 * 8)
    assert parts["compensation"] == pytest.approx(3 * 24.0 ** 2)


# Written sizes

def test_sizes_file_round_trip(tmp_path):
    sizes = load()
    path = tmp_path / "sizes.toml"
    path.write_text(to_toml(sizes, "round trip"))
    assert load(path) == sizes


def test_written_sizes_hold_the_rules():
    first = SIZES.read_text().splitlines()[0]
    print(first)
    assert GENERATOR in first and "aimed at" in first
    sizes = load()
    devices = {name: value for name, value in vars(sizes).items() if isinstance(value, Transistor)}
    devices["sources"] = sizes.sources.core
    devices["sinks"] = sizes.sinks.device
    for name, device in devices.items():
        assert device.l <= 20.0, name
        assert device.w >= 0.42, name
    assert sizes.resistors.width in sizing.RESISTOR_WIDTHS
    assert sizing.block_area(sizes) <= sizing.AREA_LIMIT


def test_sizing_with_wrong_kit_fails(tmp_path, capsys):
    output = tmp_path / "sizes.toml"
    assert sizing.main(["--kit", "nokit", "--output", str(output), "--work", str(tmp_path)]) == 1
    assert "nokit" in capsys.readouterr().err
    assert not output.exists()
