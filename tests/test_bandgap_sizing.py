"""Bandgap sizing"""

from __future__ import annotations

import math
from pathlib import Path

import pytest

from aberset.bandgap import cells, sizing
from aberset.bandgap.sizes import GENERATOR, SIZES, Sizes, load, to_toml
from aberset.por.sizes import Transistor
from aberset.primitives import Device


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
    # The folded sources: the middle row holds three fingers of two gates and two dummies, so eight gates
    # of 20.58 um and seven gaps of 0.5 um. The ring adds 0.5 + 0.5 and its well 0.33 on the right, and on
    # the left the six straps reach 1 um past the ring and five pitches of 0.8 um further.
    sizes = load()
    found = sizing.matched_areas(sizes)
    sources = cells.sources(sizes)
    span = 8 * 20.58 + 7 * 0.5
    width = (span + 0.5 + 0.5 + 0.33) + (0.5 + 0.5 + 1.0 - 0.2 + 5 * 0.8 + 0.2)
    print(sources.name, sources.outline, width)
    assert sources.rows == 3
    assert sources.outline.width == pytest.approx(width, abs=1e-6)
    assert found[sources.name] == pytest.approx(sources.outline.width * sources.outline.height)
    compensation = cells.compensation(sizes)
    assert found[compensation.name] == pytest.approx(compensation.outline.width * compensation.outline.height)
    assert sizing.block_area(sizes) == pytest.approx(
        sizing.ROUTING * (sum(found.values()) + sizing.single_area(sizes)))


def test_single_rows_cut_at_the_longest_side():
    finger = Transistor(4.0, 20.0, 1, 2)
    rows = sizing.single_rows("n", "trial", [Device(f"x{index}", "d", "g", "s", 4.0, 20.0, 2) for index in range(12)])
    print([len(row.parts) for row in rows])
    assert sum(len(row.parts) for row in rows) == 12
    assert len(rows) > 1
    assert all(sizing.longest_side(row) <= sizing.LONGEST_SIDE for row in rows)
    assert sizing.devices_area("n", "trial", finger, 12) == pytest.approx(sum(sizing.outline_area(row) for row in rows))


def test_load_at_m1_density():
    # M1 of two fingers of 4/40 carries a branch, so a quarter of it at the same density is 2/40, drawn 4/80
    load = sizing.load_for(Transistor(4.0, 20.0, 1, 2), 2)
    assert (load.w, load.l, load.fingers, load.series) == (4.0, 20.0, 1, 4)
    assert load.w / (load.l * load.series) == pytest.approx(0.25 * 2 * 4.0 / 40.0)


def test_widest_keeps_the_gate():
    size = sizing.widest(Transistor(2.0, 20.0, 2, 3))
    assert (size.w, size.fingers, size.series) == (4.0, 1, 3)
    assert size.area == Transistor(2.0, 20.0, 2, 3).area


class Figure:
    """A corner whose sigma is the root sum of fixed terms by choice."""

    def __init__(self, terms):
        self.terms = terms

    def sigma(self, chosen):
        return math.sqrt(sum(self.terms[choice.part][choice.fingers] ** 2 for choice in chosen.values()))


def ladder_of(areas):
    finger = Transistor(1.0, 20.0)
    return {part: [sizing.Choice(part, finger, count, area) for count, area in steps.items()]
            for part, steps in areas.items()}


@pytest.mark.parametrize("order", [1, -1])
def test_search_takes_the_least_area_that_holds(order):
    ladder = ladder_of({"a": {1: 1000.0, 2: 3000.0}, "b": {1: 1000.0, 2: 2000.0}})
    ladder = {part: steps[::order] for part, steps in ladder.items()}
    # a2 with b1 and a1 with b2 both hold; a1 with b2 is the smaller
    corner = Figure({"a": {1: 5e-3, 2: 3e-3}, "b": {1: 5e-3, 2: 3e-3}})
    chosen, sigma = sizing.search([corner], ladder, 0.0, target=6.0e-3, report=print)
    print({part: choice.fingers for part, choice in chosen.items()}, sigma)
    assert (chosen["a"].fingers, chosen["b"].fingers) == (1, 2)


def test_search_just_past_the_target_takes_the_next_step():
    ladder = ladder_of({"a": {1: 1000.0, 2: 3000.0}})
    corner = Figure({"a": {1: 6.0001e-3, 2: 1e-3}})
    chosen, _ = sizing.search([corner], ladder, 0.0, target=6.0e-3, report=print)
    assert chosen["a"].fingers == 2
    chosen, _ = sizing.search([Figure({"a": {1: 6.0e-3, 2: 1e-3}})], ladder, 0.0, target=6.0e-3, report=print)
    assert chosen["a"].fingers == 1


@pytest.mark.parametrize("order", [1, -1])
def test_search_prefers_matched_cells_under_the_limit(order):
    # b2 has the least area in all, but only with a1 do the matched cells keep under the limit
    finger = Transistor(1.0, 20.0)
    steps = [sizing.Choice("a", finger, 1, 9000.0, 5000.0), sizing.Choice("a", finger, 2, 8000.0, 0.0)][::order]
    corner = Figure({"a": {1: 1e-3, 2: 1e-3}})
    chosen, _ = sizing.search([corner], {"a": steps}, sizing.MATCHED_AREA - 8500.0, target=6.0e-3, report=print)
    assert chosen["a"].fingers == 2 and chosen["a"].area == 8000.0


def test_search_with_no_holding_choice_gives_the_least_sigma():
    ladder = ladder_of({"a": {1: 1000.0, 2: 3000.0}})
    corner = Figure({"a": {1: 9e-3, 2: 7e-3}})
    chosen, sigma = sizing.search([corner], ladder, 0.0, target=6.0e-3, report=print)
    assert chosen["a"].fingers == 2 and sigma == pytest.approx(7e-3)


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
    assert all(side <= sizing.LONGEST_SIDE for side in sizing.sides(sizes).values())


def test_written_sizes_hold_the_area():
    sizes = load()
    print(sum(sizing.matched_areas(sizes).values()), sizing.block_area(sizes))
    assert sum(sizing.matched_areas(sizes).values()) <= sizing.MATCHED_AREA
    assert sizing.block_area(sizes) <= sizing.AREA_LIMIT


def test_sizing_with_wrong_kit_fails(tmp_path, capsys):
    output = tmp_path / "sizes.toml"
    assert sizing.main(["--kit", "nokit", "--output", str(output), "--work", str(tmp_path)]) == 1
    assert "nokit" in capsys.readouterr().err
    assert not output.exists()
