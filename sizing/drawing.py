"""Sub-block sheets, symbols and the top sheet of wur_fe, placed from the sizing's device lines."""

import argparse
from collections import Counter

from bellow import xschem

from . import bias, command, distribution, frontend, powerup, rth, slicer
from .schematic import (GROUND, KIT_SYMBOLS, NOTE, SHEETS, Block, SchematicError, instance_name, labels,
                        sheet_groups, tally)

# Grid of a sheet, in xschem units
DEVICE_STEP = 280
ROW = 260
SECTION_GAP = 120
TITLE_ABOVE = 120
PORT_COLUMN = 500


def body(lines):
    """The lines of a subcircuit between its .subckt and .ends."""
    return [line for line in lines if line.strip() and not line.lstrip().lower().startswith((".subckt", ".ends"))]


def sections_of(lines, *titles):
    """The sections of lines whose comment titles are named, each with its comment."""
    picked, keep = [], False
    for line in lines:
        if line.startswith("*"):
            keep = line.lstrip("* ").strip() in titles
        if keep:
            picked.append(line)
    if not picked:
        raise SchematicError(f"no section {', '.join(titles)} in the lines given")
    return picked


def used(lines, *nets):
    """The nets named that some device line reaches, in the order named."""
    words = set(" ".join(line for line in lines if not line.startswith("*")).split())
    return tuple(net for net in nets if net in words)


def blocks(chain=None, unit_a=None):
    """Every sub-block of the front end, with its lines and the sides of its symbol's pins."""
    chain = chain or frontend.read_chain()
    unit_a = unit_a or frontend.unit_current()
    units = chain["mim_units"]
    caps = frontend.capacitor_lines
    core = bias.circuit_lines()
    ota = {stage: body(frontend.ota(stage, chain, unit_a)) for stage in (1, 2)}
    slicer_text = [line for line in slicer.netlist_text().splitlines() if not line.startswith("*")]
    switches = []
    for bypass in powerup.BYPASSES:
        stage = bypass["stage"]
        switches += [f"* {bypass['name']} bypass",
                     *powerup.switch_lines(f"sw{bypass['name']}", bypass["a"], bypass["b"], f"hold{stage}",
                                           f"release{stage}", bypass["kind"])]
    hold = tuple(f"hold{stage}" for stage in range(1, powerup.STAGES + 1))
    release = tuple(f"release{stage}" for stage in range(1, powerup.STAGES + 1))

    def resistor(name, extra=(), rename=None):
        lines = [*body(frontend.resistor(name)), *extra]
        return Block(f"fe_{name.lower()}", f"controlled resistor {name}", lines, left=("a", "pot"), right=("b",),
                     top=used(lines, "vdd", "vnn", "vpp"), rename=rename or {})

    return [
        Block("fe_bias", "bias core, start-up and RB", sections_of(core, "core", "start-up"),
              right=("vp", "vn", "hold")),
        Block("fe_replicas", "vref and vbd replicas", sections_of(core, "replicas"),
              left=("vp",), right=("vref", "vbd")),
        Block("fe_distribution", "nanoampere lines", distribution.nano_lines(),
              left=("vp", "hold"), right=("vnn", "vpp")),
        Block("fe_detector", "detector, sink and Cc", ["* coupling", *caps(chain, "Cc"), "* detector and sink",
                                                       *body(frontend.detector(chain, unit_a))],
              left=("rf",), right=("gate", "vdet"), top=("vdd", "vp")),
        resistor("Rg"),
        resistor("Rfeed", ["* feed capacitor", *caps(chain, "Cfeed")], {"pos": "b"}),
        resistor("Rf1"),
        resistor("Rf2"),
        Block("fe_stage1", "stage 1 with Cin1 and Cf1",
              ["* input and feedback", *caps(chain, "Cin1"), *caps(chain, "Cf1"), "* OTA", *ota[1]],
              left=("vdet", "pos"), right=("inn1", "bb1"), top=("vdd", "vp"),
              rename={"inn": "inn1", "out": "bb1"}),
        Block("fe_stage2", "stage 2 with Cin2 and Cf2",
              ["* input and feedback", *caps(chain, "Cin2"), *caps(chain, "Cf2"), "* OTA", *ota[2]],
              left=("bb1", "pos"), right=("inn2", "bb2"), top=("vdd", "vp"),
              rename={"inn": "inn2", "out": "bb2"}),
        Block("fe_rth", "Gm-C threshold filter with Cth",
              ["* Gm-C filter", *rth.rth_lines("th", "bb2", "vth"), "* Cth", *caps(chain, "Cth")],
              left=("bb2",), right=("vth",), top=("vdd", "vp")),
        Block("fe_slicer", "slicer, its inverters and bias",
              ["* comparator and inverters", *body(slicer_text[:slicer_text.index(".ends slicer") + 1]),
               "* bias", *body(slicer_text[slicer_text.index(".ends slicer") + 1:]), *frontend.slicer_feed_lines()],
              left=("inp", "inn"), right=("dout",), top=("vdd", "vp", "vnn")),
        Block("fe_timer", "power-up timer", powerup.timer_lines("", units["u40"]),
              left=(), right=(*hold, *release), top=("vdd", "vp", "vn")),
        Block("fe_settle", "settle buffers",
              ["* enable", *powerup.enable_lines("late"),
               "* vref buffer",
               *powerup.buffer_lines("bufref", "vref", "vrefbuffered", "bufferenable", "latebar", "pmos"),
               "* vbd buffer",
               *powerup.buffer_lines("bufbd", "vbd", "vbdbuffered", "bufferenable", "latebar", "nmos")],
              left=("vref", "vbd", "hold1", "release1"), right=("vrefbuffered", "vbdbuffered"),
              top=("vdd", "vp", "vn")),
        Block("fe_switches", "bypass switches", switches,
              left=used(switches, *hold, *release, "vrefbuffered", "vbdbuffered"),
              right=("gate", "pos", "inn1", "bb1", "inn2", "bb2", "vth")),
    ]


def draw_block(block, folder=SHEETS):
    """The block's sheet and symbol. Each section is a column band of its own, left to right in the
    order of the sizing's lines, with PMOS in the top row, resistors and capacitors in the middle and
    NMOS in the bottom row."""
    drawn = sheet_groups(block)
    sheet = xschem.Sheet()
    rows = {"sg13_lv_pmos": 0, "rppd": 1, "cap_cmim": 1, "sg13_lv_nmos": 2}
    left = 0
    for title, groups in drawn:
        placed = {row: [item for item in groups if rows[item.kind] == row] for row in (0, 1, 2)}
        width = max(len(items) for items in placed.values())
        if title:
            sheet.text(left, -TITLE_ABOVE, title, 0.6)
        for row, items in placed.items():
            for index, item in enumerate(items):
                params = {"name": instance_name(item), **symbol_params(item)}
                nets = {pin: net for pin, net in labels(item, item.stem).items() if pin != "body"}
                sheet.device(KIT_SYMBOLS[item.kind], left + index * DEVICE_STEP + DEVICE_STEP // 2, row * ROW,
                             params, nets)
        left += width * DEVICE_STEP + SECTION_GAP
    for index, port in enumerate(block.left):
        sheet.port(port, "ipin", -PORT_COLUMN, index * 40)
    for index, port in enumerate((*block.right, *block.top, *block.bottom)):
        sheet.port(port, "opin" if port in block.right else "iopin", -PORT_COLUMN + 140, index * 40)
    write_symbol(folder / f"{block.name}.sym", block)
    sheet.write(folder / f"{block.name}.sch", NOTE)


def write_symbol(path, block):
    """Inputs on the left, outputs on the right, supply and bias lines on top, vss below."""
    xschem.write_symbol(path, [(pin, "in") for pin in block.left], [(pin, "out") for pin in block.right],
                        [(pin, "inout") for pin in block.top], [(pin, "inout") for pin in block.bottom],
                        block.name)


def symbol_params(item):
    params = dict(item.params)
    if item.kind == "rppd":
        params = {"w": params["w"], "l": params["l"], "model": "rppd", "body": GROUND, "b": "0", "m": "1",
                  "spiceprefix": "X"}
    elif item.kind == "cap_cmim":
        params = {"model": "cap_cmim", "w": params["w"], "l": params["l"], "m": "1", "spiceprefix": "X"}
    else:
        params = {"w": params["w"], "l": params["l"], "ng": params.get("ng", "1"), "m": "1", "model": item.kind,
                  "spiceprefix": "X"}
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.schematic", description=__doc__)
    parser.parse_args(argv)
    all_blocks = blocks()
    for block in all_blocks:
        draw_block(block)
    draw_top(all_blocks)
    return 0


# Top sheet: the signal path in the middle row from left to right, the controlled resistors above it,
# bias on the left and the power-up parts below
TOP_COLUMN = 700
TOP_ROW = 600
TOP_PORTS = {"vdd": "iopin", "vss": "iopin", "rf": "ipin", "dout": "opin"}
PLACES = {
    "fe_bias": (0, 0), "fe_replicas": (0, 1), "fe_distribution": (0, 2),
    "fe_rg": (1, 0), "fe_detector": (1, 1),
    "fe_rfeed": (2, -1), "fe_rf1": (2, 0), "fe_stage1": (2, 1),
    "fe_rf2": (3, 0), "fe_stage2": (3, 1),
    "fe_rth": (4, 0), "fe_slicer": (4, 1),
    "fe_timer": (1, 2), "fe_settle": (2, 2), "fe_switches": (3, 2),
}
CONNECTIONS = {
    "fe_rg": {"a": "vbd", "b": "gate", "pot": "vbd"},
    "fe_rfeed": {"a": "vref", "b": "pos", "pot": "vref"},
    "fe_rf1": {"a": "inn1", "b": "bb1", "pot": "vref"},
    "fe_rf2": {"a": "inn2", "b": "bb2", "pot": "vref"},
    "fe_slicer": {"inp": "bb2", "inn": "vth"},
}


def draw_top(all_blocks, folder=SHEETS):
    sheet = xschem.Sheet()
    for block in all_blocks:
        column, row = PLACES[block.name]
        nets = {pin: CONNECTIONS.get(block.name, {}).get(pin, pin) for pin in block.ports}
        sheet.device(f"wur_fe/{block.name}.sym", column * TOP_COLUMN, row * TOP_ROW,
                     {"name": f"x{block.name.removeprefix('fe_')}"}, nets)
    for index, (port, kind) in enumerate(TOP_PORTS.items()):
        sheet.port(port, kind, -TOP_COLUMN // 2, -TOP_ROW + index * 40)
    write_symbol(folder / "wur_fe.sym", Block("wur_fe", "wake-up front end", [], left=("rf",), right=("dout",)))
    sheet.write(folder / "wur_fe.sch", NOTE)


# The drawn netlist against the sizing

CAP_BLOCKS = {"Cc": "fe_detector", "Cin1": "fe_stage1", "Cf1": "fe_stage1", "Cin2": "fe_stage2",
              "Cf2": "fe_stage2", "Cfeed": "fe_rfeed", "Cth": "fe_rth", "Cbp": "fe_slicer", "Cbn": "fe_slicer",
              "Ct1": "fe_timer", "Ct2": "fe_timer", "Ct3": "fe_timer", "Ct4": "fe_timer"}


def part_size(kind, part):
    return kind, round(part["w_um"] * part["fingers"] * part["units"], 4), round(part["l_um"], 4), \
        part["fingers"] * part["units"]


def chain_misses(netlist, path=frontend.CHAIN_JSON, bias_path=frontend.BIAS_JSON):
    """How a read netlist differs from the devices, currents and capacitors of sizing/wur_fe.json.

    The detector, the stage pairs and mirrors are single devices of the file's size, the tails and the
    detector sink whole bias units, and every capacitor its units of the file's plate size.
    """
    data = command.read_json(path, SchematicError)
    unit_a = frontend.unit_current(bias_path)
    devices, currents = data["devices"], data["currents_tt_a"]
    unit = ("sg13_lv_pmos", round(bias.MIRROR_PMOS["w_um"], 4), round(bias.MIRROR_PMOS["l_um"], 4), 1)
    expected = {
        "fe_detector": Counter({part_size("sg13_lv_nmos", devices["MD"]): 1,
                                part_size("sg13_lv_nmos", devices["MS"]):
                                    frontend.SINK_SERIES * (frontend.unit_count(currents["detector"], unit_a) + 1)}),
    }
    for stage in (1, 2):
        expected[f"fe_stage{stage}"] = Counter({
            part_size("sg13_lv_pmos", devices[f"M{stage}P"]): 2,
            part_size("sg13_lv_nmos", devices[f"M{stage}N"]): 2,
            unit: frontend.unit_count(currents[f"stage{stage}_tail"], unit_a)})
    for name, block in CAP_BLOCKS.items():
        cap = data["caps"][name]
        key = ("cap_cmim", round(cap["w_um"], 4), round(cap["l_um"], 4), 1)
        expected.setdefault(block, Counter())[key] += cap["units"]
    misses = []
    for block, sizes in expected.items():
        have = tally(netlist.get(block, []))
        for key, count in sizes.items():
            if have.get(key, 0) != count:
                misses.append(f"{block}: {key} drawn {have.get(key, 0)} times, wur_fe.json gives {count}")
    return misses
