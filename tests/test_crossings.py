"""Corner crossings judge"""

from aberset.por.crossings import crossings, misses

PASSING = {"trip_rise": 2.55, "i_steady": 3e-9, "reasserted": 1, "released": 1}


def test_crossings_at_both_supplies():
    points = crossings()
    assert len(points) == 32 and {point.vdd for point in points} == {3.0, 3.6}
    assert {(point.process, point.temp, point.res, point.vdd) for point in points} >= {
        ("ss", 0, "high", 3.0), ("ff", 85, "low", 3.0), ("ss", 0, "low", 3.6)}


def test_passing_run_has_no_miss():
    assert misses(PASSING) == []


def test_just_past_each_limit():
    for name, value in (("trip_rise", 2.299), ("trip_rise", 2.801), ("i_steady", 1.01e-6),
                        ("reasserted", 0), ("released", 0)):
        found = dict(PASSING, **{name: value})
        print(f"crossings judge: {name} = {value}")
        assert misses(found) == [f"{name} = {value:.4g}"]


def test_missing_figure_is_a_miss():
    for name in PASSING:
        found = {key: value for key, value in PASSING.items() if key != name}
        assert misses(found) == [f"{name} missing"]
