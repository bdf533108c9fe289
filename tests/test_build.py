"""Netlist and layout build"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from aberset.build import CELLS
from aberset.primitives import PnpArray

ROOT = Path(__file__).resolve().parents[1]


def run_build(out, *cells):
    result = subprocess.run([sys.executable, "-m", "aberset.build", "--out", str(out), *cells],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def test_committed_netlists_match_templates():
    for cell in CELLS:
        committed = (ROOT / "netlist" / f"{cell.name}.spice").read_text()
        assert committed == cell.spice(), f"netlist/{cell.name}.spice differs from its template"


def test_build_writes_every_view(tmp_path):
    result = run_build(tmp_path, "pnp_array_r8_dummy")
    assert result.returncode == 0
    for folder, suffix in (("spice", "spice"), ("tcl", "tcl"), ("mag", "mag"), ("gds", "gds")):
        assert (tmp_path / folder / f"pnp_array_r8_dummy.{suffix}").is_file()

    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "pnp_array_r8_dummy.gds"))
    top = layout.top_cell()
    assert top.name == "pnp_array_r8_dummy"
    width = top.dbbox().width()
    # 5 units at 6.7 um, then on each side the 0.4 um ring gap, the 0.5 um ring and its 0.125 um implant
    assert width == pytest.approx(5 * 6.7 + 2 * (0.4 + 0.5 + 0.125))
    texts = set()
    for index in layout.layer_indexes():
        iterator = top.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                texts.add(shape.text_string)
            iterator.next()
    assert {"e0", "e1", "vss"} <= texts


def test_build_rejects_unknown_cell(tmp_path):
    result = run_build(tmp_path, "nocell")
    assert result.returncode != 0
    assert "unknown cells" in result.stderr


def test_build_fails_without_kit(tmp_path, monkeypatch):
    result = subprocess.run([sys.executable, "-m", "aberset.build", "--out", str(tmp_path), "pnp_array_r8_dummy"],
                            cwd=ROOT, capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin:/usr/local/bin", "PDK_ROOT": str(tmp_path / "nokit")})
    print(result.stderr)
    assert result.returncode != 0
    assert "Magic start-up file" in result.stderr


def test_build_lists_only_pnp_cells(tmp_path):
    from aberset.build import write_pnp_list
    from aberset.primitives import ResistorArray

    write_pnp_list(tmp_path, [ResistorArray(), PnpArray(ratio=8, dummy_ring=True)])
    assert (tmp_path / "pnp_cells.txt").read_text() == "pnp_array_r8_dummy\n"
    write_pnp_list(tmp_path, [ResistorArray()])
    assert (tmp_path / "pnp_cells.txt").read_text() == ""


def make_check(folder, listed):
    # the project's Makefile, environment and built GDS, with a cell list of the test's own
    for name in ("Makefile", "pyproject.toml", ".venv"):
        (folder / name).symlink_to(ROOT / name)
    (folder / "build").mkdir()
    (folder / "build" / "gds").symlink_to(ROOT / "build" / "gds")
    if listed is not None:
        (folder / "build" / "pnp_cells.txt").write_text(listed)
    result = subprocess.run(["make", "-C", str(folder), "check"], capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    return result


@pytest.mark.parametrize("listed", [None, ""])
def test_check_fails_without_a_pnp_list(tmp_path, listed):
    result = make_check(tmp_path, listed)
    assert result.returncode != 0
    assert "pnp_cells.txt is missing or empty" in result.stdout + result.stderr


def test_check_fails_on_a_listed_cell_with_no_pnp(tmp_path):
    cell = next(cell.name for cell in CELLS if not isinstance(cell, PnpArray))
    if not (ROOT / "build" / "gds" / f"{cell}.gds").is_file():
        pytest.fail(f"build/gds/{cell}.gds is missing; run make build first")
    result = make_check(tmp_path, f"{cell}\n")
    assert result.returncode != 0
    assert f"{cell}: no PNP base found" in result.stdout
