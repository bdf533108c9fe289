"""ngspice batch runs"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

TIMEOUT = 300
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)(?=\s|$)", re.MULTILINE)


class SimulationError(Exception):
    """An ngspice run failed or printed nothing usable."""


def workers(jobs: int) -> int:
    return max(1, min(jobs, os.cpu_count() or 1))


def run(deck: str, folder: Path, name: str = "run") -> str:
    """Run one deck in its own folder and return what ngspice printed."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    # ngspice can print stray bytes after a broken expression, so undecodable output is replaced, not raised
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                errors="replace", timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{path} did not finish in {TIMEOUT} s") from error
    output = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(output)
    errors = [line for line in output.splitlines()
              if re.match(r"\s*(Error|error:|.*simulation\(s\) aborted|.*Timestep too small|.*[Tt]imestep too small)", line)]
    if result.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit {result.returncode}"
        raise SimulationError(f"ngspice failed on {path}: {detail}")
    return output


def bench(path: Path, vdd: float) -> str:
    """A bench deck without its title line, at one supply, for a deck of the project's own."""
    lines = path.read_text().splitlines()[1:]
    return "\n".join(lines).replace("{vdd}", f"{vdd:g}") + "\n"


def figures(output: str) -> dict[str, float]:
    return {name: float(value) for name, value in FIGURE.findall(output)}


def table(path: Path, columns: int) -> list[list[float]]:
    """Rows of a wrdata file, keeping the value columns."""
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no {path}")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            numbers = [float(word) for word in words]
        except ValueError as error:
            raise SimulationError(f"cannot read {path}: {line.strip()!r}") from error
        # wrdata repeats the scale before each vector
        rows.append(numbers[1::2][:columns])
    if not rows:
        raise SimulationError(f"{path} holds no data")
    return rows


def run_all(decks: dict[str, str], root: Path | None = None, progress=None,
            jobs: int | None = None) -> dict[str, tuple[Path, str]]:
    """Run named decks in parallel, one thread each, each in its own folder, at most jobs at a time."""
    base = Path(root) if root else Path(tempfile.mkdtemp(prefix="aberset-"))

    def one(name: str) -> tuple[str, tuple[Path, str]]:
        folder = base / name
        output = run(decks[name], folder)
        if progress:
            progress(name)
        return name, (folder, output)

    with ThreadPoolExecutor(max_workers=workers(jobs or len(decks))) as pool:
        return dict(pool.map(one, list(decks)))
