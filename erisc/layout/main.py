# ---------------------------------------------------------------------------
# main.py  klayout -zz entry of the cell generators
# ---------------------------------------------------------------------------

import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
CAP_MODEL = "cap_cmim"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkg])?$", re.I)


class NetlistError(Exception):
    """A rendered netlist that is missing or cannot be read."""


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    ng: int


@dataclass
class Capacitor:
    name: str
    top: str
    bottom: str
    w: float
    l: float


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)


# ---------------------------------------------------------------------------
# netlist reading
# ---------------------------------------------------------------------------

def length_um(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a length")
    value = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0) * 1e6
    if not math.isfinite(value):
        raise NetlistError(f"{where}: '{text}' is not a finite length")
    if value <= 0:
        raise NetlistError(f"{where}: '{text}' is not a positive length")
    return value


def logical_lines(text):
    """Lines with comments dropped and '+' continuations joined, as (line number, text)."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def instance(circuit, number, line, path):
    where = f"{path}:{number}"
    words = line.split()
    params = {}
    positional = []
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = value
        else:
            positional.append(word)
    if len(positional) < 3:
        raise NetlistError(f"{where}: instance '{words[0]}' has no nodes or model")
    name, nodes, model = positional[0][1:], positional[1:-1], positional[-1]
    if "m" in params and params["m"] not in ("1", "1.0"):
        raise NetlistError(f"{where}: {positional[0]} has m={params['m']}, which is not drawn")
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: {positional[0]} has no {key}=")
    w, l = length_um(params["w"], where), length_um(params["l"], where)

    if model in MOS_MODELS:
        if len(nodes) != 4:
            raise NetlistError(f"{where}: {positional[0]} needs drain gate source body, found {len(nodes)} nodes")
        try:
            ng = int(params.get("ng", "1"))
        except ValueError:
            raise NetlistError(f"{where}: {positional[0]} ng={params['ng']} is not a whole number") from None
        if ng < 1:
            raise NetlistError(f"{where}: {positional[0]} ng={ng}")
        circuit.devices.append(Device(name, model, *nodes, w, l, ng))
    elif model == CAP_MODEL:
        if len(nodes) != 2:
            raise NetlistError(f"{where}: {positional[0]} needs top and bottom plate, found {len(nodes)} nodes")
        circuit.capacitors.append(Capacitor(name, nodes[0], nodes[1], w, l))
    else:
        raise NetlistError(f"{where}: {positional[0]} uses model '{model}', which no generator draws")


def read_circuit(path, name):
    """The .subckt name of the netlist at path, with its MOS and cap_cmim instances."""
    if not Path(path).is_file():
        raise NetlistError(f"{path}: no netlist at this path")
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: netlist cannot be read ({error})") from None
    circuit = None
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if circuit is None:
            if keyword == ".subckt" and len(words) > 1 and words[1] == name:
                circuit = Circuit(name, words[2:])
            continue
        if keyword == ".ends":
            break
        if keyword.startswith("x"):
            instance(circuit, number, line, path)
        else:
            raise NetlistError(f"{path}:{number}: cannot read '{line[:60]}' inside .subckt {name}")
    else:
        if circuit is None:
            raise NetlistError(f"{path}: no .subckt {name}")
        raise NetlistError(f"{path}: .subckt {name} has no .ends")
    if not circuit.ports:
        raise NetlistError(f"{path}: .subckt {name} has no ports")
    if not circuit.devices:
        raise NetlistError(f"{path}: .subckt {name} holds no MOS device")
    return circuit


# ---------------------------------------------------------------------------
# entry
# ---------------------------------------------------------------------------

def fail(message):
    print(f"erisc layout: {message}", file=sys.stderr)
    sys.exit(1)


def main(variables):
    missing = [key for key in ("root", "cell", "netlist", "out") if key not in variables]
    if missing:
        fail(f"missing -rd {', '.join(missing)}")
    root, cell, netlist, out = (variables[key] for key in ("root", "cell", "netlist", "out"))

    # An old GDS is removed first, so a failed run leaves none behind for a
    # later step to pick up.
    if Path(out).is_dir():
        fail(f"{out} is a folder")
    Path(out).unlink(missing_ok=True)

    if root not in sys.path:
        sys.path.insert(0, root)

    from erisc.layout import miller_ota, primitives, tgate

    # A generator draws the cell of its own name and every cell named
    # after it with a group suffix (miller_ota_a, miller_ota_b).
    generators = {"tgate": tgate.build, "miller_ota": miller_ota.build}
    family = next((name for name in generators if cell == name or cell.startswith(name + "_")), None)
    if family is None:
        fail(f"no generator for cell '{cell}' (known: {', '.join(f'{name}, {name}_GROUP' for name in sorted(generators))})")
    try:
        circuit = read_circuit(netlist, cell)
        layout = db.Layout()
        layout.technology_name = "sg13g2"
        top, summary = generators[family](layout, circuit)
    except (NetlistError, primitives.LayoutError) as error:
        fail(str(error))

    # keep only what the top cell uses
    for other in [other for other in layout.top_cells() if other.cell_index() != top.cell_index()]:
        other.delete()
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    top.write(str(out), options)
    figures = ", ".join(f"{key} {value:g}" for key, value in summary.items())
    print(f"erisc layout: {cell}: {figures}")


main(globals())
