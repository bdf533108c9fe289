"""Guard ring rule tests"""

from __future__ import annotations

import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from aberset.rules.guard_ring import check

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "guard_ring"
DRAW = CASES / "draw_cases.py"
PREFIX = "guard ring rule:"

UNGUARDED = "has no closed p-tap guard ring at least 1 um away"


def passing(cell: str, bases: int, distance: str) -> str:
    noun = "PNP base" if bases == 1 else "PNP bases"
    return f"{PREFIX} {cell}: pass, {bases} {noun}, nearest ring {distance} um from a base"


def unguarded(cell: str, x: float, y: float) -> str:
    return f"{PREFIX} {cell}: PNP base at ({x:.3f}, {y:.3f}) um {UNGUARDED}"


def to_gds(name: str, folder: Path) -> Path:
    layout = db.Layout()
    layout.read(str(CASES / f"{name}.gds.txt"))
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    path = folder / f"{name}.gds"
    layout.write(str(path), options)
    return path


def run_rule(*args) -> subprocess.CompletedProcess:
    result = subprocess.run([sys.executable, "-m", "aberset.rules.guard_ring", *map(str, args)],
                            capture_output=True, text=True, cwd=ROOT, timeout=60)
    print(f"$ guard_ring {' '.join(map(str, args))}  (exit {result.returncode})")
    print(result.stdout + result.stderr)
    assert "Traceback" not in result.stdout + result.stderr
    return result


PASSING = {
    "ring_ok": (9, "1.165"),
    "ring_ok_merged": (9, "1.165"),
    "ring_1p00": (1, "1.000"),
    "ring_1p05": (1, "1.050"),
    "ring_near_left": (9, "1.200"),
    "ring_near_right": (9, "1.200"),
    "two_rings_near_left": (2, "1.200"),
    "two_rings_near_right": (2, "1.200"),
}

FAILING = {
    "no_ring_abutted": (9, 9),
    "no_ring_spaced": (9, 9),
    "ring_gap": (9, 9),
    "ring_0p95": (1, 1),
    "ring_0p95_right": (1, 1),
    "no_ring_row10": (10, 10),
    "two_arrays_one_ringed": (4, 13),
}


@pytest.mark.parametrize("name", sorted(PASSING))
def test_case_passes(name, tmp_path):
    bases, distance = PASSING[name]
    result = run_rule(to_gds(name, tmp_path))
    assert result.returncode == 0
    assert result.stdout.splitlines() == [passing(name, bases, distance)]


@pytest.mark.parametrize("name", sorted(FAILING))
def test_case_fails(name, tmp_path):
    listed, bases = FAILING[name]
    result = run_rule(to_gds(name, tmp_path))
    lines = result.stdout.splitlines()
    assert result.returncode == 1
    assert sum(UNGUARDED in line for line in lines) == listed
    noun = "PNP base" if bases == 1 else "PNP bases"
    assert f"{PREFIX} {name}: fail, {listed} of {bases} {noun} unguarded" in lines
    assert lines[-1] == f"{PREFIX} 1 of 1 files failed"


def test_unguarded_line_names_the_base(tmp_path):
    result = run_rule(to_gds("ring_0p95", tmp_path))
    assert result.stdout.splitlines()[0] == unguarded("ring_0p95", 3.35, 3.35)


def test_only_the_unringed_array_is_named(tmp_path):
    result = run_rule(to_gds("two_arrays_one_ringed", tmp_path))
    named = [line for line in result.stdout.splitlines() if UNGUARDED in line]
    expected = [unguarded("two_arrays_one_ringed", x, y) for y in (3.35, 10.05) for x in (33.35, 40.05)]
    assert named == expected


def test_long_list_is_capped(tmp_path):
    result = run_rule(to_gds("no_ring_row11", tmp_path))
    lines = result.stdout.splitlines()
    assert result.returncode == 1
    assert sum(UNGUARDED in line for line in lines) == 10
    assert f"{PREFIX} no_ring_row11: 1 more unguarded PNP base not listed" in lines
    assert f"{PREFIX} no_ring_row11: fail, 11 of 11 PNP bases unguarded" in lines


def test_every_top_cell_is_checked(tmp_path):
    result = run_rule(to_gds("two_top_cells", tmp_path))
    lines = result.stdout.splitlines()
    assert result.returncode == 1
    assert passing("two_top_cells", 9, "1.165") in lines
    assert unguarded("unringed", 3.35, 3.35) in lines


def test_no_pnp_fails(tmp_path):
    result = run_rule(to_gds("no_pnp", tmp_path))
    assert result.returncode == 1
    assert f"{PREFIX} no_pnp: no PNP base found, nothing to check" in result.stdout.splitlines()


def test_one_bad_file_fails_the_run(tmp_path):
    result = run_rule(to_gds("ring_ok", tmp_path), to_gds("ring_gap", tmp_path))
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == f"{PREFIX} 1 of 2 files failed"


def test_missing_file_fails(tmp_path):
    missing = tmp_path / "missing.gds"
    result = run_rule(missing)
    assert result.returncode == 1
    assert result.stdout.startswith(PREFIX) and str(missing) in result.stdout


def test_text_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("this is not a layout\n")
    result = run_rule(garbled)
    assert result.returncode == 1
    assert result.stdout.startswith(PREFIX) and str(garbled) in result.stdout


def test_garbage_bytes_fail(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 4)
    result = run_rule(garbled)
    assert result.returncode == 1
    assert result.stdout.startswith(PREFIX) and str(garbled) in result.stdout


def test_truncated_gds_fails(tmp_path):
    whole = to_gds("ring_ok", tmp_path).read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole[: len(whole) // 2])
    result = run_rule(truncated)
    assert result.returncode == 1
    assert result.stdout.startswith(PREFIX) and str(truncated) in result.stdout


def test_unknown_kit_fails(tmp_path):
    result = run_rule("--kit", "nokit", to_gds("ring_ok", tmp_path))
    assert result.returncode == 1
    assert "nokit" in result.stdout
    assert check(to_gds("ring_ok", tmp_path), kit="nokit")[0] is False


def test_no_argument_fails():
    result = run_rule()
    assert result.returncode == 1
    assert result.stdout.startswith(PREFIX)


def test_check_function(tmp_path):
    assert check(to_gds("ring_ok", tmp_path)) == (True, [passing("ring_ok", 9, "1.165")])
    passed, lines = check(to_gds("ring_gap", tmp_path))
    assert not passed and len(lines) == 10


def test_cases_are_reproduced(tmp_path):
    result = subprocess.run([sys.executable, str(DRAW), str(tmp_path)], capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    drawn = sorted(path.name for path in tmp_path.glob("*.gds.txt"))
    committed = sorted(path.name for path in CASES.glob("*.gds.txt"))
    assert drawn == committed
    for name in drawn:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name


def test_built_array_passes(tmp_path):
    assert shutil.which("magic"), "magic is not on PATH, so the array cannot be built"
    build = subprocess.run([sys.executable, "-m", "aberset.build", "--out", str(tmp_path), "pnp_array_r8_dummy"],
                           capture_output=True, text=True, cwd=ROOT, timeout=300)
    print(build.stdout + build.stderr)
    assert build.returncode == 0

    # Expect the 0.4 um ring gap outside the array plus the 0.765 um base inset of a unit
    expected = 0.4 + 0.765
    result = run_rule(tmp_path / "gds" / "pnp_array_r8_dummy.gds")
    assert result.returncode == 0
    assert result.stdout.splitlines() == [passing("pnp_array_r8_dummy", 25, f"{expected:.3f}")]
