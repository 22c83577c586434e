"""The common-centroid pair and the current mirror: a MOS array inside its own guard ring."""

import klayout.db as db

from .. import tech
from ..devices.primitive import Primitive
from ..tech import rule_nm
from .guard_ring import GuardRing
from .mos_array import MosArray, MosArrayError, common_centroid


class Ringed(Primitive):
    """A MosArray and the guard ring around it, which is the array's bulk contact (port b)."""

    kind = "ringed"

    def __init__(self, device, w, l, rows, nets, fingers=2, kit=tech.KIT):
        self.array = MosArray(device, w, l, rows, nets, fingers=fingers, kit=kit)
        self.ring_kind = "well" if self.array.pmos else "substrate"
        self.ring = GuardRing.around(self.ring_kind, self.array.shapes, kit=kit)
        super().__init__()
        for part in (self.array, self.ring):
            for key, boxes in part.shapes.items():
                self.shapes.setdefault(key, []).extend(boxes)
        self.ports = {net: box for net, box in self.array.ports.items()}
        self.ports["b"] = self.ring.ports["ring"]

    @property
    def name(self):
        return f"{self.kind}_{self.array.name.removeprefix('array_')}"

    @property
    def gate_area_um2(self):
        return self.array.gate_area_um2

    @property
    def device_area_um2(self):
        return self.gate_area_um2

    def centroids(self):
        return self.array.centroids()

    def instances(self, prefix, nets):
        """Netlist lines with the structure's ports renamed by `nets`, which must name b."""
        return self.array.instances(prefix, nets["b"], rename=nets)


class DiffPair(Ringed):
    """Devices A and B of m units each, ABBA along every row and every other row swapped."""

    kind = "pair"
    NETS = {"A": {"d": "da", "g": "ga"}, "B": {"d": "db", "g": "gb"}}

    def __init__(self, device, w, l, m, rows=1, fingers=2, kit=tech.KIT):
        if isinstance(m, bool) or not isinstance(m, int) or m < 1:
            raise MosArrayError(f"m must be a whole number of units per device, not {m!r}")
        if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1 or m % rows:
            raise MosArrayError(f"rows = {rows!r} must be a whole number that divides m = {m}")
        per_row = m // rows
        pattern = "".join("A" if index % 4 in (0, 3) else "B" for index in range(2 * per_row))
        swapped = pattern.translate(str.maketrans("AB", "BA"))
        order = [pattern if row % 2 == 0 else swapped for row in range(rows)]
        if not common_centroid(order):
            raise MosArrayError(f"m = {m} in {rows} row(s) gives {'/'.join(order)}, whose centroids do not "
                                f"coincide; use an even count per row or an even row count")
        self.m = m
        super().__init__(device, w, l, order, self.NETS, fingers, kit)


class Mirror(Ringed):
    """Reference R and output O of equal units, 1 : n by unit count, R in the middle of the row.

    The reference is diode-connected, and the source is tied to the ring, because a mirror's
    source is the rail that its bulk sits on.
    """

    kind = "mirror"
    NETS = {"R": {"d": "dref", "g": "dref"}, "O": {"d": "dout", "g": "dref"}}

    def __init__(self, device, w, l, n, fingers=2, kit=tech.KIT):
        if isinstance(n, bool) or not isinstance(n, int) or n < 1:
            raise MosArrayError(f"n must be a whole number of output units, not {n!r}")
        self.n = n
        super().__init__(device, w, l, ["O" * (n // 2) + "R" + "O" * (n - n // 2)], self.NETS, fingers, kit)
        self._tie_source()

    def _tie_source(self):
        via, via_m1 = rule_nm("V1.a"), rule_nm("V1.c")
        bus = self.ports["s"]
        sides = [box for box in self.ring.shapes["metal1"] if box.height() > box.width()]
        for side in sides:
            x = side.center().x - via // 2
            if not (side.left + via_m1 <= x and x + via + via_m1 <= side.right):
                raise MosArrayError(f"the ring's Metal1 side {side} is too narrow for a Via1")
            bus.left, bus.right = min(bus.left, x - rule_nm("M2.c1")), max(bus.right, x + via + rule_nm("M2.c1"))
            y = bus.center().y - via // 2
            self._add("via1", db.Box(x, y, x + via, y + via))

    def instances(self, prefix, nets):
        return super().instances(prefix, {**nets, "s": nets["b"]})
