"""First drafts of a 1:8 MIM array of 5 um units, written into build/mim_probe/ for the probe."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from bellow import layout as placing
from bellow.devices.cmim import Cmim
from bellow.devices.primitive import Primitive
from bellow.netlist import Instance, Subckt, deck, um
from bellow.structures.mim_array import MimArray
from bellow.tech import rule_nm

ROWS = ["BBB", "BAB", "BBB"]
SIZE_UM = 5.0

# Room for a TopMetal1 wire between two top plates, each at TM1.b, for the escape of A
CHANNEL_NM = 4600
LEAD_NM = 2000


class SharedBottom(Primitive):
    """The other way round: one Metal5 plate under every unit, a TopMetal1 plate per unit.

    The B plates are joined by TopMetal1 straps around A, left open between the two right-hand B units,
    where the wire of A runs out along the channel above it.
    """

    name = "shared_bottom_draft"

    def __init__(self):
        super().__init__()
        self.unit = Cmim(SIZE_UM, SIZE_UM)
        size = self.unit.w
        pitch = size + CHANNEL_NM
        plate, = self.unit.shapes["topmetal1"]
        width = rule_nm("TM1.a")
        plates = {}
        for row in range(3):
            for column in range(3):
                x, y = column * pitch, row * pitch
                for key in ("mim", "vmim"):
                    for box in self.unit.shapes[key]:
                        self._add(key, box.moved(x, y))
                plates[column, row] = self._add("topmetal1", plate.moved(x, y))
        mims = db.Region(self.shapes["mim"]).bbox()
        self.ports["common"] = self._add("metal5", mims.enlarged(rule_nm("MIM.c"), rule_nm("MIM.c")))

        # Straps between neighbouring B plates, across the middle of their facing edges
        ring = [(0, 0), (1, 0), (2, 0), (2, 1)], [(2, 2), (1, 2), (0, 2), (0, 1), (0, 0)]
        for chain in ring:
            for first, second in zip(chain, chain[1:]):
                a, b = plates[first], plates[second]
                if a.center().y == b.center().y:
                    y = a.center().y - width // 2
                    self._add("topmetal1", db.Box(min(a.right, b.right) - 1, y, max(a.left, b.left) + 1, y + width))
                else:
                    x = a.center().x - width // 2
                    self._add("topmetal1", db.Box(x, min(a.top, b.top) - 1, x + width, max(a.bottom, b.bottom) + 1))
        self.ports["b"] = plates[0, 0]

        # A up into the channel, then right and out of the plate
        centre = plates[1, 1]
        middle = pitch + size + CHANNEL_NM // 2
        x = centre.center().x - width // 2
        self._add("topmetal1", db.Box(x, centre.top - 1, x + width, middle + width // 2))
        end = self.ports["common"].right + LEAD_NM
        self.ports["a"] = self._add("topmetal1", db.Box(x, middle - width // 2, end, middle + width // 2))

    def instances(self, prefix, nets):
        size = {"w": um(self.unit.w), "l": um(self.unit.l)}
        lines = [Instance(f"{prefix}A1", [nets["a"], nets["common"]], "cap_cmim", size)]
        lines += [Instance(f"{prefix}B{index}", [nets["b"], nets["common"]], "cap_cmim", size) for index in range(1, 9)]
        return lines


def cell(name, structure, ports, metals):
    layout = placing.new_layout()
    top = layout.create_cell(name)
    placed = placing.place(top, structure, 0, 0)
    for port, metal in metals.items():
        box = placed[port]
        if metal == "metal5" and port == "common":
            box = db.Box(box.left, box.bottom, box.left + rule_nm("MIM.c"), box.top)
        placing.label(top, metal, box, port)
    subckt = Subckt(name, ports)
    for instance in structure.instances("X", {port: port for port in ports}):
        subckt.add(instance)
    return layout, subckt


def drafts():
    common_top = {"a": "metal3", "b": "metal3", "common": "topmetal1"}
    yield cell("mim_probe_top_ring", MimArray(SIZE_UM, SIZE_UM, ROWS), ["a", "b", "common", "dummy"],
               {**common_top, "dummy": "metal5"})
    yield cell("mim_probe_top_bare", MimArray(SIZE_UM, SIZE_UM, ROWS, dummies=False), ["a", "b", "common"], common_top)
    yield cell("mim_probe_bottom", SharedBottom(), ["a", "b", "common"],
               {"a": "topmetal1", "b": "topmetal1", "common": "metal5"})


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the MIM array drafts of the probe")
    parser.add_argument("--out", type=Path, default=Path("build/mim_probe"))
    args = parser.parse_args(argv)
    for layout, subckt in drafts():
        placing.write_gds(layout, args.out / "gds" / f"{subckt.name}.gds")
        netlist = args.out / "netlist" / f"{subckt.name}.spice"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text(deck(f"{subckt.name}, written by sizing/probes/mim_array/drafts.py", [subckt]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
