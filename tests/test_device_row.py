"""Rows of single transistors"""

import pytest

from aberset.primitives import Device, DeviceRow
from aberset.primitives.mos_row import SHORT_REACH


def latch_row():
    return DeviceRow("row", "p", "vdd", (
        Device("xl1pb", "n1", "gset", "n1a", 0.42, 1),
        Device("xl1pa", "n1a", "n2", "vdd", 0.42, 1),
        Device("xm0", "ve", "g0", "vdd", 4, 0.5),
    ))


def test_joined_net_gets_no_track():
    print("device row: n1a only joins two devices")
    row = latch_row()
    assert "n1a" not in row.ports
    assert row.ports == ("n1", "gset", "n2", "vdd", "ve", "g0")


def test_joined_net_used_again_keeps_its_track():
    row = DeviceRow("row", "n", "vss", (
        Device("xa", "x", "g", "mid", 0.42, 1),
        Device("xb", "mid", "g", "vss", 0.42, 1),
        Device("xc", "y", "mid", "vss", 0.42, 1),
    ))
    assert "mid" in row.ports


def test_bulk_is_a_port_even_unused():
    row = DeviceRow("row", "p", "n4", (Device("xa", "bo", "vdd", "vdd", 2, 0.5),))
    assert row.ports[-1] == "n4"


def test_devices_keep_their_own_sizes():
    row = latch_row().row
    assert [row.width(index) for index in range(3)] == [0.42, 0.42, 4]
    assert [row.length(index) for index in range(3)] == [1, 1, 0.5]
    # left edges step by diffusion plus the finger gap
    assert row.left(1) == pytest.approx(1 + 0.58 + 0.5)
    assert row.left(2) == pytest.approx(2 * (1 + 0.58 + 0.5))


def test_short_tracks_reach_only_their_terminals():
    print("device row: g0 is the gate of the last device only")
    row = latch_row().row
    left, right = row.track_span("g0", "top")
    centre = row.gate_centre(2)
    assert (left, right) == pytest.approx((centre - SHORT_REACH, centre + SHORT_REACH))
    left, right = row.track_span("vdd", "bottom")
    assert left == pytest.approx(row.source_centre(1) - SHORT_REACH)
    assert right == pytest.approx(row.source_centre(2) + SHORT_REACH)


def test_tracks_on_one_pitch():
    row = latch_row().row
    base = row.bottom_track(row.bottom_nets[0])
    for net in row.top_nets:
        steps = (row.top_track(net) - base) / 0.8
        assert abs(steps - round(steps)) < 1e-9


def test_bad_rows_are_refused():
    with pytest.raises(ValueError, match="no devices"):
        DeviceRow("row", "p", "vdd", ())
    with pytest.raises(ValueError, match="where the kit has models"):
        DeviceRow("row", "p", "vdd", (Device("xa", "a", "b", "c", 1, 25),))
    with pytest.raises(ValueError, match="gates in series"):
        DeviceRow("row", "n", "vss", (Device("xa", "a", "b", "c", 1, 1, 0),))
