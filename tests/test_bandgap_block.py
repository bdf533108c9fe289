"""Bandgap schematic against the model and the loop's sense"""

from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from aberset import ngspice
from aberset.bandgap import model as bandgap_model
from aberset.bandgap.block import Bandgap
from aberset.bandgap.cells import cells
from aberset.bandgap.sizes import load
from aberset.kit import Kit, corners

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "bandgap.limits.toml"

# the model against the schematic's operating point, and its box drift against the temperature sweep
VREF_AGREEMENT = 0.004
DRIFT_AGREEMENT = 6.0
POINTS = [("tt", 27), ("ss", 0), ("ff", 85)]

# The model's sigma against 40 mismatch samples of the schematic at tt and 27 C. A 40-sample sigma
# scatters by about 11%, so a quarter either way still catches a factor of 2 or a part left out.
SAMPLES = 40
SIGMA_AGREEMENT = 0.25


def netlist() -> str:
    sizes = load()
    return "\n".join([Bandgap(sizes).spice()] + [cell.spice() for cell in cells(sizes)])


def deck(name: str, temp: float, body: str, seed: int | None = None) -> str:
    corner = corners(LIMITS)[name].at(temp)
    header = Kit(corner).header(mismatch=seed is not None, seed=seed)
    return f"* bandgap at {corner.label}\n{header}\n{netlist()}\n{body.replace('{vdd}', f'{corner.vdd:g}')}"


def run(decks: dict[str, str], folder: Path) -> dict[str, dict[str, float]]:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    runs = ngspice.run_all(decks, folder, progress=lambda name: print(f"bandgap: {name} done", flush=True), jobs=3)
    return {name: ngspice.figures(output) for name, (_, output) in runs.items()}


OPERATING = """
vsup vdd 0 {vdd}
xdut vdd 0 vref bandgap
cref vref 0 1p
.control
set num_threads=1
op
let vref = v(vref)
let a = v(xdut.a)
let b = v(xdut.b)
print vref
print a
print b
dc temp 0 85 5
let tempco = (vecmax(v(vref)) - vecmin(v(vref))) / (mean(v(vref)) * 85) * 1e6
print tempco
.endc
.end
"""

# Loop broken at the amplifier's inputs and at pg, as in the psrr bench, at 0.1 Hz
SENSE = """
vsup1 vdd1 0 {vdd}
xdut vdd1 0 vref1 bandgap
cref1 vref1 0 1p
vsup2 vdd2 0 {vdd}
xamp vdd2 0 vref2 bandgap
cref2 vref2 0 1p
ea xamp.a atest xdut.a 0 1
eb xamp.b btest xdut.b 0 1
vatest atest 0 dc 0 ac 0
vbtest btest 0 dc 0 ac 1
vsup3 vdd3 0 {vdd}
xcore vdd3 0 vref3 bandgap
cref3 vref3 0 1p
epg xcore.pg pgtest xdut.pg 0 1
vpgtest pgtest 0 dc 0 ac 1
.control
set num_threads=1
ac lin 1 0.1 0.1
let pg_per_b = real(v(xamp.pg))
let a_per_pg = real(v(xcore.a))
let b_per_pg = real(v(xcore.b))
print pg_per_b
print a_per_pg
print b_per_pg
alter vbtest acmag = 0
alter vatest acmag = 1
ac lin 1 0.1 0.1
let pg_per_a = real(v(xamp.pg))
print pg_per_a
.endc
.end
"""


def test_netlist_has_no_multiplier_and_only_kit_or_own_cells():
    text = netlist()
    assert " m=" not in text.lower()
    defined = set(re.findall(r"^\.subckt (\S+)", text, flags=re.M))
    for line in text.splitlines():
        if line.startswith("x"):
            model = [word for word in line.split() if "=" not in word][-1]
            assert model in defined or model.startswith("sky130_fd_pr__"), line


def test_start_up_path_and_compensation_are_drawn():
    text = Bandgap(load()).spice()
    for name in ("xsup", "xsense", "xpull"):
        assert re.search(rf"^{name}\S* ", text, flags=re.M), name
    assert re.search(r"^xcomp pg vdd ", text, flags=re.M)


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bandgap_schematic")
    return run({f"{name}_{temp}": deck(name, temp, OPERATING) for name, temp in POINTS}, folder)


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bandgap_model")
    points = {name: tuple(sorted(set(bandgap_model.CURVE) | {temp})) for name, temp in POINTS}
    return bandgap_model.characterise(load(), folder, points=points, jobs=3)


@pytest.mark.parametrize("name,temp", POINTS)
def test_model_vref_agrees_with_schematic(schematic, model, name, temp):
    figures = schematic[f"{name}_{temp}"]
    print(f"bandgap: {name} {temp} C schematic {figures['vref']:.4f} V, model {model.vref(name, temp):.4f} V")
    assert abs(figures["a"] - figures["b"]) < 1e-4
    assert model.vref(name, temp) == pytest.approx(figures["vref"], abs=VREF_AGREEMENT)


@pytest.mark.parametrize("name,temp", POINTS)
def test_model_drift_agrees_with_schematic(schematic, model, name, temp):
    figures = schematic[f"{name}_{temp}"]
    print(f"bandgap: {name} schematic {figures['tempco']:.1f} ppm/C, model {model.drift(name):.1f} ppm/C")
    assert model.drift(name) == pytest.approx(figures["tempco"], abs=DRIFT_AGREEMENT)


def test_loop_sense(tmp_path):
    figures = run({"sense": deck("tt", 27, SENSE)}, tmp_path)["sense"]
    print(f"bandgap: {figures}")
    # b raises pg and a lowers it, and pg lowers b more than a, so the loop through b dominates
    assert figures["pg_per_b"] > 0
    assert figures["pg_per_a"] < 0
    assert figures["b_per_pg"] < figures["a_per_pg"] < 0


def test_model_sigma_agrees_with_mismatch_samples(tmp_path, model):
    # Run the dc bench itself, with its nodeset and reltol, once a seed
    body = (ROOT / "benches" / "bandgap_dc.sp").read_text().split("\n", 1)[1]
    decks = {f"sample_{seed}": deck("tt", 27, body, seed=seed) for seed in range(1, SAMPLES + 1)}
    found = run(decks, tmp_path)
    values = [found[name]["vref"] for name in decks]
    mean = sum(values) / len(values)
    sigma = (sum((value - mean) ** 2 for value in values) / (len(values) - 1)) ** 0.5
    print(f"bandgap: {len(values)} samples at tt 27 C, sigma {sigma * 1e3:.2f} mV, model {model.sigma('tt') * 1e3:.2f} mV")
    assert model.sigma("tt") == pytest.approx(sigma, rel=SIGMA_AGREEMENT)
