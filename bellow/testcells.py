"""Test cells: each primitive at several sizes, ports labelled, with its generated netlist."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import cli
from . import layout as placing
from . import tech
from .devices.cmim import Cmim
from .devices.mos import Mos
from .devices.rppd import Rppd
from .devices.tap import Tap
from .errors import Refusal
from .netlist import Subckt, deck
from .structures.matched import DiffPair, Mirror, Ringed
from .structures.mim_array import MimArray
from .structures.mos_string import MosString
from .structures.guard_ring import GuardRing
from .structures.res_array import ResArray

GAP_NM = 1000

# (w per finger um, l um, nf, gate contacts)
MOS_SIZES = [
    (0.15, 0.13, 1, "top"),
    (0.15, 10.0, 1, "top"),
    (1.0, 0.5, 2, "top"),
    (2.0, 0.13, 8, "both"),
]

# Sizes at the edges of each drawing case, for drc and lvs only
MOS_SWEEP = [
    (0.15, 0.13, 2, "top"),
    (0.155, 0.135, 3, "top"),
    (0.295, 0.13, 1, "top"),
    (0.3, 0.13, 2, "top"),
    (0.305, 0.2, 1, "top"),
    (0.5, 0.13, 3, "top"),
    (0.735, 0.13, 2, "top"),
    (0.74, 0.13, 1, "both"),
    (0.74, 0.13, 2, "both"),
    (0.98, 1.0, 3, "both"),
    (1.5, 0.13, 1, "top"),
    (10.0, 0.13, 2, "top"),
    (10.0, 10.0, 1, "both"),
    (0.15, 0.2, 4, "top"),
]

# Lone taps at the edges of the contact array and pSD area cases, in the sweep cells (w, h um)
TAP_SWEEP = [(0.3, 0.41), (0.41, 0.3), (1.0, 0.3), (1.7, 1.7), (1.74, 1.74), (4.0, 0.62)]
TAP_DROP_NM = 2000

# (w um, l um): least area, square, long
CMIM_SIZES = [
    (1.14, 1.145),
    (10.0, 10.0),
    (2.0, 20.0),
]
# Wider than Magic's coupling halo of 8 um, so that no capacitance between two capacitors is extracted
CMIM_GAP_NM = 10000


def mos_cell(name, device, bulk, sizes=MOS_SIZES, taps=()):
    """A row of devices whose bulk taps are joined by one Metal1 rail, and lone taps hung under it."""
    layout = placing.new_layout()
    top = layout.create_cell(name)
    subckt = Subckt(name, [f"{port}{index}" for index in range(1, len(sizes) + 1) for port in "dgs"] + [bulk])
    x = 0
    rail = db.Box()
    for index, (w, l, nf, gate) in enumerate(sizes, start=1):
        mos = Mos(device, w, l, nf=nf, gate=gate)
        box = mos.bbox()
        ports = placing.place(top, mos, x - box.left, -mos.ports["b"].bottom)
        for port in "dgs":
            placing.label(top, placing.metal_of(mos, port), ports[port], f"{port}{index}")
        rail += ports["b"]
        subckt.add(mos.instance(f"XM{index}", f"d{index}", f"g{index}", f"s{index}", bulk))
        x += box.width() + GAP_NM
    metal1 = layout.layer(*tech.layer("metal1"))
    x = rail.left
    for w, h in taps:
        tap = Tap("well" if device == "sg13_lv_pmos" else "substrate", w, h)
        box = tap.bbox()
        port = placing.place(top, tap, x - box.left, rail.bottom - TAP_DROP_NM - tap.ports["tap"].top)["tap"]
        top.shapes(metal1).insert(db.Box(port.left, port.bottom, port.left + tech.rule_nm("M1.a"), rail.bottom))
        x += box.width() + GAP_NM
    top.shapes(metal1).insert(rail)
    placing.label(top, "metal1", db.Box(rail.left, rail.bottom, rail.left + 1000, rail.top), bulk)
    return layout, subckt


# (w um, l um, segments): short, long, and two folded in Metal1, an even and an odd count
RPPD_SIZES = [
    (0.5, 0.5, 1),
    (0.5, 20.0, 1),
    (0.5, 10.0, 4),
    (1.0, 4.0, 3),
]

# Widths around one and two head contacts and off the 10 nm grid, for drc and lvs only
RPPD_SWEEP = [
    (0.505, 0.5, 2),
    (0.635, 0.505, 2),
    (0.64, 1.0, 5),
    (2.0, 0.5, 6),
    (10.0, 2.0, 2),
]


def rppd_cell(name, sizes=RPPD_SIZES):
    """A row of resistors, bodies level, and one substrate tap under them as vss."""
    layout = placing.new_layout()
    top = layout.create_cell(name)
    subckt = Subckt(name, [f"{port}{index}" for index in range(1, len(sizes) + 1) for port in "ab"] + ["vss"])
    x = 0
    lowest = 0
    for index, (w, l, segments) in enumerate(sizes, start=1):
        resistor = Rppd(w, l, segments)
        box = resistor.bbox()
        ports = placing.place(top, resistor, x - box.left, 0)
        for port in "ab":
            placing.label(top, "metal1", ports[port], f"{port}{index}")
        for instance in resistor.instances(f"XR{index}", f"a{index}", f"b{index}", "vss"):
            subckt.add(instance)
        x += box.width() + GAP_NM
        lowest = min(lowest, box.bottom)

    # The tap keeps GAP_NM from every EXTBlock, which EXTB.c wants 0.31 um from its pSD
    tap = Tap("substrate", 2.0, 0.3)
    box = tap.bbox()
    port = placing.place(top, tap, -box.left, lowest - GAP_NM - box.top)["tap"]
    placing.label(top, "metal1", port, "vss")
    return layout, subckt


def cmim_cell(name, sizes=CMIM_SIZES):
    """A row of capacitors on their own nets, bottom plates level."""
    layout = placing.new_layout()
    top = layout.create_cell(name)
    subckt = Subckt(name, [f"{port}{index}" for index in range(1, len(sizes) + 1) for port in ("top", "bottom")])
    x = 0
    for index, (w, l) in enumerate(sizes, start=1):
        cap = Cmim(w, l)
        box = cap.bbox()
        ports = placing.place(top, cap, x - box.left, -box.bottom)
        placing.label(top, "topmetal1", ports["top"], f"top{index}")
        # The bottom label sits on the Metal5 ring left of the MIM, where no MIM lies over it
        plate = ports["bottom"]
        ring = db.Box(plate.left, plate.bottom, plate.left + tech.rule_nm("MIM.c"), plate.top)
        placing.label(top, "metal5", ring, f"bottom{index}")
        subckt.add(cap.instance(f"XC{index}", f"top{index}", f"bottom{index}"))
        x += box.width() + CMIM_GAP_NM
    return layout, subckt


def structure_cell(name, ports, parts, gap=GAP_NM):
    """Structures side by side, each port labelled on its metal under the net that `parts` gives it."""
    layout = placing.new_layout()
    top = layout.create_cell(name)
    subckt = Subckt(name, ports)
    x = 0
    labelled = set()
    for index, (structure, nets) in enumerate(parts, start=1):
        box = structure.bbox()
        placed = placing.place(top, structure, x - box.left, -box.bottom)
        for port, net in nets.items():
            if port in placed and net not in labelled:
                placing.label(top, placing.metal_of(structure, port), placed[port], net)
                labelled.add(net)
        for instance in structure.instances(f"X{index}", nets):
            subckt.add(instance)
        x += box.width() + gap
    return layout, subckt


def letter_nets(letters):
    return {letter: {"d": f"d{letter.lower()}", "g": f"g{letter.lower()}"} for letter in letters}


def own_nets(structure, index, bulk):
    return {**{net: f"{net}{index}" for net in structure.array.ports}, "b": bulk}


def mos_array_cell(name):
    """Two arrays in their rings: four NMOS devices over two rows, and one PMOS row of 4-finger units."""
    arrays = [(Ringed("sg13_lv_nmos", 1.0, 0.5, ["ABCD", "DCBA"], letter_nets("ABCD"), 2, tech.KIT), "vss"),
              (Ringed("sg13_lv_pmos", 0.5, 0.13, ["AB"], letter_nets("AB"), 4, tech.KIT), "vnw")]
    parts = [(array, own_nets(array, index, bulk)) for index, (array, bulk) in enumerate(arrays, start=1)]
    ports = [net for _, nets in parts for net in nets.values()]
    return structure_cell(name, ports, parts)


def diff_pair_cell(name):
    """An NMOS pair of 4 units a side in two rows, and a PMOS pair of 2 units a side in one row."""
    pairs = [(DiffPair("sg13_lv_nmos", 2.0, 1.0, 4, rows=2), "vss"), (DiffPair("sg13_lv_pmos", 1.0, 0.5, 2), "vnw")]
    parts = [(pair, own_nets(pair, index, bulk)) for index, (pair, bulk) in enumerate(pairs, start=1)]
    ports = [nets[port] for _, nets in parts for port in ("da", "db", "ga", "gb", "s", "b")]
    return structure_cell(name, ports, parts)


def mirror_cell(name):
    """NMOS and PMOS mirrors of ratio 1:4, sources on their rings (vss and vdd)."""
    mirrors = [(Mirror("sg13_lv_nmos", 1.0, 2.0, 4), "vss"), (Mirror("sg13_lv_pmos", 1.0, 2.0, 4), "vdd")]
    parts = [(mirror, {**own_nets(mirror, index, bulk), "s": bulk})
             for index, (mirror, bulk) in enumerate(mirrors, start=1)]
    ports = [nets[port] for _, nets in parts for port in ("dref", "dout", "b")]
    return structure_cell(name, ports, parts)


# (w um, l um, dummy ring) of the 1:8 arrays, units well above the least MIM
MIM_ARRAY_SIZES = [(5.0, 5.0, True), (10.0, 10.0, False)]
MIM_ARRAY_ROWS = ["BBB", "BAB", "BBB"]


def mim_array_cell(name):
    """Two 1:8 arrays, A in the centre, 10 um apart like the tc_cmim capacitors; the first with its dummy ring."""
    arrays = [MimArray(w, l, MIM_ARRAY_ROWS, dummies=ring) for w, l, ring in MIM_ARRAY_SIZES]
    parts = [(array, {"a": f"a{index}", "b": f"b{index}", "common": f"c{index}", "dummy": f"dum{index}"})
             for index, array in enumerate(arrays, start=1)]
    ports = [nets[port] for array, nets in parts for port in ("a", "b", "common", "dummy") if port in array.ports]
    return structure_cell(name, ports, parts, CMIM_GAP_NM)


# (device, w per finger um, l um, nf, gate contacts): a small and a wide NMOS, then a PMOS
RING_SIZES = [
    ("sg13_lv_nmos", 0.3, 0.13, 1, "top"),
    ("sg13_lv_nmos", 2.0, 0.13, 8, "both"),
    ("sg13_lv_pmos", 1.0, 0.5, 2, "top"),
]


def ring_cell(name, sizes=RING_SIZES):
    """Devices without taps, each in its own guard ring, substrate rings joined in Metal1 as vss."""
    layout = placing.new_layout()
    top = layout.create_cell(name)
    subckt = Subckt(name, [f"{port}{index}" for index in range(1, len(sizes) + 1) for port in "dgs"] + ["vss", "vnw"])
    metal1 = layout.layer(*tech.layer("metal1"))
    x = 0
    substrate_rings = []
    for index, (device, w, l, nf, gate) in enumerate(sizes, start=1):
        mos = Mos(device, w, l, nf=nf, gate=gate, tap=False)
        kind = "well" if mos.pmos else "substrate"
        ring = GuardRing.around(kind, mos.shapes)
        box = ring.bbox()
        dx, dy = x - box.left, -box.bottom
        ports = placing.place(top, mos, dx, dy)
        for port in "dgs":
            placing.label(top, placing.metal_of(mos, port), ports[port], f"{port}{index}")
        ring_port = placing.place(top, ring, dx, dy)["ring"]
        bulk = "vnw" if mos.pmos else "vss"
        if mos.pmos:
            placing.label(top, "metal1", ring_port, bulk)
        else:
            substrate_rings.append(ring_port)
        subckt.add(mos.instance(f"XM{index}", f"d{index}", f"g{index}", f"s{index}", bulk))
        x += box.width() + GAP_NM

    # The substrate rings share one label, so a Metal1 bar joins their bottom sides
    for left, right in zip(substrate_rings, substrate_rings[1:]):
        top.shapes(metal1).insert(db.Box(left.right, left.bottom, right.left, left.top))
    placing.label(top, "metal1", substrate_rings[0], "vss")
    return layout, subckt


# (w um, l um) of the 1:4 resistor arrays: a narrow and a wide unit of a few kOhm each
RES_ARRAY_SIZES = [(0.5, 10.0), (1.0, 10.0)]


def res_array_cell(name, sizes=RES_ARRAY_SIZES):
    """1:4 resistor arrays in their substrate rings, the rings joined in Metal1 as vss."""
    layout = placing.new_layout()
    top = layout.create_cell(name)
    ports = [f"{port}{index}" for index in range(1, len(sizes) + 1) for port in ("aa", "ab", "ba", "bb")]
    subckt = Subckt(name, ports + ["vss"])
    metal1 = layout.layer(*tech.layer("metal1"))
    x = 0
    rings = []
    for index, (w, l) in enumerate(sizes, start=1):
        array = ResArray(w, l, ratio=(1, 4))
        box = array.bbox()
        placed = placing.place(top, array, x - box.left, -box.bottom)
        nets = {port: f"{port}{index}" for port in ("aa", "ab", "ba", "bb")}
        for port, net in nets.items():
            placing.label(top, placing.metal_of(array, port), placed[port], net)
        for instance in array.instances(f"X{index}", {**nets, "bulk": "vss"}):
            subckt.add(instance)
        rings.append(placed["bulk"])
        x += box.width() + GAP_NM

    for left, right in zip(rings, rings[1:]):
        top.shapes(metal1).insert(db.Box(left.right, left.bottom, right.left, left.top))
    placing.label(top, "metal1", rings[0], "vss")
    return layout, subckt


def mos_string_cell(name):
    """An NMOS string of four 0.15/10 um elements on one gate, PMOS strings of three 0.15/5 um and 1/0.13 um on two.

    The short string has heads wider than its gates, which sets the gate spacing.
    """
    strings = [(MosString("sg13_lv_nmos", 0.15, 10.0, 4), {"a": "a1", "b": "b1", "g": "g1", "sub": "vss"}),
               (MosString("sg13_lv_pmos", 0.15, 5.0, 3, gates=["ga", "gb", "ga"]),
                {"a": "a2", "b": "b2", "ga": "g2a", "gb": "g2b", "w": "w2"}),
               (MosString("sg13_lv_pmos", 1.0, 0.13, 3, gates=["ga", "gb", "gb"]),
                {"a": "a3", "b": "b3", "ga": "g3a", "gb": "g3b", "w": "w3"})]
    ports = [net for _, nets in strings for net in nets.values()]
    # The PMOS wells are on different nets
    return structure_cell(name, ports, strings, tech.rule_nm("NW.b1"))


CELLS = {
    "tc_nmos": lambda: mos_cell("tc_nmos", "sg13_lv_nmos", "vss"),
    "tc_pmos": lambda: mos_cell("tc_pmos", "sg13_lv_pmos", "vnw"),
    "tc_nmos_sweep": lambda: mos_cell("tc_nmos_sweep", "sg13_lv_nmos", "vss", MOS_SWEEP, TAP_SWEEP),
    "tc_pmos_sweep": lambda: mos_cell("tc_pmos_sweep", "sg13_lv_pmos", "vnw", MOS_SWEEP, TAP_SWEEP),
    "tc_rppd": lambda: rppd_cell("tc_rppd"),
    "tc_rppd_sweep": lambda: rppd_cell("tc_rppd_sweep", RPPD_SWEEP),
    "tc_cmim": lambda: cmim_cell("tc_cmim"),
    "tc_mos_array": lambda: mos_array_cell("tc_mos_array"),
    "tc_diff_pair": lambda: diff_pair_cell("tc_diff_pair"),
    "tc_mirror": lambda: mirror_cell("tc_mirror"),
    "tc_guard_ring": lambda: ring_cell("tc_guard_ring"),
    "tc_res_array": lambda: res_array_cell("tc_res_array"),
    "tc_mim_array": lambda: mim_array_cell("tc_mim_array"),
    "tc_mos_string": lambda: mos_string_cell("tc_mos_string"),
}


def build(name, folder):
    layout, subckt = CELLS[name]()
    placing.write_gds(layout, folder / "gds" / f"{name}.gds")
    netlist = folder / "netlist" / f"{name}.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(deck(f"{name}, written by bellow.testcells", [subckt]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="write test cell layouts and netlists")
    parser.add_argument("--out", type=Path, default=Path("build"))
    parser.add_argument("cells", nargs="*", default=sorted(CELLS))
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        raise Refusal(f"unknown test cells {unknown}; known: {sorted(CELLS)}")
    for name in args.cells:
        build(name, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(cli.run("bellow.testcells", main))
