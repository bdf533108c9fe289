"""Bandgap corner crossings judge"""

from aberset.bandgap.crossings import crossings, misses

PASSING = {"vref": 1.233, "i_supply": 6.5e-6, "settled_10u": 1, "settled_1m": 1}


def test_crossings_at_both_supplies():
    points = crossings()
    assert len(points) == 32 and {point.vdd for point in points} == {3.0, 3.6}
    assert {(point.process, point.temp, point.res, point.vdd) for point in points} >= {
        ("ss", 0, "high", 3.0), ("ff", 85, "low", 3.0), ("ss", 0, "low", 3.6), ("ff", 85, "high", 3.6)}


def test_passing_point_has_no_miss():
    assert misses(PASSING) == []


def test_just_past_each_limit():
    for name, value in (("vref", 1.1999), ("vref", 1.2601), ("i_supply", 10.01e-6),
                        ("settled_10u", 0), ("settled_1m", 0)):
        found = dict(PASSING, **{name: value})
        print(f"crossings judge: {name} = {value}")
        assert misses(found) == [f"{name} = {value:.4g}"]


def test_missing_figure_is_a_miss():
    for name in PASSING:
        found = {key: value for key, value in PASSING.items() if key != name}
        assert misses(found) == [f"{name} missing"]
