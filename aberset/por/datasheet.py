"""POR datasheet tables"""

from __future__ import annotations

import argparse
import csv
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from aberset.kit import ROOT

CONFIG = ROOT / "signoff" / "por.toml"
VALUES = ROOT / "build" / "signoff" / "por" / "spec" / "values.csv"
OUT = ROOT / "doc" / "datasheet_rows.rst"
TYPICAL = "tt temp=27"
COLUMNS = ("row", "where", "value", "unit", "netlist")
SCALES = {"A": ("uA", 1e6), "F": ("pF", 1e12), "s": ("us", 1e6), "V": ("V", 1.0), "um2": ("um2", 1.0), "": ("", 1.0)}


class DatasheetError(Exception):
    """The run's figures or the configuration could not be read."""


@dataclass(frozen=True)
class Row:
    name: str
    about: str
    unit: str
    least: float | None
    greatest: float | None
    stretch: bool
    project: bool


@dataclass(frozen=True)
class Point:
    where: str
    value: float


def rows(config: Path = CONFIG) -> list[Row]:
    """Every [[spec]] of the configuration and of its included limits, the limits first."""
    try:
        project = tomllib.loads(config.read_text())
        limits = tomllib.loads((ROOT / project["include"]).read_text()) if "include" in project else {}
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise DatasheetError(f"cannot read {config}: {error}") from error
    found = []
    for source, is_project in ((limits, False), (project, True)):
        for spec in source.get("spec", []):
            found.append(Row(spec["name"], spec.get("about", ""), spec.get("unit", ""), spec.get("min"),
                             spec.get("max"), bool(spec.get("stretch", False)), is_project))
    return found


def points(values: Path = VALUES) -> dict[str, list[Point]]:
    """Figures of a run by row, from signoff's values.csv."""
    try:
        text = values.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {values}: {error}") from error
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header is None or tuple(header) != COLUMNS:
        raise DatasheetError(f"{values} does not start with {','.join(COLUMNS)}")
    found: dict[str, list[Point]] = {}
    for number, line in enumerate(reader, start=2):
        if len(line) != len(COLUMNS):
            raise DatasheetError(f"{values} line {number} has {len(line)} fields, not {len(COLUMNS)}")
        try:
            value = float(line[2])
        except ValueError as error:
            raise DatasheetError(f"{values} line {number}: {line[2]!r} is not a number") from error
        if not math.isfinite(value):
            raise DatasheetError(f"{values} line {number}: {line[2]!r} is not a finite number")
        found.setdefault(line[0], []).append(Point(line[1], value))
    if not found:
        raise DatasheetError(f"{values} holds no figures")
    return found


def summary(figures: list[Point]) -> tuple[Point, Point | None, Point]:
    """Least, typical (tt and 27 C, when the row has it) and greatest point."""
    if not figures:
        raise DatasheetError("a row has no figures")
    least = min(figures, key=lambda point: point.value)
    greatest = max(figures, key=lambda point: point.value)
    typical = next((point for point in figures if point.where == TYPICAL), None)
    at_tt = [point for point in figures if point.where.split(",")[0].split(" ")[0] == "tt"]
    if typical is None and len(at_tt) == 1:
        typical = at_tt[0]
    return least, typical, greatest


def shown(value: float | None, unit: str) -> str:
    if value is None:
        return ""
    name, scale = SCALES.get(unit, (unit, 1.0))
    return f"{value * scale:.4g}"


def limit(row: Row) -> str:
    parts = []
    if row.least is not None:
        parts.append(f"at least {shown(row.least, row.unit)}")
    if row.greatest is not None:
        parts.append(f"at most {shown(row.greatest, row.unit)}")
    return ", ".join(parts)


def table(row: Row, figures: list[Point]) -> str:
    least, typical, greatest = summary(figures)
    unit = SCALES.get(row.unit, (row.unit, 1.0))[0]
    kind = "project row" if row.project else ("stretch row" if row.stretch else "row")
    lines = [
        f".. list-table:: ``{row.name}`` ({kind}): {row.about}",
        "   :header-rows: 1",
        "",
        "   * - Limit",
        "     - Least",
        "     - Typical",
        "     - Greatest",
        "     - Unit",
        f"   * - {limit(row)}",
        f"     - {shown(least.value, row.unit)} ({least.where})",
        f"     - {shown(typical.value, row.unit) if typical else 'not run at tt and 27 C'}",
        f"     - {shown(greatest.value, row.unit)} ({greatest.where})",
        f"     - {unit}",
        "",
    ]
    return "\n".join(lines)


def write(config: Path, values: Path, out: Path, run: str) -> int:
    figures = points(values)
    known = rows(config)
    missing = [row.name for row in known if row.name not in figures]
    if missing:
        raise DatasheetError(f"{values} has no figures for {', '.join(missing)}")
    parts = [f".. generated by aberset.por.datasheet from the figures of {run}", ""]
    for row in known:
        parts.append(table(row, figures[row.name]))
    out.write_text("\n".join(parts))
    return len(known)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Write the datasheet's row tables from a signoff run")
    parser.add_argument("--run", required=True, help="the run that made the figures, as the tables name it")
    parser.add_argument("--values", type=Path, default=VALUES)
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    try:
        count = write(args.config, args.values, args.out, args.run)
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: {count} row tables written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
