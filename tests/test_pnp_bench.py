"""PNP array bench measures"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "pnp_dvbe.sp"
STANDIN = ROOT / "tests" / "cases" / "benches" / "pnp_standin.spice"

BOLTZMANN_OVER_CHARGE = 8.617333262e-5


def run_bench(tmp_path, dvbe, temp=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    lines = DECK.read_text().splitlines()
    end = lines.index(".end")
    standin = STANDIN.read_text().replace("standin_dvbe = 0.05", f"standin_dvbe = {dvbe!r}")
    extra = [standin] + ([f".temp {temp}"] if temp is not None else [])
    deck = tmp_path / "pnp_dvbe.sp"
    deck.write_text("\n".join(lines[:end] + extra + lines[end:]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    print(result.stdout[-2000:], result.stderr[-2000:])
    assert result.returncode == 0
    figures = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.MULTILINE))
    return {name: float(value) for name, value in figures.items() if name in ("dvbe", "dvbe_ratio")}


def thermal_ln8(temp):
    return BOLTZMANN_OVER_CHARGE * (temp + 273.15) * math.log(8)


def test_ideal_ratio_at_27c(tmp_path):
    # VT ln 8 at 27 C is 53.78 mV
    figures = run_bench(tmp_path, thermal_ln8(27))
    assert figures["dvbe"] == pytest.approx(0.05378, abs=2e-5)
    assert figures["dvbe_ratio"] == pytest.approx(1.0, abs=1e-4)


def test_ratio_uses_the_run_temperature(tmp_path):
    figures = run_bench(tmp_path, thermal_ln8(27), temp=85)
    assert figures["dvbe_ratio"] == pytest.approx(300.15 / 358.15, abs=1e-4)


@pytest.mark.parametrize("units, expected", [(4, 2 / 3), (7, math.log(7) / math.log(8)), (9, math.log(9) / math.log(8))])
def test_wrong_unit_count_leaves_the_limits(tmp_path, units, expected):
    figures = run_bench(tmp_path, BOLTZMANN_OVER_CHARGE * 300.15 * math.log(units))
    assert figures["dvbe_ratio"] == pytest.approx(expected, abs=1e-4)
    assert not 0.98 <= figures["dvbe_ratio"] <= 1.04


def test_swapped_emitters_give_negative_ratio(tmp_path):
    figures = run_bench(tmp_path, -thermal_ln8(27))
    assert figures["dvbe_ratio"] == pytest.approx(-1.0, abs=1e-4)


def test_missing_cell_fails(tmp_path):
    deck = tmp_path / "pnp_dvbe.sp"
    deck.write_text(DECK.read_text())
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    print(result.stdout[-1000:], result.stderr[-1000:])
    figures = re.findall(r"^dvbe_ratio\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    assert not figures
