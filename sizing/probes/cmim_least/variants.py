"""Layout variants of the least cap_cmim (1.14 x 1.145 um), written into build/cmim_least/."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

from bellow import layout as placing
from bellow.devices.cmim import Cmim
from bellow.netlist import Subckt, deck
from bellow.tech import rule_nm, snap_up

W_UM, L_UM = 1.14, 1.145

# Magic's sidehalo for this kit, the reach of every fringe term it extracts
HALO_NM = 8000

# Largest 45 degree corner cut that keeps the width across opposite cuts at TM1.a
CUT_NM = 480
PIN_MARGIN_NM = 300


class Variant(Cmim):
    """The least Cmim, with its plates changed after the product has placed them."""

    def __init__(self, kind):
        self.kind = kind
        super().__init__(W_UM, L_UM)

    @property
    def name(self):
        return f"cmim_least_{self.kind}_cap"

    def _place(self):
        super()._place()
        via = self.shapes["vmim"][0]
        top = self.ports["top"]
        enclosure = rule_nm("TV1.d")

        if self.kind == "offset":
            # Flush against the via on the left and the bottom, overhang on the right and the top
            moved = db.Box(via.left - enclosure, via.bottom - enclosure,
                           via.left - enclosure + top.width(), via.bottom - enclosure + top.height())
            self._replace("topmetal1", top, moved)
            self.ports["top"] = moved

        elif self.kind == "wide_m5":
            plate = top.enlarged(HALO_NM, HALO_NM)
            self._replace("metal5", self.ports["bottom"], plate)
            self.ports["bottom"] = plate

        elif self.kind == "octagon":
            octagon = db.Polygon([
                db.Point(top.left + CUT_NM, top.bottom), db.Point(top.right - CUT_NM, top.bottom),
                db.Point(top.right, top.bottom + CUT_NM), db.Point(top.right, top.top - CUT_NM),
                db.Point(top.right - CUT_NM, top.top), db.Point(top.left + CUT_NM, top.top),
                db.Point(top.left, top.top - CUT_NM), db.Point(top.left, top.bottom + CUT_NM),
            ])
            self._replace("topmetal1", top, octagon)
            # Magic reads TopMetal1 pins as metal, so the pin must stay inside the octagon
            self.ports["top"] = via.enlarged(PIN_MARGIN_NM, PIN_MARGIN_NM)

        elif self.kind == "diamond":
            # The square turned by 45 degrees about the via, its edges exactly TM1.a apart
            reach = snap_up(math.ceil(rule_nm("TM1.a") / math.sqrt(2)))
            centre = via.center()
            diamond = db.Polygon([
                db.Point(centre.x - reach, centre.y), db.Point(centre.x, centre.y - reach),
                db.Point(centre.x + reach, centre.y), db.Point(centre.x, centre.y + reach),
            ])
            self._replace("topmetal1", top, diamond)
            self.ports["top"] = via.enlarged(PIN_MARGIN_NM, PIN_MARGIN_NM)

        elif self.kind != "drawn":
            raise ValueError(f"unknown variant {self.kind!r}")

    def _replace(self, key, old, new):
        self.shapes[key] = [new if shape is old else shape for shape in self.shapes[key]]


KINDS = ["drawn", "offset", "wide_m5", "diamond", "octagon"]


def cell(kind):
    name = f"cmim_least_{kind}"
    layout = placing.new_layout()
    top = layout.create_cell(name)
    cap = Variant(kind)
    plate = cap.ports["bottom"]
    ports = placing.place(top, cap, -plate.left, -plate.bottom)
    placing.label(top, "topmetal1", ports["top"], "top")
    ring = ports["bottom"]
    placing.label(top, "metal5", db.Box(ring.left, ring.bottom, ring.left + rule_nm("MIM.c"), ring.top), "bottom")
    subckt = Subckt(name, ["top", "bottom"])
    subckt.add(cap.instance("XC1", "top", "bottom"))
    return name, layout, subckt


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the least cap_cmim variants")
    parser.add_argument("--out", type=Path, default=Path("build/cmim_least"))
    args = parser.parse_args(argv)
    for kind in KINDS:
        name, layout, subckt = cell(kind)
        placing.write_gds(layout, args.out / "gds" / f"{name}.gds")
        netlist = args.out / "netlist" / f"{name}.spice"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text(deck(f"{name}, written by sizing/probes/cmim_least/variants.py", [subckt]))
        print(name, netlist)
    return 0


if __name__ == "__main__":
    sys.exit(main())
