"""Every page under doc/ parses in docutils without warnings, and its figures exist"""

from __future__ import annotations

import io
from pathlib import Path

import pytest
from docutils import nodes
from docutils.core import publish_doctree

DOC = Path(__file__).resolve().parent.parent / "doc"
PAGES = sorted(DOC.glob("*.rst"))

# WARNING (2) and above. The INFO messages that docutils gives today are the
# duplicate implicit targets of primitives.rst, whose primitives each have
# sections named "Layout", "Parameters" and so on, which is by design.
REPORT_LEVEL = 2
# Above SEVERE (4), so that docutils never stops and every message is reported.
HALT_LEVEL = 5


def problems(path: Path) -> list[str]:
    """The docutils messages of one page, and the images it names that are missing"""
    if not path.is_file():
        return [f"{path}: no such file"]
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        return [f"{path}: cannot read: {error}"]
    stream = io.StringIO()
    doctree = publish_doctree(
        text,
        source_path=str(path),
        settings_overrides={
            "report_level": REPORT_LEVEL,
            "halt_level": HALT_LEVEL,
            "warning_stream": stream,
            "input_encoding": "utf-8",
        },
    )
    found = [line for line in stream.getvalue().splitlines() if line.strip()]
    for image in doctree.findall(nodes.image):
        uri = image["uri"]
        if "://" in uri or uri.startswith("data:"):
            continue
        if not (path.parent / uri).is_file():
            found.append(f"{path}:{_line(image, text, uri)}: image {uri} does not exist")
    return found


def _line(node: nodes.Node, text: str, uri: str) -> int | str:
    """The line of an image, which docutils leaves unset on a figure's image"""
    while node is not None:
        if node.line:
            return node.line
        node = node.parent
    for number, line in enumerate(text.splitlines(), 1):
        if line.rstrip().endswith(f":: {uri}"):
            return number
    return "?"


def check(path: Path) -> None:
    """Fail with the page's name and its messages unless it parses cleanly"""
    found = problems(path)
    if found:
        pytest.fail(f"{path} does not parse cleanly:\n" + "\n".join(found), pytrace=False)


def test_doc_has_pages():
    assert PAGES, f"no *.rst under {DOC}"


@pytest.mark.parametrize("page", PAGES, ids=lambda page: page.name)
def test_page_parses(page):
    check(page)


GOOD_TABLE = """\
Title
=====

.. list-table:: A table
   :header-rows: 1

   * - Point
     - Value
   * - tt, 27 C
     - 1.8 V
   * - fs, 85 C
     - 2.2 V
"""


def test_checker_passes_a_good_list_table(tmp_path):
    page = tmp_path / "good.rst"
    page.write_text(GOOD_TABLE)
    check(page)


def test_checker_fails_a_misindented_row(tmp_path):
    page = tmp_path / "bad.rst"
    page.write_text(GOOD_TABLE.replace("   * - fs, 85 C", "      * - fs, 85 C"))
    with pytest.raises(pytest.fail.Exception, match=r"(?s)bad\.rst.*list-table"):
        check(page)


def test_checker_fails_a_missing_file(tmp_path):
    with pytest.raises(pytest.fail.Exception, match=r"absent\.rst: no such file"):
        check(tmp_path / "absent.rst")


def test_checker_fails_a_missing_image(tmp_path):
    (tmp_path / "present.png").write_bytes(b"")
    page = tmp_path / "figures.rst"
    page.write_text(
        ".. figure:: present.png\n\n   A figure that exists.\n\n"
        ".. figure:: missing.png\n\n   A figure that does not.\n"
    )
    with pytest.raises(pytest.fail.Exception, match=r"image missing\.png does not exist") as failure:
        check(page)
    assert "present.png" not in str(failure.value)
