"""POR schematic against hand figures and the trip model"""

from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from aberset import ngspice
from aberset.kit import Kit, corners
from aberset.por import trip
from aberset.por.block import Por, cells
from aberset.por.sizes import load

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

# the model's brown-out sweep against a slow falling supply, and the trip against the ramp
BROWNOUT_AGREEMENT = 0.050
TRIP_AGREEMENT = 0.030
FAULTED_AGREEMENT = 0.030


def netlist(ratio: int = 8) -> str:
    """The POR with its cells; with ratio 4, four Q1 units of the PNP array become dummies."""
    sizes = load()
    text = "\n".join([Por(sizes).spice()] + [cell.spice() for cell in cells(sizes)])
    if ratio == 4:
        for index in range(4, 8):
            text = text.replace(f"xq1_{index} vss vss e1 ", f"xq1_{index} vss vss vss ")
        assert text.count(" vss vss e1 ") == 4
    return text


def bench(name: str, vdd: float) -> str:
    return ngspice.bench(BENCHES / f"{name}.sp", vdd)


def slow_ramp(vdd: float) -> str:
    """The study's ramp over 10 ms, on which the timer's delay after the decision adds only about 0.33 mV a us."""
    text = bench("study_ramp", vdd)
    assert ".param rise=1e-3 " in text, "study_ramp.sp no longer sets rise on its .param line"
    return text.replace(".param rise=1e-3 ", ".param rise=10e-3 ")


def deck(name: str, temp: float, body: str, ratio: int = 8) -> str:
    corner = corners()[name].at(temp)
    return f"* por at {corner.label}\n{Kit(corner).header()}\n{netlist(ratio)}\n{body}"


def run(decks: dict[str, str], folder: Path) -> dict[str, dict[str, float]]:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    runs = ngspice.run_all(decks, folder, progress=lambda name: print(f"por: {name} done", flush=True))
    return {name: ngspice.figures(output) for name, (_, output) in runs.items()}


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    points = {(name, 27) for name in corners()}
    return trip.characterise(load(), tmp_path_factory.mktemp("model"), points=points)


# The timer counts its delay only once the comparator reads above the trip, so the 1 ms ramp releases
# 13 us to 27 us after the decision, 40 mV to 90 mV above it. The model gives the decision, so it is
# compared with the 10 ms ramp, on which that delay is worth 4 mV to 9 mV
def test_trip_against_model_at_tt_27(tmp_path, model):
    found = run({"tt": deck("tt", 27, slow_ramp(3.3))}, tmp_path)["tt"]
    assert "trip_rise" in found, "the ramp printed no trip_rise"
    expected = model.trip("tt", 27).trip
    print(f"10 ms ramp trip {found['trip_rise']:.4f} V, model {expected:.4f} V")
    # the ramp reads por_n, after the comparator and the timer, so it may only be later
    assert -0.005 <= found["trip_rise"] - expected <= TRIP_AGREEMENT


def test_faulted_trip_against_model(tmp_path, model):
    names = list(corners())
    decks = {name: deck(name, 27, slow_ramp(corners()[name].vdd), ratio=4) for name in names}
    found = run(decks, tmp_path)
    for name in names:
        assert "trip_rise" in found[name], f"the 1:4 ramp at {name} printed no trip_rise"
        expected = model.trip(name, 27, ratio=4).trip
        print(f"{name} 27 C at 1:4: 10 ms ramp {found[name]['trip_rise']:.4f} V, model {expected:.4f} V")
        assert abs(found[name]["trip_rise"] - expected) <= FAULTED_AGREEMENT


STEADY = """vvdd vdd 0 {vdd}
vvss vss 0 0
xdut vdd vss por_n por por
.nodeset v(xdut.n1)=0 v(xdut.n2)={vdd} v(xdut.gset)={vdd} v(xdut.ve)=0 v(xdut.g0)={vdd}
.control
set num_threads=1
op
let i_leak = -i(vvdd)
print i_leak
print v(xdut.n2) v(xdut.ve)
.endc
.end
"""


def test_steady_current_is_the_leakage_of_the_set_block(tmp_path):
    # operating point of the block with the latch set: every device off or at rest, so the supply
    # current is the sum of their leakage; the ramp's last 0.5 ms must show the same
    decks = {"op": deck("tt", 27, STEADY.replace("{vdd}", "3.3")), "ramp": deck("tt", 27, bench("ramp", 3.3))}
    found = run(decks, tmp_path)
    assert "i_leak" in found["op"] and "i_steady" in found["ramp"]
    print(f"leakage at the operating point {found['op']['i_leak'] * 1e9:.3f} nA, "
          f"ramp i_steady {found['ramp']['i_steady'] * 1e9:.3f} nA")
    assert found["op"]["i_leak"] > 0
    # the ramp's window still holds the last charging of the block's floating nodes, so it reads
    # up to about 40 % higher; a factor of 2 either way falls outside
    assert 0.7 <= found["ramp"]["i_steady"] / found["op"]["i_leak"] <= 1.6


FALLING = """vvdd vdd 0 pwl(0 0 1m 3.0 1.2m 3.0 1.3m 0.8 1.4m 0.8)
vvss vss 0 0
xdut vdd vss por_n por por
cpor_n por_n 0 1p
cpor por 0 1p
.option vntol=1e-4 reltol=1e-4 method=gear
.control
set num_threads=1
tran 0.1u 1.4m
meas tran t_fire when v(xdut.bo)=0.8 rise=1 from=1.2m
meas tran level find v(vdd) at=t_fire
meas tran n4 find v(xdut.n4) at=t_fire
.endc
.end
"""


@pytest.mark.parametrize("name", ["ss", "sf"])
def test_brownout_level_from_a_slow_fall(tmp_path, name):
    # vdd falls from 3.0 V to 0.8 V in 100 us. C2 drains through M9 as vdd nears the level, so n4
    # is read where the brown-out output fires and the model's sweep is taken at that n4
    sizes = load()
    found = run({name: deck(name, 0, FALLING)}, tmp_path)[name]
    assert "level" in found and "n4" in found, f"the slow fall at {name} printed no level"
    kit = Kit(corners()[name].at(0))
    expected = trip.brownout_level(kit, sizes, 3.0, found["n4"], tmp_path / "model")
    held = trip.brownout(corners(), sizes, tmp_path / "held")[f"{name}_0"]
    print(f"{name} 0 C: slow fall fires at {found['level']:.3f} V with n4 at {found['n4']:.3f} V; "
          f"model's sweep at that n4 {expected:.3f} V; at the held {held[0]:.3f} V it gives {held[1]:.3f} V")
    assert abs(found["level"] - expected) <= BROWNOUT_AGREEMENT
