"""xschem 3.4 schematics written from code, and their netlists and SVG views in batch."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import cli, tech
from .errors import Refusal

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design"
RCFILE = DESIGN / "xschemrc"
KIT_LIBRARY = "libs.tech/xschem"
HEADER = "xschem version=3.4.7 file_version=1.2"
TIMEOUT_S = 120
GRID = 20
# Width of a character of size 0.2 in drawing units, a little generous
CHARACTER = 6

PORT_DIRECTIONS = {"ipin": "in", "opin": "out", "iopin": "inout"}

# Text of lab_pin.sym runs from its pin point towards -x; these (rotation, flip) turn it to each side
LABEL_ORIENTATION = {(-1, 0): (0, 0), (1, 0): (0, 1), (0, -1): (1, 0), (0, 1): (3, 0)}

NET_PART = re.compile(r"[A-Za-z0-9_][A-Za-z0-9_.$+-]*(\[(\d+)(:(\d+))?\])?")
NAME_PART = re.compile(r"([A-Za-z_][A-Za-z0-9_.$+-]*)(\[(\d+)(:(\d+))?\])?")
PLAIN_VALUE = re.compile(r"[^\s\"\\{}=]+")
ATTRIBUTE = re.compile(r"([^\s=]+)=")

# Rule check lines that leave a netlist usable when they name a net of ours. On an unnamed net
# (#net3) they mean a pin that touches nothing, and every other "Error:" line fails the run too.
HARMLESS_FINDINGS = ("Warning: open net: ", "Error: undriven node: ")
FAILURE_WORDS = ("Symbol not found", "IS MISSING", "unable to open file", "malformed", "SKIP RECORD",
                 "missing fields", "problems opening netlist", "tcleval(")


class XschemError(Refusal):
    """A schematic, symbol or xschem run that we will not take."""


@dataclass(frozen=True)
class Pin:
    name: str
    x: float
    y: float
    direction: str
    side: tuple


@dataclass(frozen=True)
class Symbol:
    name: str
    path: Path
    kind: str
    pins: tuple


@dataclass(frozen=True)
class Netlist:
    path: Path
    findings: tuple


# Reading xschem files

def _strings(text, where):
    """The words and {...} strings of an xschem file, each as (is_braced, text)."""
    tokens = []
    position, size = 0, len(text)
    while position < size:
        character = text[position]
        if character.isspace():
            position += 1
        elif character == "{":
            position += 1
            parts = []
            while True:
                if position >= size:
                    raise XschemError(f"{where}: a {{...}} string is not closed")
                character = text[position]
                if character == "\\" and position + 1 < size:
                    parts.append(text[position + 1])
                    position += 2
                elif character == "}":
                    position += 1
                    break
                else:
                    parts.append(character)
                    position += 1
            tokens.append((True, "".join(parts)))
        else:
            end = position
            while end < size and not text[end].isspace() and text[end] != "{":
                end += 1
            tokens.append((False, text[position:end]))
            position = end
    return tokens


# Numbers in each record; a polygon gives its point count, text and instances hold two {...} strings
RECORD_NUMBERS = {"v": 0, "G": 0, "K": 0, "V": 0, "S": 0, "E": 0, "F": 0, "L": 5, "B": 5, "A": 6, "N": 4, "T": 6,
                  "C": 4, "P": None}


def read_records(path):
    """Records of a .sch or .sym file as (tag, numbers, strings); a garbled file is refused."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise XschemError(f"{path} does not exist") from None
    except UnicodeDecodeError:
        raise XschemError(f"{path} is no xschem file: it is not text") from None
    tokens = _strings(text, path)
    records = []
    index = 0
    while index < len(tokens):
        braced, tag = tokens[index]
        index += 1
        if braced or tag not in RECORD_NUMBERS:
            raise XschemError(f"{path} is garbled: {tag[:20]!r} where a record should start")
        count = RECORD_NUMBERS[tag]
        if tag == "P":
            points = _number(tokens, index + 1, path)
            if points < 0 or points != int(points):
                raise XschemError(f"{path} is garbled: a polygon of {points} points")
            count = 2 + 2 * int(points)
        numbers, strings = [], []
        if tag in ("T", "C"):
            strings.append(_string(tokens, index, path, tag))
            index += 1
        for _ in range(count):
            numbers.append(_number(tokens, index, path))
            index += 1
        strings.append(_string(tokens, index, path, tag))
        index += 1
        records.append((tag, numbers, strings))
    if not records or records[0][0] != "v":
        raise XschemError(f"{path} is no xschem file: it does not start with a version record")
    return records


def _number(tokens, index, path):
    if index >= len(tokens) or tokens[index][0]:
        raise XschemError(f"{path} is garbled: a record ends early")
    try:
        value = float(tokens[index][1])
    except ValueError:
        raise XschemError(f"{path} is garbled: {tokens[index][1][:20]!r} is no number") from None
    if not math.isfinite(value):
        raise XschemError(f"{path} is garbled: {tokens[index][1]!r} is no finite number")
    return value


def _string(tokens, index, path, tag):
    if index >= len(tokens) or not tokens[index][0]:
        raise XschemError(f"{path} is garbled: a {tag} record lacks its {{...}} string")
    return tokens[index][1]


def attributes(text):
    """The name=value pairs of an xschem property string; quoted values may span lines."""
    found = {}
    position, size = 0, len(text)
    while position < size:
        if text[position].isspace():
            position += 1
            continue
        match = ATTRIBUTE.match(text, position)
        if not match:
            end = position
            while end < size and not text[end].isspace():
                end += 1
            position = end
            continue
        key = match.group(1)
        position = match.end()
        if position < size and text[position] == '"':
            position += 1
            parts = []
            while position < size and text[position] != '"':
                if text[position] == "\\" and position + 1 < size:
                    parts.append(text[position + 1])
                    position += 2
                else:
                    parts.append(text[position])
                    position += 1
            position += 1
            found[key] = "".join(parts)
        else:
            end = position
            while end < size and not text[end].isspace():
                end += 1
            found[key] = text[position:end]
            position = end
    return found


def library_folders(extra=()):
    """Where symbols are found by library-relative name, in the order of design/xschemrc."""
    folders = [tech.kit_root() / KIT_LIBRARY, DESIGN] + [Path(folder) for folder in extra]
    program = shutil.which("xschem")
    if program is not None:
        devices = Path(program).resolve().parent.parent / "share/xschem/xschem_library/devices"
        if devices.is_dir():
            folders.insert(0, devices)
    return folders


def find_symbol(name, library=()):
    folders = library_folders(library)
    for folder in folders:
        path = folder / name
        if path.is_file():
            return path
    searched = ", ".join(str(folder) for folder in folders)
    raise XschemError(f"symbol {name} is in none of {searched}")


def read_symbol(name, library=()):
    """A symbol by library-relative name (sg13g2_pr/sg13_lv_nmos.sym, wur_fe/fe_ota.sym)."""
    path = find_symbol(name, library)
    records = read_records(path)
    kind = ""
    leads = []
    extents = []
    boxes = []
    for tag, numbers, strings in records:
        if tag == "K":
            kind = attributes(strings[0]).get("type", "")
        elif tag == "B" and int(numbers[0]) == 5:
            boxes.append((numbers[1:5], attributes(strings[0])))
        elif tag in ("L", "B", "P", "A"):
            extents.append(_extent(tag, numbers))
            if tag == "L":
                leads.append(numbers[1:5])
    pins = []
    for (x1, y1, x2, y2), properties in boxes:
        if "name" not in properties or "dir" not in properties:
            raise XschemError(f"{path}: a pin box lacks its name or dir")
        x, y = (x1 + x2) / 2, (y1 + y2) / 2
        pins.append(Pin(properties["name"], x, y, properties["dir"], _outward(x, y, leads, extents)))
    return Symbol(name, path, kind, tuple(pins))


def read_pins(name, library=()):
    return list(read_symbol(name, library).pins)


def _extent(tag, numbers):
    if tag in ("L", "B"):
        return numbers[1:5]
    if tag == "A":
        x, y, radius = numbers[1:4]
        return [x - radius, y - radius, x + radius, y + radius]
    xs, ys = numbers[2::2], numbers[3::2]
    return [min(xs), min(ys), max(xs), max(ys)]


def _outward(x, y, leads, extents):
    """The side a pin faces: along the lead line that ends on it, else towards the nearest edge of the body."""
    for x1, y1, x2, y2 in leads:
        for (end_x, end_y), (other_x, other_y) in (((x1, y1), (x2, y2)), ((x2, y2), (x1, y1))):
            if abs(end_x - x) < 0.5 and abs(end_y - y) < 0.5 and (other_x, other_y) != (end_x, end_y):
                return _axis(x - other_x, y - other_y)
    if not extents:
        return (-1, 0)
    left = min(min(box[0], box[2]) for box in extents)
    right = max(max(box[0], box[2]) for box in extents)
    top = min(min(box[1], box[3]) for box in extents)
    bottom = max(max(box[1], box[3]) for box in extents)
    distances = [(x - left, (-1, 0)), (right - x, (1, 0)), (y - top, (0, -1)), (bottom - y, (0, 1))]
    return min(distances, key=lambda item: item[0])[1]


def _axis(dx, dy):
    if abs(dx) >= abs(dy):
        return (1 if dx > 0 else -1, 0)
    return (0, 1 if dy > 0 else -1)


def transform(x, y, rotation, flip):
    """A symbol point placed with xschem's rotation (quarter turns) and flip, about the origin."""
    if flip:
        x = -x
    return {0: (x, y), 1: (-y, x), 2: (-x, -y), 3: (y, -x)}[rotation]


# Names

def expand(name):
    """The single names of a vectored name: M1[2:0] is M1[2], M1[1], M1[0], and a comma joins lists."""
    names = []
    for part in name.split(","):
        match = NET_PART.fullmatch(part)
        if not match:
            raise XschemError(f"{name!r} is no name that xschem and ngspice both take")
        if match.group(4) is None:
            names.append(part)
            continue
        base = part[:match.start(1)]
        first, last = int(match.group(2)), int(match.group(4))
        step = -1 if first > last else 1
        names += [f"{base}[{index}]" for index in range(first, last + step, step)]
    return names


def _instance_names(name):
    if not all(NAME_PART.fullmatch(part) for part in name.split(",")):
        raise XschemError(f"instance name {name!r} is no name that xschem and ngspice both take")
    return expand(name)


def _value(value):
    if isinstance(value, float):
        value = repr(value)
    value = str(value)
    if PLAIN_VALUE.fullmatch(value):
        return value
    if any(character in value for character in '"\\{}\n'):
        raise XschemError(f"parameter value {value!r} holds a quote, backslash, brace or line break")
    return f'"{value}"'


def _braced(text):
    return "{" + text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}") + "}"


def _coordinate(value):
    value = float(value)
    if not math.isfinite(value):
        raise XschemError(f"coordinate {value} is not finite")
    return str(int(value)) if value == int(value) else repr(value)


# Writing sheets and symbols

class Sheet:
    """One schematic: devices with a net label on every pin, ports and texts."""

    def __init__(self, library=()):
        self.library = tuple(library)
        self.lines = []
        self.ports = []
        self.taken = set()
        self.labels = 0

    def _take(self, name):
        for single in _instance_names(name):
            key = single.lower()
            if key in self.taken:
                raise XschemError(f"instance name {single} is used twice on this sheet")
            self.taken.add(key)

    def device(self, symbol, x, y, params, nets, rotation=0, flip=0):
        if rotation not in (0, 1, 2, 3) or flip not in (0, 1):
            raise XschemError(f"{symbol}: rotation {rotation} and flip {flip} are no xschem orientation")
        found = read_symbol(symbol, self.library)
        keys = [key for key in params if not re.fullmatch(r"[A-Za-z_]\w*", str(key))]
        if keys:
            raise XschemError(f"{symbol}: parameter names {keys} are no xschem attribute names")
        name = params.get("name")
        if not name:
            raise XschemError(f"{symbol}: every device needs a name parameter")
        if found.kind == "subcircuit" and not str(name).lower().startswith("x"):
            raise XschemError(f"{symbol}: subcircuit instance {name} must start with x for ngspice")
        pin_names = [pin.name for pin in found.pins]
        unknown = sorted(set(nets) - set(pin_names))
        unset = [pin for pin in pin_names if pin not in nets]
        if unknown or unset:
            raise XschemError(f"{symbol} {name}: nets for pins {unknown} it lacks, none for {unset}")
        count = len(_instance_names(str(name)))
        for pin in found.pins:
            pin_width = len(expand(pin.name))
            net_width = len(expand(nets[pin.name]))
            if net_width not in (pin_width, pin_width * count):
                raise XschemError(f"{symbol} {name}: net {nets[pin.name]} on pin {pin.name} is {net_width} wide, "
                                  f"where {pin_width} or {pin_width * count} fit")
        self._take(str(name))

        properties = " ".join(f"{key}={_value(value)}" for key, value in params.items())
        self.lines.append(f"C {_braced(symbol)} {_coordinate(x)} {_coordinate(y)} {rotation} {flip} "
                          f"{_braced(properties)}")
        for pin in found.pins:
            dx, dy = transform(pin.x, pin.y, rotation, flip)
            side = transform(*pin.side, rotation, flip)
            label_rotation, label_flip = LABEL_ORIENTATION[side]
            self.labels += 1
            label = f"l{self.labels}"
            self._take(label)
            self.lines.append(f"C {{lab_pin.sym}} {_coordinate(x + dx)} {_coordinate(y + dy)} {label_rotation} "
                              f"{label_flip} {_braced(f'name={label} lab={nets[pin.name]}')}")

    def port(self, name, kind, x, y, rotation=0, flip=0):
        if kind not in PORT_DIRECTIONS:
            raise XschemError(f"port {name}: kind {kind!r} is none of {sorted(PORT_DIRECTIONS)}")
        if rotation not in (0, 1, 2, 3) or flip not in (0, 1):
            raise XschemError(f"port {name}: rotation {rotation} and flip {flip} are no xschem orientation")
        expand(name)
        if any(port[0] == name for port in self.ports):
            raise XschemError(f"port {name} is placed twice")
        label = f"p{len(self.ports) + 1}"
        self._take(label)
        line = (f"C {{{kind}.sym}} {_coordinate(x)} {_coordinate(y)} {rotation} {flip} "
                f"{_braced(f'name={label} lab={name}')}")
        self.ports.append((name, kind, line))

    def text(self, x, y, string, size=0.4):
        self.lines.append(f"T {_braced(string)} {_coordinate(x)} {_coordinate(y)} 0 0 {size} {size} {{}}")

    def write(self, path, note):
        """Write the sheet; where a symbol of the same name lies beside it, the ports follow its pin order."""
        path = Path(path)
        cli.outputs(path)
        if "\n" in note:
            raise XschemError("the note must be one line")
        ports = self.ports
        symbol = path.with_suffix(".sym")
        if symbol.is_file():
            ports = _in_symbol_order(symbol, ports)
        text = [f"v {_braced(HEADER + chr(10) + '* ' + note + chr(10))}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        text += [line for _, _, line in ports] + self.lines
        path.write_text("\n".join(text) + "\n")


def _in_symbol_order(symbol, ports):
    pins = read_symbol(symbol.name, [symbol.parent]).pins
    by_name = {name: (kind, line) for name, kind, line in ports}
    missing = [pin.name for pin in pins if pin.name not in by_name]
    extra = sorted(set(by_name) - {pin.name for pin in pins})
    if missing or extra:
        raise XschemError(f"{symbol}: symbol pins {missing} have no port on the sheet, ports {extra} no pin")
    ordered = []
    for pin in pins:
        kind, line = by_name[pin.name]
        if PORT_DIRECTIONS[kind] != pin.direction:
            raise XschemError(f"{symbol}: pin {pin.name} is {pin.direction}, its port on the sheet is {kind}")
        ordered.append((pin.name, kind, line))
    return ordered


def write_symbol(path, pins_left, pins_right, pins_top, pins_bottom, label):
    """A box symbol of a subcircuit; pins are (name, dir) pairs and keep the order left, right, top, bottom."""
    path = Path(path)
    cli.outputs(path)
    sides = {"left": pins_left, "right": pins_right, "top": pins_top, "bottom": pins_bottom}
    names = [name for pins in sides.values() for name, _ in pins]
    if not names:
        raise XschemError(f"{path}: a symbol without pins")
    if len(set(names)) != len(names):
        raise XschemError(f"{path}: a pin name is given twice")
    for pins in sides.values():
        for name, direction in pins:
            expand(name)
            if direction not in PORT_DIRECTIONS.values():
                raise XschemError(f"{path}: pin {name} has direction {direction!r}, none of in, out, inout")

    # Box on the grid: bands for the upright names of the top and bottom pins, a row for each
    # side pin and one for the label, and room for the side pin names face to face
    def longest(pins):
        return max((len(name) for name, _ in pins), default=0)

    top_band = _on_grid(longest(pins_top) * CHARACTER + 10) if pins_top else 0
    bottom_band = _on_grid(longest(pins_bottom) * CHARACTER + 10) if pins_bottom else 0
    rows = max(len(pins_left), len(pins_right)) + 1
    height = top_band + GRID * (rows + 1) + bottom_band
    width = max(GRID * (max(len(pins_top), len(pins_bottom)) + 1),
                _on_grid((longest(pins_left) + longest(pins_right)) * CHARACTER + 30),
                _on_grid(len(label) * 1.5 * CHARACTER + 20))

    lines = [(0, 0, width, 0), (width, 0, width, height), (width, height, 0, height), (0, height, 0, 0)]
    boxes = []
    texts = []
    for index, (name, direction) in enumerate(pins_left):
        y = top_band + GRID * (index + 1)
        lines.append((-GRID, y, 0, y))
        boxes.append((-GRID, y, name, direction))
        texts.append(f"T {_braced(name)} 5 {y - 6} 0 0 0.2 0.2 {{}}")
    for index, (name, direction) in enumerate(pins_right):
        y = top_band + GRID * (index + 1)
        lines.append((width, y, width + GRID, y))
        boxes.append((width + GRID, y, name, direction))
        texts.append(f"T {_braced(name)} {width - 5} {y - 6} 0 1 0.2 0.2 {{}}")
    for index, (name, direction) in enumerate(pins_top):
        x = GRID * (index + 1)
        lines.append((x, -GRID, x, 0))
        boxes.append((x, -GRID, name, direction))
        texts.append(f"T {_braced(name)} {x + 6} 5 1 0 0.2 0.2 {{}}")
    for index, (name, direction) in enumerate(pins_bottom):
        x = GRID * (index + 1)
        lines.append((x, height, x, height + GRID))
        boxes.append((x, height + GRID, name, direction))
        texts.append(f"T {_braced(name)} {x + 6} {height - 5} 1 1 0.2 0.2 {{}}")
    label_y = top_band + GRID * rows - 8

    properties = 'type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n'
    text = [f"v {_braced(HEADER)}", "G {}", f"K {_braced(properties)}", "V {}", "S {}", "E {}"]
    text += [f"L 4 {x1} {y1} {x2} {y2} {{}}" for x1, y1, x2, y2 in lines]
    text += [f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {_braced(f'name={name} dir={direction}')}"
             for x, y, name, direction in boxes]
    text += texts
    text.append(f"T {_braced(label)} {_coordinate(width / 2)} {label_y} 0 0 0.3 0.3 {{hcenter=true}}")
    text.append(f"T {{@name}} 0 -{GRID + 15} 0 0 0.2 0.2 {{}}")
    path.write_text("\n".join(text) + "\n")


def _on_grid(value):
    return GRID * math.ceil(value / GRID)


# Running xschem

def _xschem():
    program = shutil.which("xschem")
    if program is None:
        raise XschemError("xschem is not installed or not on PATH")
    return program


def _has_ports(records):
    return any(tag == "C" and Path(strings[0]).stem in PORT_DIRECTIONS for tag, _, strings in records)


def _run(arguments, sheet, library, timeout, settings=()):
    """xschem in batch on one sheet, in a HOME of its own: (exit status, stdout and stderr, HOME)."""
    program = _xschem()
    tcl = ["set undo_type memory", *settings]
    tcl += [f"append XSCHEM_LIBRARY_PATH {{:{Path(folder).resolve()}}}" for folder in library]
    # Each run gets an empty HOME, because xschem copies its xschemrc into ~/.xschem and writes the
    # recent-files list there on every load. Two runs at once then share nothing, and a developer's
    # own settings never reach a netlist.
    with tempfile.TemporaryDirectory(prefix="xschem_home_") as home:
        (Path(home) / ".xschem").mkdir()
        environment = {key: value for key, value in os.environ.items() if key != "DISPLAY"}
        environment["HOME"] = home
        # -r keeps stdout and stderr open; without it a batch xschem closes both and its messages
        # about missing symbols are lost.
        command = [program, "--rcfile", str(RCFILE), "-x", "-q", "-r", *arguments, "--tcl", "; ".join(tcl),
                   str(Path(sheet).resolve())]
        try:
            result = subprocess.run(command, cwd=home, capture_output=True, text=True, errors="replace",
                                    timeout=timeout, env=environment, stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            raise XschemError(f"{sheet}: xschem did not finish within {timeout} s") from None
        return result.returncode, result.stdout + result.stderr, home


def _check_output(sheet, output):
    for word in FAILURE_WORDS:
        for line in output.splitlines():
            if word in line:
                raise XschemError(f"{sheet}: xschem says {line.strip()!r}")


def netlist(sheet, out_dir, library=(), timeout=TIMEOUT_S):
    """The SPICE netlist of a sheet and what xschem's electrical rule check found on the way.

    A sheet with ports is netlisted as a .subckt of its own, a sheet without (a bench) as a plain deck.
    """
    tech.kit_root()
    sheet, out_dir = Path(sheet), Path(out_dir)
    records = read_records(sheet)
    if not out_dir.is_dir():
        raise XschemError(f"{out_dir} cannot be written into: it is no folder")
    target = out_dir / f"{sheet.stem}.spice"
    target.unlink(missing_ok=True)
    top = "1" if _has_ports(records) else "0"
    status, output, home = _run(["-n", "-s", "--netlist_path", str(out_dir.resolve())], sheet, library, timeout,
                                [f"set top_is_subckt {top}"])
    _check_output(sheet, output)

    # Exit status 10 means that the netlist was written and xschem's rule check printed findings
    # (an undriven node, a short, an overlapped instance). We take the netlist and judge the findings
    # ourselves, so a run with status 10 but no finding line is refused.
    findings = tuple(line.strip() for line in output.splitlines() if line.startswith(("Error:", "Warning:")))
    if status not in (0, 10):
        raise XschemError(f"{sheet}: xschem exited with status {status}: {_last(output)}")
    if status == 10 and not findings:
        raise XschemError(f"{sheet}: xschem exited with status 10 but printed no finding: {_last(output)}")
    fatal = [line for line in findings
             if not line.startswith(HARMLESS_FINDINGS) or line.split(": ")[-1].startswith("#")]
    if fatal:
        hint = " (a pin that touches nothing)" if fatal[0].split(": ")[-1].startswith("#") else ""
        more = f", and {len(fatal) - 1} more" if len(fatal) > 1 else ""
        raise XschemError(f"{sheet}: {fatal[0]}{hint}{more}")
    if not target.is_file():
        raise XschemError(f"{sheet}: xschem wrote no netlist {target}")

    text = target.read_text()
    _check_output(sheet, text)
    text = _relative_paths(text, sheet, library)
    machine = [str(tech.kit_root()), str(tech.kit_root().resolve()), str(ROOT), home,
               str(sheet.resolve().parent)] + [str(Path(folder).resolve()) for folder in library]
    for line in text.splitlines():
        held = [path for path in machine if path in line]
        if held:
            raise XschemError(f"{target} holds the machine path {held[0]}: {line.strip()[:80]}")
    target.write_text(text)
    return Netlist(target, findings)


def _relative_paths(text, sheet, library):
    """The sch_path and sym_path comments name files as the library does, not by machine path."""
    folders = [Path(folder).resolve() for folder in library]
    folders += [(tech.kit_root() / KIT_LIBRARY).resolve(), DESIGN.resolve(), sheet.resolve().parent]

    def relative(match):
        path = Path(match.group(2))
        for folder in folders:
            if path.is_relative_to(folder):
                return match.group(1) + str(path.relative_to(folder))
        return match.group(1) + path.name

    return re.sub(r"^(\*\* (?:sch|sym)_path: )(/\S*)", relative, text, flags=re.MULTILINE)


def _last(output):
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def svg(sheet, out_path, library=(), timeout=TIMEOUT_S):
    """An SVG view of a sheet; xschem draws SVG without a display, PNG only with one."""
    tech.kit_root()
    sheet, out_path = Path(sheet), Path(out_path)
    read_records(sheet)
    cli.outputs(out_path)
    out_path.unlink(missing_ok=True)
    status, output, _ = _run(["--svg", "--plotfile", str(out_path.resolve())], sheet, library, timeout,
                             ["set dark_colorscheme 0"])
    _check_output(sheet, output)
    if status != 0:
        raise XschemError(f"{sheet}: xschem exited with status {status}: {_last(output)}")
    text = out_path.read_text(errors="replace") if out_path.is_file() else ""
    if not text.startswith("<svg"):
        raise XschemError(f"{sheet}: xschem wrote no SVG view {out_path}")
    source = sheet.resolve()
    source = source.relative_to(ROOT) if source.is_relative_to(ROOT) else source.name
    head, rest = text.split("\n", 1)
    out_path.write_text(f"{head}\n<!-- drawn by python3 -m bellow.xschem svg from {source}, do not edit -->\n{rest}")
    return out_path


def main(argv=None):
    parser = argparse.ArgumentParser(description="netlist xschem schematics or draw them as SVG")
    parser.add_argument("action", choices=["netlist", "svg"])
    parser.add_argument("sheets", nargs="*", type=Path)
    parser.add_argument("--out", type=Path, required=True, help="folder for NAME.spice or sch_NAME.svg")
    parser.add_argument("--library", type=Path, action="append", default=[],
                        help="another folder to find symbols in, after the kit and design/")
    parser.add_argument("--timeout", type=int, default=TIMEOUT_S, help="seconds for one xschem run")
    args = parser.parse_args(argv)
    if not args.sheets:
        raise XschemError("no schematic given")
    args.out.mkdir(parents=True, exist_ok=True)
    for sheet in args.sheets:
        if args.action == "netlist":
            result = netlist(sheet, args.out, args.library, args.timeout)
            for finding in result.findings:
                print(f"{sheet}: {finding}", file=sys.stderr)
            print(result.path)
        else:
            print(svg(sheet, args.out / f"sch_{sheet.stem}.svg", args.library, args.timeout))
    return 0


if __name__ == "__main__":
    sys.exit(cli.run("bellow.xschem", main))
