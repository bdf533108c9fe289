"""Netlist and layout build"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from aberset.build import CELLS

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
