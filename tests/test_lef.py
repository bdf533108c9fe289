"""Committed LEF abstracts"""

import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import pytest

from aberset import build

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = sorted((ROOT / "lef").glob("*.lef"))

# Magic's grid, the resolution of the LEF's figures
TOLERANCE = 0.005

SUPPLIES = {"vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND")}
SIGNAL_USES = {"SIGNAL", "ANALOG"}
DIRECTIONS = {"INPUT", "OUTPUT", "INOUT"}

# statements of one line that the reader passes over
HEADER = {"VERSION", "NOWIREEXTENSIONATPIN", "DIVIDERCHAR", "BUSBITCHARS"}
MACRO_LINES = {"CLASS", "FOREIGN", "SYMMETRY", "SITE"}
PIN_LINES = {"SHAPE", "ANTENNAGATEAREA", "ANTENNADIFFAREA", "ANTENNAPARTIALMETALAREA", "ANTENNAMODEL"}


class LefError(Exception):
    pass


@dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = ""
    rects: list = field(default_factory=list)


@dataclass
class Macro:
    name: str
    origin: tuple = (0.0, 0.0)
    size: tuple | None = None
    pins: dict = field(default_factory=dict)
    obstructions: dict = field(default_factory=dict)


class Tokens:
    def __init__(self, text: str):
        self.items = []
        for number, line in enumerate(text.splitlines(), 1):
            line = line.split("#", 1)[0]
            self.items += [(word, number) for word in line.replace(";", " ; ").split()]
        self.position = 0

    def next(self) -> str:
        if self.position >= len(self.items):
            raise LefError("the file ends inside a statement")
        word, _ = self.items[self.position]
        self.position += 1
        return word

    def expect(self, word: str) -> None:
        found = self.next()
        if found != word:
            raise LefError(f"line {self.line()}: {word} expected, found {found}")

    def statement(self) -> list:
        words = []
        while (word := self.next()) != ";":
            words.append(word)
        return words

    def numbers(self, count: int) -> list:
        words = self.statement()
        try:
            values = [float(word) for word in words if word != "BY"]
        except ValueError:
            raise LefError(f"line {self.line()}: numbers expected, found {' '.join(words)}") from None
        if len(values) != count:
            raise LefError(f"line {self.line()}: {count} numbers expected, found {' '.join(words)}")
        return values

    def line(self) -> int:
        return self.items[min(self.position, len(self.items)) - 1][1] if self.items else 0

    def done(self) -> bool:
        return self.position >= len(self.items)


def read_geometry(tokens: Tokens) -> list:
    """LAYER and RECT statements up to END, as (layer, (x0, y0, x1, y1))."""
    rects, layer = [], None
    while (word := tokens.next()) != "END":
        if word == "LAYER":
            layer = tokens.statement()[0]
        elif word == "RECT" and layer:
            x0, y0, x1, y1 = tokens.numbers(4)
            if x1 <= x0 or y1 <= y0:
                raise LefError(f"line {tokens.line()}: empty rectangle")
            rects.append((layer, (x0, y0, x1, y1)))
        else:
            raise LefError(f"line {tokens.line()}: unexpected {word} in geometry")
    return rects


def read_pin(tokens: Tokens) -> Pin:
    pin = Pin(tokens.next())
    while (word := tokens.next()) != "END":
        if word == "DIRECTION":
            pin.direction = " ".join(tokens.statement())
        elif word == "USE":
            pin.use = " ".join(tokens.statement())
        elif word == "PORT":
            pin.rects += read_geometry(tokens)
        elif word in PIN_LINES:
            tokens.statement()
        else:
            raise LefError(f"line {tokens.line()}: unexpected {word} in PIN {pin.name}")
    tokens.expect(pin.name)
    return pin


def read_macro(tokens: Tokens) -> Macro:
    macro = Macro(tokens.next())
    while (word := tokens.next()) != "END":
        if word == "ORIGIN":
            macro.origin = tuple(tokens.numbers(2))
        elif word == "SIZE":
            macro.size = tuple(tokens.numbers(2))
        elif word == "PIN":
            pin = read_pin(tokens)
            macro.pins[pin.name] = pin
        elif word == "OBS":
            for layer, rect in read_geometry(tokens):
                macro.obstructions.setdefault(layer, []).append(rect)
        elif word in MACRO_LINES:
            tokens.statement()
        else:
            raise LefError(f"line {tokens.line()}: unexpected {word} in MACRO {macro.name}")
    tokens.expect(macro.name)
    if macro.size is None:
        raise LefError(f"MACRO {macro.name} has no SIZE")
    return macro


def read_lef(path: Path) -> dict:
    """Macros of a LEF file by name; a file that is missing, cut short or garbled raises LefError."""
    try:
        tokens = Tokens(Path(path).read_text())
    except OSError as error:
        raise LefError(f"can't read {path}: {error}") from None
    macros = {}
    while True:
        word = tokens.next()
        if word == "MACRO":
            macro = read_macro(tokens)
            macros[macro.name] = macro
        elif word == "END":
            tokens.expect("LIBRARY")
            break
        elif word in HEADER:
            tokens.statement()
        else:
            raise LefError(f"line {tokens.line()}: unexpected {word}")
    if not tokens.done():
        raise LefError(f"line {tokens.line()}: text after END LIBRARY")
    if not macros:
        raise LefError(f"{path} holds no MACRO")
    return macros


def subckt_ports(path: Path, name: str) -> list:
    """Ports of one subcircuit of a SPICE netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", path.read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise LefError(f"{path} has no subcircuit {name}")


def outline(path: Path, name: str) -> tuple:
    """Bounding box of a cell in a GDS, in um."""
    if not path.is_file():
        raise LefError(f"no layout at {path}, run make build first")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"{path} has no cell {name}")
    box = cell.dbbox()
    return (box.left, box.bottom, box.right, box.top)


def problems(macro: Macro, ports: list, box: tuple) -> list:
    """What keeps a macro from being the abstract of a layout with these ports and this bounding box."""
    found = []

    # Check size and origin against the layout
    width, height = box[2] - box[0], box[3] - box[1]
    if abs(macro.size[0] - width) > TOLERANCE or abs(macro.size[1] - height) > TOLERANCE:
        found.append(f"SIZE {macro.size[0]:.3f} BY {macro.size[1]:.3f}, layout {width:.3f} by {height:.3f}")
    if abs(macro.origin[0] + box[0]) > TOLERANCE or abs(macro.origin[1] + box[1]) > TOLERANCE:
        found.append(f"ORIGIN {macro.origin}, layout's lower left corner {box[:2]}")

    # Check each port's pin
    for port in ports:
        pin = macro.pins.get(port)
        if pin is None:
            found.append(f"port {port} has no PIN")
            continue
        if not pin.rects:
            found.append(f"PIN {port} has no shape")
        if port in SUPPLIES:
            if (pin.direction, pin.use) != SUPPLIES[port]:
                found.append(f"PIN {port} is {pin.direction} {pin.use}, not {' '.join(SUPPLIES[port])}")
        elif pin.direction not in DIRECTIONS or pin.use not in SIGNAL_USES:
            found.append(f"PIN {port} is {pin.direction or 'without direction'} {pin.use or 'without use'}")
    for name in sorted(set(macro.pins) - set(ports)):
        found.append(f"PIN {name} is no port of the schematic")
    if not macro.obstructions:
        found.append("no OBS")
    return found


def committed_case(path: Path):
    name = path.stem
    macro = read_lef(path)[name]
    ports = subckt_ports(ROOT / "netlist" / f"{name}.spice", name)
    box = outline(ROOT / "build" / "gds" / f"{name}.gds", name)
    return macro, ports, box


# Committed views

def test_por_lef_is_committed():
    assert ROOT / "lef" / "por.lef" in COMMITTED


@pytest.mark.parametrize("path", COMMITTED, ids=lambda path: path.name)
def test_first_line_names_generator(path):
    first = path.read_text().splitlines()[0]
    print(f"{path.name}: {first}")
    assert first.startswith("#") and "aberset/build.py" in first


@pytest.mark.parametrize("path", COMMITTED, ids=lambda path: path.name)
def test_committed_lef_is_its_layout(path):
    macro, ports, box = committed_case(path)
    print(f"{path.name}: SIZE {macro.size}, pins {sorted(macro.pins)}, OBS on {sorted(macro.obstructions)}")
    assert macro.name == path.stem
    assert problems(macro, ports, box) == []


def test_por_pins_and_supplies():
    macro = read_lef(ROOT / "lef" / "por.lef")["por"]
    assert set(macro.pins) == {"vdd", "vss", "por_n", "por"}
    assert macro.pins["vdd"].use == "POWER"
    assert macro.pins["vss"].use == "GROUND"
    assert {macro.pins[name].direction for name in ("por", "por_n")} == {"OUTPUT"}
    metals = {"met1", "met2", "met3", "met4", "met5"}
    assert metals <= set(macro.obstructions)


# Reader on damaged files

@pytest.fixture
def por_text():
    return (ROOT / "lef" / "por.lef").read_text()


def write(tmp_path, text):
    path = tmp_path / "por.lef"
    path.write_text(text)
    return path


def test_missing_file_fails(tmp_path):
    with pytest.raises(LefError, match="can't read"):
        read_lef(tmp_path / "none.lef")


def test_empty_file_fails(tmp_path):
    with pytest.raises(LefError):
        read_lef(write(tmp_path, ""))


def test_file_cut_short_fails(tmp_path, por_text):
    with pytest.raises(LefError, match="ends inside"):
        read_lef(write(tmp_path, por_text[: len(por_text) // 2]))


def test_garbled_size_fails(tmp_path, por_text):
    text = re.sub(r"SIZE (\S+) BY", r"SIZE \1x BY", por_text, count=1)
    with pytest.raises(LefError, match="numbers expected"):
        read_lef(write(tmp_path, text))


def test_garbled_statement_fails(tmp_path, por_text):
    text = por_text.replace("  PIN vss", "  PIM vss", 1)
    with pytest.raises(LefError, match="unexpected PIM"):
        read_lef(write(tmp_path, text))


def test_missing_end_fails(tmp_path, por_text):
    text = por_text.replace("  END vdd\n", "", 1)
    with pytest.raises(LefError):
        read_lef(write(tmp_path, text))


def test_missing_size_fails(tmp_path, por_text):
    text = re.sub(r"\n\s*SIZE [^;]*;", "", por_text, count=1)
    with pytest.raises(LefError, match="no SIZE"):
        read_lef(write(tmp_path, text))


# Checks on a changed abstract

@pytest.fixture
def por_case():
    return committed_case(ROOT / "lef" / "por.lef")


def without_pin(text, name):
    return re.sub(rf"\n  PIN {name}\n.*?\n  END {name}", "", text, count=1, flags=re.S)


def test_missing_pin_fails(tmp_path, por_text, por_case):
    _, ports, box = por_case
    macro = read_lef(write(tmp_path, without_pin(por_text, "por_n")))["por"]
    assert "por_n" not in macro.pins
    assert problems(macro, ports, box) == ["port por_n has no PIN"]


def test_missing_supply_pin_fails(tmp_path, por_text, por_case):
    _, ports, box = por_case
    macro = read_lef(write(tmp_path, without_pin(por_text, "vss")))["por"]
    assert problems(macro, ports, box) == ["port vss has no PIN"]


def test_extra_pin_fails(por_case):
    macro, ports, box = por_case
    assert problems(macro, [port for port in ports if port != "por"], box) == ["PIN por is no port of the schematic"]


def test_supplies_swapped_fail(tmp_path, por_text, por_case):
    _, ports, box = por_case
    text = por_text.replace("USE POWER", "USE SWAP", 1).replace("USE GROUND", "USE POWER", 1)
    macro = read_lef(write(tmp_path, text.replace("USE SWAP", "USE GROUND", 1)))["por"]
    found = problems(macro, ports, box)
    assert len(found) == 2 and all("not INOUT" in item for item in found)


def test_supply_as_signal_fails(tmp_path, por_text, por_case):
    _, ports, box = por_case
    macro = read_lef(write(tmp_path, por_text.replace("USE GROUND", "USE SIGNAL", 1)))["por"]
    assert problems(macro, ports, box) == ["PIN vss is INOUT SIGNAL, not INOUT GROUND"]


def test_pin_without_direction_fails(tmp_path, por_text, por_case):
    _, ports, box = por_case
    text = re.sub(r"(PIN por_n\n)\s*DIRECTION OUTPUT ;\n", r"\1", por_text, count=1)
    macro = read_lef(write(tmp_path, text))["por"]
    assert problems(macro, ports, box) == ["PIN por_n is without direction SIGNAL"]


@pytest.mark.parametrize("step, fails", [(0.004, False), (0.006, True), (-0.004, False), (-0.006, True)])
@pytest.mark.parametrize("axis", [0, 1])
def test_size_just_inside_and_past_tolerance(por_case, axis, step, fails):
    macro, ports, box = por_case
    size = list(macro.size)
    size[axis] += step
    changed = Macro(macro.name, macro.origin, tuple(size), macro.pins, macro.obstructions)
    found = problems(changed, ports, box)
    print(f"axis {axis}, step {step}: {found}")
    assert bool(found) == fails
    if fails:
        assert found[0].startswith("SIZE")


def test_origin_past_tolerance_fails(por_case):
    macro, ports, box = por_case
    changed = Macro(macro.name, (macro.origin[0] - 0.006, macro.origin[1]), macro.size, macro.pins,
                    macro.obstructions)
    assert [item for item in problems(changed, ports, box) if item.startswith("ORIGIN")]


def test_missing_layout_fails(tmp_path):
    with pytest.raises(LefError, match="no layout"):
        outline(tmp_path / "por.gds", "por")


# Writing in the build

def test_blocks_are_the_laid_out_blocks():
    assert {cell.name for cell in build.blocks(build.BUILT)} == {"por", "bandgap"}


def por_block():
    return next(cell for cell in build.blocks(build.BUILT) if cell.name == "por")


def copy_gds(tmp_path):
    (tmp_path / "gds").mkdir()
    shutil.copy(ROOT / "build" / "gds" / "por.gds", tmp_path / "gds" / "por.gds")


def test_lef_rewritten_elsewhere_is_the_same(tmp_path):
    copy_gds(tmp_path)
    build.build_lef(por_block(), tmp_path)
    written = (tmp_path / "lef" / "por.lef").read_text()
    assert written.splitlines()[0] == build.lef_header("por").strip()
    assert written == (ROOT / "build" / "lef" / "por.lef").read_text()


def test_port_without_kind_fails(tmp_path, monkeypatch):
    copy_gds(tmp_path)
    monkeypatch.delitem(build.PORT_KINDS, "por_n")
    with pytest.raises(SystemExit, match="port por_n of por has no class and use"):
        build.build_lef(por_block(), tmp_path)
    assert not (tmp_path / "lef" / "por.lef").exists()


def test_missing_gds_fails(tmp_path):
    with pytest.raises(SystemExit, match="no GDS"):
        build.build_lef(por_block(), tmp_path)
