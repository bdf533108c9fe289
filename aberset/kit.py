"""Process kit access"""

from __future__ import annotations

import ast
import math
import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

KIT = "sky130A"
ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "por.limits.toml"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
XHIGH = "sky130_fd_pr__res_xhigh_po"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?(meg|[tgkmunpf])?(?![\w.])", re.IGNORECASE)
ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=(?!=)")


class KitError(Exception):
    """The kit's files are missing or could not be read."""


def thermal_voltage(temp_c: float) -> float:
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def kit_root(pdk_root: str | Path | None = None, kit: str = KIT) -> Path:
    base = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    root = base / kit
    if not (root / "libs.tech" / "combined" / "continuous").is_dir():
        raise KitError(f"no kit named {kit} under {base} (libs.tech/combined/continuous is missing)")
    return root


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"

    def at(self, temp: float) -> "Corner":
        return Corner(self.name, self.process, self.vdd, temp, self.res, self.cap)

    @property
    def label(self) -> str:
        return f"{self.name} {self.temp:g} C"


def corners(limits: Path = LIMITS) -> dict[str, Corner]:
    """The specification's corners, in the order they are written."""
    try:
        data = tomllib.loads(limits.read_text())
    except FileNotFoundError as error:
        raise KitError(f"no specification at {limits}") from error
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{limits} is not valid TOML: {error}") from error
    found = {}
    for entry in data.get("corner", []):
        found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                      entry.get("res", "nom"), entry.get("cap", "nom"))
    if not found:
        raise KitError(f"{limits} names no corner")
    return found


# Expressions

FUNCTIONS = {
    "sqrt": math.sqrt, "exp": math.exp, "log": math.log, "ln": math.log, "abs": abs, "min": min, "max": max,
    "tanh": math.tanh, "pow": math.pow, "floor": math.floor,
    # process and mismatch draws are zero at a corner; the switches that scale them are zero too
    "agauss": lambda *args: 0.0, "gauss": lambda *args: 0.0,
}
ALLOWED = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Call, ast.Name, ast.Load, ast.Constant,
           ast.Add, ast.Sub, ast.Mult, ast.Div, ast.Pow, ast.USub, ast.UAdd)


def to_python(text: str) -> str:
    text = text.strip().strip("'\"").replace("{", "(").replace("}", ")").lower()

    def number(match: re.Match) -> str:
        value = float(match.group(1) + (match.group(2) or ""))
        suffix = (match.group(3) or "").lower()
        return repr(value * SUFFIXES.get(suffix, 1.0))

    return NUMBER.sub(number, text)


def evaluate(text: str, values: dict[str, float]) -> float:
    source = to_python(text)
    try:
        tree = ast.parse(source, mode="eval")
    except SyntaxError as error:
        raise KitError(f"cannot parse the expression {text.strip()!r}") from error
    for node in ast.walk(tree):
        if not isinstance(node, ALLOWED):
            raise KitError(f"unexpected {type(node).__name__} in the expression {text.strip()!r}")
        if isinstance(node, ast.Call) and not (isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS):
            raise KitError(f"unknown function in the expression {text.strip()!r}")
    names = {node.id for node in ast.walk(tree) if isinstance(node, ast.Name)} - set(FUNCTIONS)
    missing = sorted(names - set(values))
    if missing:
        raise KitError(f"the expression {text.strip()!r} uses undefined {', '.join(missing)}")
    try:
        return float(eval(compile(tree, "<kit>", "eval"), {"__builtins__": {}}, {**FUNCTIONS, **values}))
    except (ArithmeticError, ValueError, TypeError) as error:
        raise KitError(f"cannot evaluate {text.strip()!r}: {error}") from error


def assignments(text: str) -> list[tuple[str, str]]:
    """name = value pairs of one SPICE statement, in order."""
    matches = list(ASSIGNMENT.finditer(text))
    pairs = []
    for index, match in enumerate(matches):
        end = matches[index + 1].start() if index + 1 < len(matches) else len(text)
        value = text[match.end():end].strip()
        if not value:
            raise KitError(f"no value for {match.group(1)} in {text.strip()[:80]!r}")
        pairs.append((match.group(1).lower(), value))
    return pairs


def statements(path: Path) -> list[str]:
    """Logical lines of a SPICE file, continuations joined, comments dropped."""
    try:
        lines = path.read_text(errors="replace").splitlines()
    except FileNotFoundError as error:
        raise KitError(f"the kit's model file {path} is missing") from error
    joined: list[str] = []
    for line in lines:
        line = line.split(";", 1)[0].split("$ ", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise KitError(f"{path} starts with a continuation line")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


class Scope:
    """SPICE parameters, evaluated on demand so that a parameter may use one defined after it."""

    def __init__(self, values: dict[str, float] | None = None, parent: "Scope | None" = None):
        self.texts: dict[str, str] = {}
        self.values: dict[str, float] = dict(values or {})
        self.parent = parent
        self.pending: set[str] = set()

    def define(self, name: str, text: str) -> None:
        self.texts[name] = text
        self.values.pop(name, None)

    def set(self, name: str, value: float) -> None:
        self.texts.pop(name, None)
        self.values[name] = value

    def __contains__(self, name: str) -> bool:
        return name in self.values or name in self.texts or (self.parent is not None and name in self.parent)

    def __getitem__(self, name: str) -> float:
        if name in self.values:
            return self.values[name]
        if name in self.texts:
            if name in self.pending:
                raise KitError(f"the parameter {name} depends on itself")
            self.pending.add(name)
            try:
                text = self.texts[name]
                names = {node.id for node in ast.walk(ast.parse(to_python(text), mode="eval"))
                         if isinstance(node, ast.Name)} - set(FUNCTIONS)
                missing = sorted(item for item in names if item not in self)
                if missing:
                    raise KitError(f"the parameter {name} = {text.strip()!r} uses undefined {', '.join(missing)}")
                self.values[name] = evaluate(text, {item: self[item] for item in names})
            except SyntaxError as error:
                raise KitError(f"cannot parse the parameter {name} = {self.texts[name].strip()!r}") from error
            finally:
                self.pending.discard(name)
            return self.values[name]
        if self.parent is not None:
            return self.parent[name]
        raise KitError(f"the parameter {name} is not defined")

    def read(self, path: Path) -> "Scope":
        for statement in statements(path):
            if statement.lower().startswith(".param"):
                for name, text in assignments(statement[len(".param"):]):
                    self.define(name, text)
        return self


@dataclass
class Subcircuit:
    name: str
    body: list[str] = field(default_factory=list)

    def header(self) -> str:
        return self.body[0]

    def params(self, scope: Scope, given: dict[str, float] | None = None) -> Scope:
        """The subcircuit's own parameters, defaults overridden by the given instance values."""
        local = Scope(parent=scope)
        head = self.header().split()
        for name, text in assignments(" ".join(head[2:])):
            local.define(name, text)
        for key, value in (given or {}).items():
            local.set(key.lower(), value)
        for statement in self.body[1:]:
            if statement.lower().startswith(".param"):
                for name, text in assignments(statement[len(".param"):]):
                    local.define(name, text)
        return local

    def model(self, kind: str) -> tuple[str, list[tuple[str, str]]]:
        for statement in self.body[1:]:
            words = statement.split()
            if words[0].lower() == ".model" and len(words) > 2 and words[2].lower() == kind:
                rest = statement.split(None, 3)[3] if len(words) > 3 else ""
                return words[1], assignments(rest)
        raise KitError(f"subcircuit {self.name} has no {kind} model")


def subcircuit(path: Path, name: str) -> Subcircuit:
    found: Subcircuit | None = None
    for statement in statements(path):
        words = statement.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            found = Subcircuit(name, [statement])
        elif found is not None:
            if words[0].lower() == ".ends":
                return found
            found.body.append(statement)
    raise KitError(f"{path} has no complete subcircuit {name}")


class Kit:
    """The combined models of the kit at one process corner, as signoff loads them."""

    def __init__(self, corner: Corner, pdk_root: str | Path | None = None, kit: str = KIT):
        self.corner = corner
        self.root = kit_root(pdk_root, kit)
        self.combined = self.root / "libs.tech" / "combined"
        self.continuous = self.combined / "continuous"

    def parameter_files(self) -> list[Path]:
        corner = self.corner
        return [
            self.continuous / f"parameters_fet_{corner.process}.spice",
            self.continuous / f"parameters_res_{corner.res}.spice",
            self.continuous / f"parameters_cap_{corner.cap}.spice",
            self.continuous / "models_global.spice",
        ]

    def model_files(self) -> list[Path]:
        names = ["models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]
        return [self.continuous / f"{name}.spice" for name in names]

    def globals(self, mismatch: bool = False) -> Scope:
        scope = Scope({"mc_mm_switch": 1.0 if mismatch else 0.0, "mc_pr_switch": 0.0, "corner_factor": 1.0,
                       "process_mc_factor": 1.0, "mismatch_factor": 1.0})
        for path in self.parameter_files():
            scope.read(path)
        return scope

    def header(self, mismatch: bool = False, seed: int | None = None) -> str:
        """Model includes of a deck, in the order signoff writes them."""
        corner = self.corner
        lines = [f".param MC_MM_SWITCH={1 if mismatch else 0}", ".param MC_PR_SWITCH=0",
                 ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
        lines += [f".include {path}" for path in self.parameter_files() + self.model_files()]
        res = {"nom": "typical"}.get(corner.res, corner.res)
        cap = {"nom": "typical"}.get(corner.cap, corner.cap)
        lines += [
            f".include {self.combined / 'corners' / f'{corner.process}.spice'}",
            f".include {self.combined / 'corners' / corner.process / 'specialized_cells.spice'}",
            f".include {self.combined / 'rescap' / f'res_{res}__cap_{cap}.spice'}",
            f".include {self.combined / 'rescap' / f'res_{res}__cap_{cap}__lin.spice'}",
        ]
        for path in self.parameter_files() + self.model_files():
            if not path.is_file():
                raise KitError(f"the kit's model file {path} is missing")
        if seed is not None:
            lines.append(f".option seed={seed}")
        lines.append(f".temp {corner.temp:g}")
        return "\n".join(lines) + "\n"

    def mismatch_slope(self, device: str) -> float:
        """Threshold mismatch slope of one device, in V um."""
        values = self.globals()
        key = f"sw_mm_vth0_{device}".lower()
        if key not in values.texts and key not in values.values:
            raise KitError(f"the kit gives no threshold mismatch term for {device}")
        return values[key] * values["mismatch_factor"]

    def pnp(self) -> "PnpModel":
        path = self.continuous / "models_bjt.spice"
        cell = subcircuit(path, PNP)
        values = cell.params(self.globals(), {"mult": 1.0})
        name, card = cell.model("pnp")
        known = {}
        for key, text in card:
            local = Scope(parent=values)
            local.define(key, text)
            known[key] = local[key]
        required = ("is", "bf", "ise", "ne", "nf", "xti", "eg", "tref", "xtb", "var", "ikf", "nkf")
        missing = [key for key in required if key not in known]
        if missing:
            raise KitError(f"the PNP model {name} in {path} gives no {', '.join(missing)}")
        mismatch = {key: values[f"sw_mm_sky130_fd_pr__pnp_05v5_w0p68l0p68_{key}"] for key in ("is", "bf")}
        scale = {"is": 0.13, "bf": 0.45}
        # the subcircuit scales the global mismatch terms by these factors in mm_is and mm_bf
        for statement in cell.body:
            for key in ("is", "bf"):
                match = re.search(rf"mm_{key}\s*=\s*\{{\s*([\d.eE+-]+)\s*\*", statement, re.IGNORECASE)
                if match:
                    scale[key] = float(match.group(1))
        return PnpModel(
            saturation=known["is"], beta=known["bf"], leakage=known["ise"], leakage_emission=known["ne"],
            emission=known["nf"], xti=known["xti"], gap=known["eg"], tref=known["tref"], xtb=known["xtb"],
            early_reverse=known["var"], knee=known["ikf"], knee_exponent=known["nkf"],
            tnf1=known.get("tnf1", 0.0), tnf2=known.get("tnf2", 0.0), tikf1=known.get("tikf1", 0.0),
            sigma_is=scale["is"] * mismatch["is"], sigma_bf=scale["bf"] * mismatch["bf"])


@dataclass(frozen=True)
class PnpModel:
    """Emitter-fed Gummel-Poon currents of one PNP unit, base and collector at ground."""

    saturation: float
    beta: float
    leakage: float
    leakage_emission: float
    emission: float
    xti: float
    gap: float
    tref: float
    xtb: float
    early_reverse: float
    knee: float
    knee_exponent: float
    tnf1: float = 0.0
    tnf2: float = 0.0
    tikf1: float = 0.0
    sigma_is: float = 0.0
    sigma_bf: float = 0.0

    def at(self, temp_c: float) -> dict[str, float]:
        kelvin = temp_c + KELVIN
        nominal = self.tref + KELVIN
        vt = thermal_voltage(temp_c)
        delta = temp_c - self.tref
        factlog = (kelvin / nominal - 1) * self.gap / vt + self.xti * math.log(kelvin / nominal)
        bfactor = math.exp(math.log(kelvin / nominal) * self.xtb)
        return {
            "vt": vt,
            "is": self.saturation * math.exp(factlog),
            "bf": self.beta * bfactor,
            "ise": self.leakage * math.exp(factlog / self.leakage_emission) / bfactor,
            "nf": self.emission * (1 + self.tnf1 * delta + self.tnf2 * delta * delta),
            "ikf": self.knee * (1 + self.tikf1 * delta),
        }

    def emitter_current(self, veb: float, temp_c: float, is_scale: float = 1.0, bf_scale: float = 1.0) -> float:
        p = self.at(temp_c)
        forward = p["is"] * is_scale * math.expm1(veb / (p["nf"] * p["vt"]))
        leak = p["ise"] * math.expm1(veb / (self.leakage_emission * p["vt"]))
        q1 = 1 / (1 - veb / self.early_reverse)
        q2 = forward / p["ikf"]
        qb = q1 * (1 + (1 + 4 * q2) ** self.knee_exponent) / 2
        return forward / qb + forward / (p["bf"] * bf_scale) + leak

    def veb(self, current: float, temp_c: float, units: int = 1, is_scale: float = 1.0, bf_scale: float = 1.0) -> float:
        """Emitter-base voltage of units in parallel that share an emitter current."""
        if current <= 0:
            raise ValueError("the emitter current must be positive")
        target = current / units
        low, high = 0.0, 1.2
        for _ in range(60):
            middle = (low + high) / 2
            if self.emitter_current(middle, temp_c, is_scale, bf_scale) < target:
                low = middle
            else:
                high = middle
        return (low + high) / 2
