"""Area plan of the front end: device rows from the library's cells, MIM over them, and the nets under each plate."""

import argparse
import fnmatch
import json
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

from bellow import cli
from bellow import layout as placing
from bellow.devices.mos import Mos
from bellow.errors import Refusal
from bellow.structures.matched import DiffPair, Ringed
from bellow.structures.mim_array import MimArray
from bellow.structures.mos_string import MosString
from bellow.structures.res_array import ResArray

from . import command, mim

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
CHAIN_JSON = HERE / "wur_fe.json"
NETLIST = ROOT / "build" / "xschem" / "wur_fe.spice"
JSON_PATH = HERE / "data" / "floorplan.json"
TABLE_PATH = ROOT / "doc" / "floorplan_table.rst"
COMMAND = "python3 -m sizing.floorplan"

# Limits and goal
MOST_BOX_UM2 = 7000.0
GOAL_BOX_UM2 = 5000.0

# Estimates, not measured: the space around every cell in the packed rows, which also takes its
# wiring to the neighbours, and the share of the outline lost to packing rectangles of unequal size
SPACE_UM = 1.0
LEAST_FINGER_UM = 0.3
LONGEST_GATE_UM = 10.0
MOST_ASPECT = 3

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "cap_cmim": "cap"}
TERMINALS = {"nmos": "dgsb", "pmos": "dgsb", "rppd": ("a", "b", "bulk"), "cap": ("top", "bottom")}
SUPPLIES = {"vdd", "vss"}
BIAS_LINES = ("vp", "vn", "vnn", "vpp")

# Groups in the order of the table, one per sub-block of wur_fe
GROUPS = ("fe_bias", "fe_replicas", "fe_distribution", "fe_detector", "fe_rg", "fe_rfeed", "fe_rf1", "fe_rf2",
          "fe_stage1", "fe_stage2", "fe_rth", "fe_slicer", "fe_timer", "fe_settle", "fe_switches")
BIAS_GROUP = "fe_bias"
DISTRIBUTION_GROUP = "fe_distribution"
TIMER_GROUP = "fe_timer"
SWITCH_GROUP = "fe_switches"

# Nets, as fnmatch patterns on flattened names (an inner net is instance.net). Every pattern must
# match a net of the netlist, so that a renamed net cannot drop out of the check.
SENSITIVE = ("gate", "vdet", "inn1", "inn2", "pos", "vth")
LARGE_SWING = ("dout", "xslicer.stage1", "xslicer.stage2", "xslicer.[pn][12]", "xtimer.ramp[0-9]", "hold[0-9]",
               "release[0-9]", "xsettle.late*", "xsettle.bufferenable", "xsettle.bufrefoff")
RATIO_PAIRS = (("Cin1", "Cf1"), ("Cin2", "Cf2"))
CAP_KEYS = {"w_um": float, "l_um": float, "units": int, "c_tt_f": float, "plates": list, "footprint_um2": float,
            "sized_by": str}
UNIT_NAMES = ("u40", "stage2")


class FloorplanError(Refusal):
    """An input that gives no plan, or a plan that breaks a rule."""


# Netlist

def value_um(text):
    match = re.fullmatch(r"([0-9.eE+-]+)u", text)
    if not match:
        raise FloorplanError(f"size {text!r} is not given in um")
    return float(match.group(1))


def instance_line(line):
    """(name, nets, model, params) of an X line."""
    tokens = line.split()
    params = dict(token.split("=", 1) for token in tokens if "=" in token)
    plain = [token for token in tokens if "=" not in token]
    return plain[0], plain[1:-1], plain[-1], params


def logical_lines(text):
    """(line number, line) after the title, with continuation lines joined to the line they continue."""
    lines = []
    for number, raw in enumerate(text.splitlines()[1:], start=2):
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:].strip()}")
        else:
            lines.append((number, line))
    return lines


def read_netlist(path=NETLIST):
    """Every kit device of the block, flattened, with the sub-block that places it.

    The block is the one subcircuit that no other subcircuit places, so the schematic's netlist and
    a deck that holds it inline under a testbench instance give the same devices and net names."""
    path = Path(path)
    if not path.exists():
        raise FloorplanError(f"{command.relative(path)} does not exist (make netlist writes it)")
    try:
        text = path.read_text()
    except OSError as error:
        raise FloorplanError(f"{path} cannot be read: {error}") from None

    subckts, current = {}, None
    for number, line in logical_lines(text):
        lowered = line.lower()
        if lowered.startswith(".control"):
            break
        if not line or line.startswith("*"):
            continue
        if lowered.startswith(".subckt"):
            parts = line.split()
            if len(parts) < 2:
                raise FloorplanError(f"{path} line {number}: {line!r} names no subcircuit")
            current = {"ports": [part for part in parts[2:] if "=" not in part], "lines": []}
            subckts[parts[1]] = current
        elif lowered.startswith(".ends"):
            current = None
        elif current is None or line.startswith("."):
            continue
        elif line[0] in "XxVv":
            current["lines"].append((line, number))
        else:
            raise FloorplanError(f"{path} line {number}: {line!r} is no instance this plan can read")

    placed = {[token for token in line.split() if "=" not in token][-1]
              for body in subckts.values() for line, _ in body["lines"] if line[0] in "Xx"}
    tops = [name for name in subckts if name not in placed]
    if len(tops) != 1:
        found = ", ".join(tops) or "none"
        raise FloorplanError(f"{path} must hold exactly one subcircuit that no other places, the block to plan "
                             f"(found: {found})")
    block = subckts[tops[0]]

    inner = {}
    join_sense_sources(block["lines"], inner, "")
    devices = []
    for line, number in block["lines"]:
        if line[0] in "Xx":
            flatten(line, number, inner, "", subckts, path, devices, subckt=None)
    if not any(device["kind"] in ("nmos", "pmos") for device in devices):
        raise FloorplanError(f"{path}: the block {tops[0]} holds no transistor")
    return devices


def join_sense_sources(lines, inner, prefix):
    for text, _ in lines:
        if text[0] in "Vv":
            _, plus, minus, *rest = text.split()
            if rest and rest[-1] == "0":
                inner.setdefault(minus, inner.get(plus, f"{prefix}{plus}"))
                inner.setdefault(plus, inner[minus])


def flatten(line, number, mapping, prefix, subckts, path, devices, subckt):
    try:
        name, nets, model, params = instance_line(line)
    except (ValueError, IndexError):
        raise FloorplanError(f"{path} line {number}: {line!r} cannot be read") from None

    def net(local):
        if local == "0":
            return "vss"
        return mapping.get(local, f"{prefix}{local}" if prefix else local)

    nets = [net(item) for item in nets]
    full = f"{prefix}{name}"
    if model in MODELS:
        kind = MODELS[model]
        terminals = TERMINALS[kind]
        if len(nets) != len(terminals):
            raise FloorplanError(f"{path} line {number}: {model} {full} has {len(nets)} nets, not {len(terminals)}")
        try:
            device = {"name": full, "kind": kind, "model": model, "nets": dict(zip(terminals, nets)),
                      "w_um": value_um(params["w"]), "l_um": value_um(params["l"]),
                      "ng": int(params.get("ng", 1)), "subckt": subckt}
            copies = int(params.get("m", 1))
        except (KeyError, ValueError) as error:
            raise FloorplanError(f"{path} line {number}: {full} has no readable w, l, ng and m ({error})") from None
        if copies < 1 or device["ng"] < 1:
            raise FloorplanError(f"{path} line {number}: {full} has ng={device['ng']} and m={copies}")

        # Each of m copies is planned as a device of its own, like the members of a vectored instance
        if copies == 1:
            devices.append(device)
        else:
            devices.extend({**device, "name": f"{full}:{index}"} for index in range(1, copies + 1))
        return
    if model not in subckts:
        raise FloorplanError(f"{path} line {number}: {full} places {model!r}, which is neither a kit device "
                             f"nor a subcircuit of the netlist")
    body = subckts[model]
    if len(body["ports"]) != len(nets):
        raise FloorplanError(f"{path} line {number}: {full} gives {len(nets)} nets to {model}'s {len(body['ports'])}")
    inner = dict(zip(body["ports"], nets))
    join_sense_sources(body["lines"], inner, f"{full}.")
    for text, inner_number in body["lines"]:
        if text[0] in "Xx":
            flatten(text, inner_number, inner, f"{full}.", subckts, path, devices, subckt or model)


def group_of(device):
    if device["subckt"] is None:
        raise FloorplanError(f"{device['name']} stands in the block outside every sub-block, so no group takes it")
    if device["subckt"] not in GROUPS:
        raise FloorplanError(f"{device['name']} sits in subcircuit {device['subckt']}, which no group takes")
    return device["subckt"]


def size_key(device):
    return device["model"], device["w_um"], device["l_um"], device["ng"]


def grouped(devices):
    """Transistors and resistors by group. Copies of a bias line at the size of its diode in the bias
    block go to the distribution units wherever the netlist places them."""
    rows = [device for device in devices if device["kind"] != "cap"]
    for device in rows:
        device["group"] = group_of(device)
    diodes = {}
    for device in rows:
        if device["group"] == BIAS_GROUP and device["kind"] != "rppd":
            if device["nets"]["d"] == device["nets"]["g"] in BIAS_LINES:
                diodes.setdefault(device["nets"]["g"], set()).add(size_key(device))
    for device in rows:
        if device["group"] != BIAS_GROUP and device["kind"] in ("nmos", "pmos"):
            if size_key(device) in diodes.get(device["nets"]["g"], ()):
                device["group"] = DISTRIBUTION_GROUP
    found = {group: [] for group in GROUPS}
    for device in rows:
        found[device["group"]].append(device)
    for group, members in found.items():
        if not members:
            raise FloorplanError(f"the netlist holds no device of the group {group!r}")
    return found


# Cells

def measured(primitive):
    """Width and height of a primitive's cell in um, read with klayout.db."""
    layout = placing.new_layout()
    box = primitive.draw(layout).dbbox()
    return box.width(), box.height()


def terminal_count(devices):
    count = defaultdict(int)
    for device in devices:
        for net in device["nets"].values():
            count[net] += 1
    return count


def strings(devices, everything):
    """Chains of equal single-finger devices in series, through nodes that touch two terminals only."""
    touches = terminal_count(everything)
    ends = ("d", "s") if devices and devices[0]["kind"] != "rppd" else ("a", "b")
    by_node = defaultdict(list)
    for device in devices:
        for terminal in ends:
            by_node[device["nets"][terminal]].append(device)
    parent = {device["name"]: device["name"] for device in devices}

    def root(name):
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    for node, members in by_node.items():
        if touches[node] == 2 and len(members) == 2 and node not in SUPPLIES:
            first, second = members
            if size_key(first) == size_key(second) and first["ng"] == 1 and first is not second:
                parent[root(first["name"])] = root(second["name"])
    chains = defaultdict(list)
    for device in devices:
        chains[root(device["name"])].append(device)
    return [chain for chain in chains.values() if len(chain) > 1]


def pair_sides(devices):
    """Pairs: two equal sets of parallel devices on one source that is no supply, gates on two nets."""
    sides = defaultdict(list)
    for device in devices:
        if device["kind"] in ("nmos", "pmos"):
            nets = device["nets"]
            sides[(size_key(device), nets["d"], nets["g"], nets["s"])].append(device)
    by_source = defaultdict(list)
    for key, members in sides.items():
        by_source[(key[0], key[3])].append(members)
    pairs = []
    for (_, source), sets in by_source.items():
        if source in SUPPLIES or len(sets) != 2:
            continue
        first, second = sets
        if len(first) == len(second) and first[0]["nets"]["g"] != second[0]["nets"]["g"]:
            pairs.append(first + second)
    return pairs


def mirrors(devices):
    """Mirrors: diode-connected devices and every equal device on their gate and source."""
    found = []
    for diode in devices:
        nets = diode["nets"]
        if diode["kind"] not in ("nmos", "pmos") or nets["d"] != nets["g"]:
            continue
        members = [device for device in devices if size_key(device) == size_key(diode)
                   and device["nets"]["g"] == nets["g"] and device["nets"]["s"] == nets["s"]]
        outputs = [device for device in members if device["nets"]["d"] != device["nets"]["g"]]
        if outputs and not any(set(map(id, members)) & set(map(id, group)) for group in found):
            found.append(members)
    return found


def split_fingers(w_um, fingers):
    """Finger width and count drawn for `fingers` fingers of w_um, halving fingers until the count
    is a multiple of four (two units a side of a pair) or a finger would be narrower than a contact."""
    while fingers % 4 and w_um / 2 >= LEAST_FINGER_UM and round(w_um * 100) % 2 == 0:
        w_um, fingers = w_um / 2, fingers * 2
    return w_um, fingers


def pair_cell(members):
    device = members[0]
    if device["l_um"] > LONGEST_GATE_UM:
        return None
    finger_w, fingers = split_fingers(device["w_um"] / device["ng"], device["ng"] * len(members) // 2)
    if fingers % 4 or finger_w < LEAST_FINGER_UM:
        return None
    units = fingers // 2
    best = None
    for rows in (1, 2):
        if units % rows or (units // rows) % 2:
            continue
        width, height = measured(DiffPair(device["model"], finger_w, device["l_um"], units, rows=rows))
        if best is None or width * height < best[1] * best[2]:
            best = (f"DiffPair({device['model']}, {finger_w:g}, {device['l_um']:g}, m={units}, rows={rows})",
                    width, height)
    return best


def array_rows(counts, per_row):
    sequence = "".join(letter * count for letter, count in counts)
    return [sequence[start:start + per_row].ljust(per_row, sequence[-1])
            for start in range(0, len(sequence), per_row)] if len(sequence) % per_row == 0 else None


def ringed_cell(members):
    """Equal devices in one ringed MosArray, one letter per drain net, in the squarest row split.

    Units are two fingers. A drain net with an odd finger count has its fingers split in two where
    they stay wide enough, and otherwise gets one finger more, so the cell is then a little larger
    than the devices need."""
    device = members[0]
    if device["l_um"] > LONGEST_GATE_UM:
        return None
    finger_w = device["w_um"] / device["ng"]
    drains = defaultdict(int)
    for member in members:
        drains[member["nets"]["d"]] += member["ng"]
    if len(drains) > 26:
        return None
    if any(count % 2 for count in drains.values()) and finger_w / 2 >= LEAST_FINGER_UM \
            and round(finger_w * 1000) % 10 == 0:
        finger_w, drains = finger_w / 2, {net: 2 * count for net, count in drains.items()}
    if finger_w < LEAST_FINGER_UM:
        return None
    added = sum(count % 2 for count in drains.values())
    letters = [chr(ord("A") + index) for index in range(len(drains))]
    counts = [(letter, (count + 1) // 2) for letter, count in zip(letters, drains.values())]
    nets = {letter: {"d": f"d{letter.lower()}", "g": "g"} for letter in letters}
    total = sum(count for _, count in counts)
    best = None
    for per_row in range(1, total + 1):
        if total % per_row:
            continue
        rows = array_rows(counts, per_row)
        width, height = measured(Ringed(device["model"], finger_w, device["l_um"], rows, nets))
        if best is None or width * height < best[1] * best[2]:
            note = f", {added} finger(s) added for whole units" if added else ""
            best = (f"Ringed({device['model']}, {finger_w:g}, {device['l_um']:g}, {len(rows)} x {per_row} units "
                    f"of 2{note})", width, height)
    return best


def mos_cell(device, tap=True):
    """(width, height, how) of the device's Mos cell. Past the longest gate that Mos draws, the cell
    is estimated by extending the longest one along its gates at the slope of the last micrometre."""
    fingers, finger_w = device["ng"], device["w_um"] / device["ng"]
    if device["l_um"] <= LONGEST_GATE_UM:
        return (*measured(Mos(device["model"], finger_w, device["l_um"], nf=fingers, tap=tap)), "measured")
    longest = measured(Mos(device["model"], finger_w, LONGEST_GATE_UM, nf=fingers, tap=tap))
    shorter = measured(Mos(device["model"], finger_w, LONGEST_GATE_UM - 1, nf=fingers, tap=tap))
    extra = device["l_um"] - LONGEST_GATE_UM
    return (longest[0] + extra * (longest[0] - shorter[0]), longest[1] + extra * (longest[1] - shorter[1]),
            "estimate")


def part(group, kind, members, cell, width, height, how):
    nets = sorted({net for member in members for net in member["nets"].values()})
    return {"group": group, "kind": kind, "devices": [member["name"] for member in members], "cell": cell,
            "how": how, "w_um": width, "h_um": height, "area_um2": width * height,
            "packed_um2": (width + SPACE_UM) * (height + SPACE_UM), "nets": nets}


def group_parts(group, members, everything, overhead):
    """The group as cells: resistors, strings, pairs, mirrors, the distribution arrays, then lone devices.
    A matched group that no cell draws is estimated from its devices' Mos cells times `overhead`."""
    parts, left = [], list(members)

    def take(chosen):
        ids = {id(member) for member in chosen}
        left[:] = [member for member in left if id(member) not in ids]

    resistors = [member for member in left if member["kind"] == "rppd"]
    chains = strings(resistors, everything)
    chained = {id(member) for chain in chains for member in chain}
    for chain in chains + [[single] for single in resistors if id(single) not in chained]:
        first = chain[0]
        array = ResArray(first["w_um"], first["l_um"], pattern="A" * len(chain))
        parts.append(part(group, "resistor", chain, f"ResArray({first['w_um']:g}, {first['l_um']:g}, "
                          f"{len(chain)} units)", *measured(array), "measured"))
        take(chain)

    transistors = [member for member in left if member["kind"] in ("nmos", "pmos")]
    for kind, found, drawer in (("pair", pair_sides(transistors), pair_cell), ("mirror", mirrors(transistors),
                                                                                 ringed_cell)):
        for members_of in found:
            if any(id(member) not in {id(other) for other in left} for member in members_of):
                continue
            cell = drawer(members_of)
            if cell is None:
                area = sum(math.prod(mos_cell(member, tap=False)[:2]) for member in members_of) * overhead
                side = math.sqrt(area)
                parts.append(part(group, kind, members_of, f"{len(members_of)} Mos cells, no structure draws them",
                                  side, side, "estimate"))
            else:
                parts.append(part(group, kind, members_of, *cell, "measured"))
            take(members_of)

    drawable = [member for member in left if member["kind"] in ("nmos", "pmos") and member["l_um"] <= LONGEST_GATE_UM]
    for chain in strings(drawable, everything):
        first = chain[0]
        string = MosString(first["model"], first["w_um"], first["l_um"], len(chain))
        parts.append(part(group, "string", chain, f"MosString({first['model']}, {first['w_um']:g}, "
                          f"{first['l_um']:g}, {len(chain)})", *measured(string), "measured"))
        take(chain)

    if group == DISTRIBUTION_GROUP:
        alike = defaultdict(list)
        for member in left:
            alike[(size_key(member), member["nets"]["g"], member["nets"]["s"])].append(member)
        for members_of in alike.values():
            cell = ringed_cell(members_of) if len(members_of) > 1 else None
            if cell is not None:
                parts.append(part(group, "mirror", members_of, *cell, "measured"))
                take(members_of)

    parallel = defaultdict(list)
    for member in left:
        parallel[(size_key(member), tuple(sorted(member["nets"].items())))].append(member)
    for members_of in parallel.values():
        first = members_of[0]
        fingers = first["ng"] * len(members_of)
        merged = {**first, "w_um": first["w_um"] * len(members_of), "ng": fingers}
        parts.append(part(group, "device", members_of, f"Mos({first['model']}, {first['w_um'] / first['ng']:g}, "
                          f"{first['l_um']:g}, nf={fingers})", *mos_cell(merged)))
    return parts


def matched_overhead(groups, everything):
    """Area of the drawn matched cells over that of their devices' bare Mos cells."""
    drawn, bare = 0.0, 0.0
    for members in groups.values():
        transistors = [member for member in members if member["kind"] in ("nmos", "pmos")]
        for found, drawer in ((pair_sides(transistors), pair_cell), (mirrors(transistors), ringed_cell)):
            for members_of in found:
                cell = drawer(members_of)
                if cell is not None:
                    drawn += cell[1] * cell[2]
                    bare += sum(math.prod(mos_cell(member, tap=False)[:2]) for member in members_of)
    if not drawn:
        raise FloorplanError("no matched group of the netlist can be drawn, so none can be estimated either")
    return drawn / bare


# Capacitors

def read_caps(path=CHAIN_JSON):
    try:
        caps = json.loads(Path(path).read_text())["caps"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FloorplanError(f"{path} gives no capacitor list: {error}") from None
    if not isinstance(caps, dict) or not caps:
        raise FloorplanError(f"{path}: caps is no list of capacitors by name")
    for name, cap in caps.items():
        if not isinstance(cap, dict):
            raise FloorplanError(f"{path}: {name} is no entry")
        for key, kind in CAP_KEYS.items():
            value = cap.get(key)
            good = isinstance(value, kind) and not isinstance(value, bool) or (kind is float and isinstance(value, int)
                                                                                and not isinstance(value, bool))
            if not good:
                raise FloorplanError(f"{path}: {name}.{key} = {value!r} is no {kind.__name__}")
        for key in ("w_um", "l_um", "c_tt_f", "footprint_um2"):
            if not math.isfinite(cap[key]) or cap[key] <= 0:
                raise FloorplanError(f"{path}: {name}.{key} = {cap[key]!r} is not a positive figure")
        if cap["units"] < 1:
            raise FloorplanError(f"{path}: {name}.units = {cap['units']} is less than one")
        plates = cap["plates"]
        if len(plates) != 2 or not all(isinstance(net, str) and net for net in plates) or plates[0] == plates[1]:
            raise FloorplanError(f"{path}: {name}.plates = {plates!r} is not [top net, bottom net]")
        if "unit" in cap and cap["unit"] not in UNIT_NAMES:
            raise FloorplanError(f"{path}: {name}.unit = {cap['unit']!r} is none of {', '.join(UNIT_NAMES)}")
    for pair in RATIO_PAIRS:
        missing = [name for name in pair if name not in caps]
        if missing:
            raise FloorplanError(f"{path}: the ratio capacitors {', '.join(missing)} are missing")
    return caps


def point_orbits(columns, rows):
    """Grid positions in point-symmetric orbits about the centre, nearest first."""
    seen, orbits = set(), []
    for column in range(columns):
        for row in range(rows):
            if (column, row) in seen:
                continue
            mirror = (columns - 1 - column, rows - 1 - row)
            orbit = sorted({(column, row), mirror})
            seen.update(orbit)
            orbits.append(orbit)
    centre = ((columns - 1) / 2, (rows - 1) / 2)
    return sorted(orbits, key=lambda orbit: (math.dist(orbit[0], centre), orbit))


def ratio_grids(large, small):
    """Every grid of at most MOST_ASPECT to one that holds `large` units of A and `small` of B about
    one centroid: B at the centre, fill units F at the edge in point-symmetric pairs, A between."""
    total = large + small
    for count in range(total, total + total // 2 + 4):
        for columns in range(1, count + 1):
            rows = count // columns
            if count % columns or columns < rows or columns > MOST_ASPECT * rows:
                continue
            orbits = point_orbits(columns, rows)
            grid, wanted = {}, {"B": small, "F": count - total}
            for letter, order in (("B", list(orbits)), ("F", list(reversed(orbits)))):
                for orbit in order:
                    if wanted[letter] >= len(orbit) and orbit in orbits:
                        grid.update((place, letter) for place in orbit)
                        wanted[letter] -= len(orbit)
                        orbits.remove(orbit)
            if wanted["B"] or wanted["F"] or sum(map(len, orbits)) != large:
                continue
            grid.update((place, "A") for orbit in orbits for place in orbit)
            yield ["".join(grid[(column, row)] for column in range(columns)) for row in range(rows)]


def mim_plates(caps, netlist_caps):
    plates = []
    ratio_names = {name for pair in RATIO_PAIRS for name in pair}
    for large_name, small_name in RATIO_PAIRS:
        large, small = caps[large_name], caps[small_name]
        if (large["w_um"], large["l_um"]) != (small["w_um"], small["l_um"]):
            raise FloorplanError(f"{large_name} and {small_name} have units of different size, so they form no array")
        common = set(large["plates"]) & set(small["plates"])
        if len(common) != 1:
            raise FloorplanError(f"{large_name} and {small_name} share no single net for the array's common plate")
        best = None
        for rows in ratio_grids(large["units"], small["units"]):
            width, height = measured(MimArray(large["w_um"], large["l_um"], rows, dummies=True))
            if best is None or width * height < best[1] * best[2]:
                best = (rows, width, height)
        if best is None:
            raise FloorplanError(f"no grid holds {large_name} and {small_name} about one centroid")
        rows, width, height = best
        bare = measured(MimArray(large["w_um"], large["l_um"], rows, dummies=False))
        for name in (large_name, small_name):
            plates.append({"name": name, "plates": caps[name]["plates"], "c_f": caps[name]["c_tt_f"],
                           "mim_um2": caps[name]["units"] * large["w_um"] * large["l_um"],
                           "array": f"{large_name}/{small_name}"})
        (common_net,) = common
        # The array's common sheet reaches the rows through the gaps between its unit plates, so the
        # rows see every net of the array
        plates[-2]["block"] = {
            "name": f"{large_name}/{small_name}", "cell": f"MimArray({large['w_um']:g}, {large['l_um']:g}, "
            f"{'/'.join(rows)}, dummies)", "w_um": width, "h_um": height, "area_um2": width * height,
            "area_no_dummies_um2": bare[0] * bare[1], "fill_units": "".join(rows).count("F"), "common_net": common_net,
            "common_on_top": all(caps[name]["plates"][0] == common_net for name in (large_name, small_name)),
            "caps": [large_name, small_name], "nets": sorted(set(large["plates"]) | set(small["plates"])),
            "facing": sorted(set(large["plates"]) | set(small["plates"])), "vss_bottom": False}
    for name, cap in caps.items():
        if name in ratio_names:
            continue
        width, height = mim.block_um(cap["w_um"], cap["l_um"], cap["units"])
        plates.append({"name": name, "plates": cap["plates"], "c_f": cap["c_tt_f"],
                       "mim_um2": cap["units"] * cap["w_um"] * cap["l_um"],
                       "block": {"name": name, "cell": f"{cap['units']} units of {cap['w_um']:g} x {cap['l_um']:g} um "
                                 "on one Metal5 plate", "w_um": width, "h_um": height, "area_um2": width * height,
                                 "caps": [name], "nets": sorted(cap["plates"]), "facing": [cap["plates"][1]],
                                 "vss_bottom": cap["plates"][1] == "vss"}})

    # MIM of the netlist that the capacitor list does not hold
    listed = [frozenset(cap["plates"]) for cap in caps.values()]
    extra = defaultdict(list)
    for device in netlist_caps:
        pair = frozenset(device["nets"].values())
        if pair not in listed:
            extra[(device["nets"]["top"], device["nets"]["bottom"], device["w_um"], device["l_um"])].append(device)
    for (top, bottom, w_um, l_um), devices in sorted(extra.items()):
        width, height = mim.block_um(w_um, l_um, len(devices))
        name = devices[0]["name"]
        plates.append({"name": name, "plates": [top, bottom], "c_f": None, "mim_um2": len(devices) * w_um * l_um,
                       "not_listed": True,
                       "block": {"name": name, "cell": f"{len(devices)} units of {w_um:g} x {l_um:g} um from the "
                                 "netlist", "w_um": width, "h_um": height, "area_um2": width * height, "caps": [name],
                                 "nets": sorted([top, bottom]),
                                 "facing": [bottom], "vss_bottom": bottom == "vss"}})
    return plates


def plate_net(name, net, nets):
    """The netlist's name of a plate net. The list names a sub-block's inner net (Cbp's vbp) without
    its instance, so a name that is no net of the block must be the last part of exactly one inner net."""
    if net in nets:
        return net
    inner = sorted(found for found in nets if found.rsplit(".", 1)[-1] == net and "." in found)
    if len(inner) != 1:
        where = f" but names {', '.join(inner)}" if inner else ""
        raise FloorplanError(f"{name} has a plate on {net!r}, which is no net of the netlist{where}")
    return inner[0]


def netlist_units(caps, netlist_caps):
    """Units and plate order that the netlist gives each listed capacitor."""
    found = {}
    for name, cap in caps.items():
        matching = [device for device in netlist_caps if frozenset(device["nets"].values()) == frozenset(cap["plates"])]
        orders = sorted({(device["nets"]["top"], device["nets"]["bottom"]) for device in matching})
        found[name] = {"units": len(matching), "plates": [list(order) for order in orders]}
    return found


# Packing

def shelf_height(rectangles, width):
    """Height of rectangles packed in shelves of the given width, tallest first; None if one does not fit."""
    shelves, x, shelf, total = [], 0.0, 0.0, 0.0
    sized = []
    for w_um, h_um in rectangles:
        low, high = sorted((w_um, h_um))
        if high <= width:
            sized.append((high, low))
        elif low <= width:
            sized.append((low, high))
        else:
            return None
    for w_um, h_um in sorted(sized, key=lambda item: -item[1]):
        if x + w_um > width + 1e-9:
            total += shelf
            x, shelf = 0.0, 0.0
        if shelf == 0.0:
            shelf = h_um
        x += w_um
    return total + shelf


def outline(rows, plates):
    """The outline width that gives the smallest box holding both the packed rows and the packed MIM.

    Widths are tried in steps of 0.5 um and at every side of a part, up to the longest side as well,
    because a part much longer than the square root of the total (a long MosString) stands on end in
    every narrower outline."""
    both = rows + plates
    least = max(min(item) for item in both)
    total = sum(w_um * h_um for w_um, h_um in both)
    most = max(least, 2 * math.sqrt(total), max(max(item) for item in both))
    widths = {least + 0.5 * step for step in range(int((most - least) / 0.5) + 1)}
    widths |= {side for item in both for side in item if least <= side <= most}
    best = None
    for width in sorted(widths):
        heights = (shelf_height(rows, width), shelf_height(plates, width))
        if None not in heights:
            area = width * max(heights)
            if best is None or area < best[0]:
                best = (area, width, *heights)
    return {"box_um2": best[0], "w_um": best[1], "rows_h_um": best[2], "mim_h_um": best[3]}


# Plates over rows

def nets_matching(patterns, nets, what):
    found = set()
    for pattern in patterns:
        hits = {net for net in nets if fnmatch.fnmatchcase(net, pattern)}
        if not hits:
            raise FloorplanError(f"the {what} net {pattern!r} is no net of the netlist")
        found |= hits
    return found


def assign(blocks, parts, sensitive, swinging):
    """Each part's packed area over plates: parts with a large-swing net under the vss-bottomed
    plates first, then under plates with no sensitive net, and only then under a sensitive plate
    with a shield; quiet parts under the sensitive plates first. A part may straddle two plates."""
    capacity = {block["name"]: block["area_um2"] for block in blocks}

    def touchy(block):
        return bool(set(block["nets"]) & sensitive) and not block["vss_bottom"]

    def neutral(block):
        return not touchy(block) and not block["vss_bottom"]

    noisy_order = [block for block in blocks if block["vss_bottom"]] + \
        [block for block in blocks if neutral(block)] + [block for block in blocks if touchy(block)]
    quiet_order = [block for block in blocks if touchy(block)] + \
        [block for block in blocks if neutral(block)] + [block for block in blocks if block["vss_bottom"]]
    under = {block["name"]: [] for block in blocks}
    outside = []
    noisy = sorted((item for item in parts if set(item["nets"]) & swinging), key=lambda item: -item["packed_um2"])
    quiet = sorted((item for item in parts if not set(item["nets"]) & swinging), key=lambda item: -item["packed_um2"])
    for items, order in ((noisy, noisy_order), (quiet, quiet_order)):
        for index, item in enumerate(items):
            need = item["packed_um2"]
            for block in order:
                if need <= 1e-9:
                    break
                room = capacity[block["name"]]
                if room <= 1e-9:
                    continue
                share = min(room, need)
                capacity[block["name"]] -= share
                need -= share
                shield = touchy(block) and bool(set(item["nets"]) & swinging)
                under[block["name"]].append({"part": item["id"], "um2": share, "shield": shield})
            if need > 1e-9:
                outside.append({"part": item["id"], "um2": need})
    return under, outside


def check_plan(blocks, parts, under, sensitive, swinging):
    """Refuse a vss plate on top, and a large-swing net under a sensitive plate with no vss between."""
    by_id = {item["id"]: item for item in parts}
    for block in blocks:
        for name, plates in block.get("plates_of", {}).items():
            if plates[0] == "vss":
                raise FloorplanError(f"{name} has its vss plate on top (plates {plates}); a vss plate must be the "
                                     "Metal5 bottom plate, which shields the rows below")
        if block["vss_bottom"] or not set(block["nets"]) & sensitive:
            continue
        for entry in under.get(block["name"], []):
            if entry["part"] not in by_id:
                raise FloorplanError(f"{block['name']} lies over {entry['part']}, which is no part of the rows")
            loud = sorted(set(by_id[entry["part"]]["nets"]) & swinging)
            if loud and not entry["shield"]:
                raise FloorplanError(f"{block['name']} ({', '.join(sorted(set(block['nets']) & sensitive))}) lies "
                                     f"over {entry['part']} with the large-swing nets {', '.join(loud)} and no Metal4 "
                                     "shield on vss between")


def check_box(box_um2, limit=MOST_BOX_UM2):
    if not box_um2 < limit:
        raise FloorplanError(f"the bounding box of {box_um2:.0f} um2 is not under {limit:g} um2")


# The plan

def study(chain_path=CHAIN_JSON, netlist_path=NETLIST):
    caps = read_caps(chain_path)
    devices = read_netlist(netlist_path)
    netlist_caps = [device for device in devices if device["kind"] == "cap"]
    groups = grouped(devices)
    everything = [device for device in devices if device["kind"] != "cap"]
    overhead = matched_overhead(groups, everything)
    parts = []
    for group in GROUPS:
        for index, item in enumerate(group_parts(group, groups[group], everything, overhead), start=1):
            item["id"] = f"{group} {index}"
            parts.append(item)

    all_nets = {net for device in devices for net in device["nets"].values()}
    sensitive = nets_matching(SENSITIVE, all_nets, "sensitive")
    swinging = nets_matching(LARGE_SWING, all_nets, "large-swing")
    for device in everything:
        if device["group"] == TIMER_GROUP:
            swinging |= set(device["nets"].values()) - SUPPLIES - set(BIAS_LINES)
        elif device["group"] == SWITCH_GROUP:
            swinging.add(device["nets"]["g"])
    swinging -= sensitive

    caps = {name: {**cap, "plates": [plate_net(name, net, all_nets) for net in cap["plates"]]}
            for name, cap in caps.items()}
    plates = mim_plates(caps, netlist_caps)
    blocks = [entry["block"] for entry in plates if "block" in entry]
    for block in blocks:
        block["plates_of"] = {name: next(entry["plates"] for entry in plates if entry["name"] == name)
                              for name in block["caps"]}
    under, outside = assign(blocks, parts, sensitive, swinging)
    check_plan(blocks, parts, under, sensitive, swinging)

    shape = outline([(item["w_um"] + SPACE_UM, item["h_um"] + SPACE_UM) for item in parts],
                    [(block["w_um"], block["h_um"]) for block in blocks])
    misses = []
    try:
        check_box(shape["box_um2"])
    except FloorplanError as error:
        misses.append(str(error))

    by_id = {item["id"]: item for item in parts}
    plan_plates = []
    for block in blocks:
        entries = under[block["name"]]
        below = sorted({net for entry in entries for net in by_id[entry["part"]]["nets"]})
        plan_plates.append({
            "name": block["name"], "caps": block["caps"], "cell": block["cell"], "w_um": block["w_um"],
            "h_um": block["h_um"], "area_um2": block["area_um2"], "facing": block["facing"],
            "vss_bottom": block["vss_bottom"], "sensitive": sorted(set(block["nets"]) & sensitive),
            **({key: block[key] for key in ("area_no_dummies_um2", "fill_units", "common_net", "common_on_top")
                if key in block}),
            "over": [{"part": entry["part"], "um2": entry["um2"], "shield": entry["shield"]} for entry in entries],
            "groups_below": sorted({by_id[entry["part"]]["group"] for entry in entries}, key=GROUPS.index),
            "nets_below": below, "large_swing_below": sorted(set(below) & swinging),
            "shield_under": sorted({entry["part"] for entry in entries if entry["shield"]}),
        })

    rows_cells = sum(item["area_um2"] for item in parts)
    rows_packed = sum(item["packed_um2"] for item in parts)
    mim_blocks = sum(block["area_um2"] for block in blocks)
    c_total = sum(entry["c_f"] for entry in plates if entry["c_f"] is not None)
    return {
        "command": f"{COMMAND} --chain {command.relative(chain_path)} --netlist {command.relative(netlist_path)}",
        "note": "Generated, do not edit. Cell sizes are measured from the library's cells with klayout.db; every "
                "figure named an estimate is not. Areas in um2, capacitance at tt.",
        "estimates": {"space_um": SPACE_UM, "matched_overhead": overhead},
        "limits": {"most_box_um2": MOST_BOX_UM2, "goal_box_um2": GOAL_BOX_UM2},
        "groups": {group: {
            "devices": len(groups[group]),
            "cells_um2": sum(item["area_um2"] for item in parts if item["group"] == group),
            "packed_um2": sum(item["packed_um2"] for item in parts if item["group"] == group),
            "estimated_um2": sum(item["packed_um2"] for item in parts if item["group"] == group
                                 and item["how"] == "estimate"),
            "rings": sum(1 for item in parts if item["group"] == group and item["kind"] in ("pair", "mirror",
                                                                                             "resistor")),
        } for group in GROUPS},
        "parts": [{key: item[key] for key in ("id", "group", "kind", "cell", "how", "w_um", "h_um", "area_um2",
                                              "packed_um2", "devices", "nets")} for item in parts],
        "caps": {entry["name"]: {key: entry[key] for key in ("plates", "c_f", "mim_um2") if key in entry}
                 | {"not_listed": entry.get("not_listed", False)} for entry in plates},
        "netlist_caps": netlist_units(caps, netlist_caps),
        "plates": plan_plates,
        "outside_mim": outside,
        "totals": {"rows_cells_um2": rows_cells, "rows_packed_um2": rows_packed, "mim_blocks_um2": mim_blocks,
                   "mim_pf": c_total * 1e12, "mim_area_um2": sum(entry["mim_um2"] for entry in plates),
                   **shape, "larger": "rows" if shape["rows_h_um"] >= shape["mim_h_um"] else "MIM"},
        "most": needed(MOST_BOX_UM2, shape, c_total, rows_packed),
        "goal": needed(GOAL_BOX_UM2, shape, c_total, rows_packed),
        "sensitive_nets": sorted(sensitive),
        "large_swing_nets": sorted(swinging),
        "misses": misses,
    }


def needed(box_um2, shape, c_total, rows_packed):
    """MIM and packed rows that a box of box_um2 holds at the outline width and packing reached."""
    return {"mim_pf": c_total * 1e12 * min(1.0, box_um2 / (shape["w_um"] * shape["mim_h_um"])),
            "rows_packed_um2": rows_packed * min(1.0, box_um2 / (shape["w_um"] * shape["rows_h_um"])),
            "scale": box_um2 / shape["box_um2"]}


# Table

def table(data, source):
    totals = data["totals"]
    text = (f".. Generated by {data['command']} from {source}. Do not edit.\n\n"
            ".. list-table:: Device rows by group\n   :header-rows: 1\n\n"
            "   * - group\n     - devices\n     - cells (um2)\n     - packed (um2)\n     - of it estimated (um2)\n"
            "     - rings\n")
    for group, figures in data["groups"].items():
        text += (f"   * - {group}\n     - {figures['devices']}\n     - {figures['cells_um2']:.0f}\n"
                 f"     - {figures['packed_um2']:.0f}\n     - {figures['estimated_um2']:.0f}\n"
                 f"     - {figures['rings']}\n")
    text += (f"   * - all rows\n     - {sum(item['devices'] for item in data['groups'].values())}\n"
             f"     - {totals['rows_cells_um2']:.0f}\n     - {totals['rows_packed_um2']:.0f}\n"
             f"     - {sum(item['estimated_um2'] for item in data['groups'].values()):.0f}\n"
             f"     - {sum(item['rings'] for item in data['groups'].values())}\n\n")
    text += (".. list-table:: MIM plates and the rows below them\n   :header-rows: 1\n\n"
             "   * - plate\n     - footprint (um)\n     - area (um2)\n     - nets facing the rows\n"
             "     - groups below\n     - large-swing nets below\n     - Metal4 shield\n")
    for plate in data["plates"]:
        shield = ", ".join(plate["shield_under"]) or "none"
        loud = ", ".join(f"``{net}``" for net in plate["large_swing_below"]) or "none"
        groups = ", ".join(plate["groups_below"]) or "none"
        text += (f"   * - {plate['name']}\n     - {plate['w_um']:.2f} x {plate['h_um']:.2f}\n"
                 f"     - {plate['area_um2']:.0f}\n     - {', '.join(f'``{net}``' for net in plate['facing'])}\n"
                 f"     - {groups}\n     - {loud}\n     - {shield}\n")
    most, goal = data["limits"]["most_box_um2"], data["limits"]["goal_box_um2"]
    text += ("\n.. list-table:: Totals\n   :header-rows: 1\n\n   * - figure\n     - value\n")
    for label, value in (("MIM capacitance (pF)", f"{totals['mim_pf']:.2f}"),
                         ("MIM area, units only (um2)", f"{totals['mim_area_um2']:.0f}"),
                         ("MIM footprints (um2)", f"{totals['mim_blocks_um2']:.0f}"),
                         ("device cells (um2)", f"{totals['rows_cells_um2']:.0f}"),
                         ("device rows packed, estimate (um2)", f"{totals['rows_packed_um2']:.0f}"),
                         ("outline width (um)", f"{totals['w_um']:.1f}"),
                         ("rows height, MIM height (um)", f"{totals['rows_h_um']:.1f}, {totals['mim_h_um']:.1f}"),
                         ("bounding box (um2)", f"{totals['box_um2']:.0f}"),
                         (f"MIM for a {most:g} um2 box (pF)", f"{data['most']['mim_pf']:.2f}"),
                         (f"rows for a {most:g} um2 box (um2)", f"{data['most']['rows_packed_um2']:.0f}"),
                         (f"MIM for a {goal:g} um2 box (pF)", f"{data['goal']['mim_pf']:.2f}"),
                         (f"rows for a {goal:g} um2 box (um2)", f"{data['goal']['rows_packed_um2']:.0f}")):
        text += f"   * - {label}\n     - {value}\n"
    return text


def read_json(path=JSON_PATH):
    try:
        data = json.loads(Path(path).read_text())
        data["totals"]["box_um2"], data["groups"], data["plates"], data["limits"], data["most"], data["goal"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FloorplanError(f"{path} cannot be read for the plan: {error}") from None
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--chain", default=str(CHAIN_JSON), help="capacitor list (wur_fe.json)")
    parser.add_argument("--netlist", default=str(NETLIST),
                        help="netlist of wur_fe.sch, or a deck that holds it (make netlist writes the default)")
    parser.add_argument("--json", default=str(JSON_PATH))
    parser.add_argument("--table", default=str(TABLE_PATH))
    arguments = parser.parse_args(argv)
    cli.outputs(arguments.json, arguments.table)
    data = study(arguments.chain, arguments.netlist)
    command.write_json(arguments.json, data)
    Path(arguments.table).write_text(table(read_json(arguments.json), command.relative(arguments.json)))
    print(f"wrote {arguments.json} and {arguments.table}")
    for miss in data["misses"]:
        print(f"missed: {miss}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(cli.run("sizing.floorplan", main))
