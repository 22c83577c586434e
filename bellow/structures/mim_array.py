"""Equal cap_cmim units in a common-centroid grid under one common TopMetal1 plate."""

import klayout.db as db

from .. import tech
from ..devices.cmim import Cmim, CmimError
from ..devices.primitive import Primitive
from ..errors import Refusal
from ..netlist import NAME, Instance, um
from ..tech import rule_nm, snap_down
from .mos_array import common_centroid

# Bus row below the array, clear of the sheet edge
BUS_DROP_NM = 2000


class MimArrayError(Refusal):
    """An array that the rules, the centroid or the netlist cannot hold."""


class MimArray(Primitive):
    """Units of w by l um in the order that `rows` spells, the first row at the bottom.

    Every unit has its own Metal5 bottom plate, and one TopMetal1 sheet over them all is the common
    top plate. A device's plates are joined by Metal4 strips that run down their column under the
    plates, which shield them from the sheet, to a Metal3 bus below the array. The optional dummy
    ring has both plates on its own net and stays clear of the sheet, so it loads neither plate.

    Ports: `common` (the sheet), one bus per device named by its letter in lower case, and `dummy`
    (a corner of the ring's Metal5) when the ring is drawn.
    """

    def __init__(self, w, l, rows, dummies=True, kit=tech.KIT):
        try:
            self.unit = Cmim(w, l, kit=kit)
        except CmimError as error:
            raise MimArrayError(str(error)) from error
        if not isinstance(dummies, bool):
            raise MimArrayError(f"dummies must be True or False, not {dummies!r}")
        self.rows = self._check_rows(rows)
        self.w, self.l, self.dummies, self.kit = self.unit.w, self.unit.l, dummies, kit
        self.letters = sorted(set("".join(self.rows)))
        self.enclosure = rule_nm("MIM.c")
        self.gap = rule_nm("Mn.f")
        self.pitch = (self.w + 2 * self.enclosure + self.gap, self.l + 2 * self.enclosure + self.gap)
        self._check_columns()
        super().__init__()
        self.units = []
        self._place()

    @staticmethod
    def _check_rows(rows):
        if isinstance(rows, str) or not isinstance(rows, (list, tuple)) or not rows:
            raise MimArrayError(f"rows must be a list of strings, one letter per unit, not {rows!r}")
        for row in rows:
            if not isinstance(row, str) or not row or not row.isascii() or not row.isalpha() or not row.isupper():
                raise MimArrayError(f"rows: {row!r} is no string of capital letters, one per unit")
        if len({len(row) for row in rows}) != 1:
            raise MimArrayError(f"rows: {list(rows)} are not all of one length, so they form no grid")
        if len(set("".join(rows))) < 2:
            raise MimArrayError(f"rows: {list(rows)} hold one device, and a ratio needs two or more")
        if not common_centroid(rows):
            raise MimArrayError(f"rows: the centroids of {'/'.join(rows)} do not coincide")
        return list(rows)

    def _check_columns(self):
        most = max(len(set(column)) for column in zip(*self.rows))
        needed = most * rule_nm("Mn.a") + (most - 1) * rule_nm("Mn.b")
        if needed > self.w:
            raise MimArrayError(f"rows: a column holds {most} devices, whose Metal4 strips need {needed / 1000:g} um, "
                                f"more than the unit width w = {self.w / 1000:g} um")

    @property
    def name(self):
        ring = "_dummies" if self.dummies else ""
        return f"mim_array_w{self.w}_l{self.l}_{'_'.join(self.rows)}{ring}"

    @property
    def device_area_um2(self):
        """MIM area of the units, dummies left out."""
        return len(self.units) * self.w * self.l / 1e6

    def origin(self, column, row):
        """Lower left corner of the MIM of an active unit, in nm."""
        return column * self.pitch[0], row * self.pitch[1]

    def _place(self):
        # Units, each with its own bottom plate
        for row, letters in enumerate(self.rows):
            for column, letter in enumerate(letters):
                mim = self._unit(*self.origin(column, row))
                self._add("metal5", mim.enlarged(self.enclosure, self.enclosure))
                self.units.append((letter, mim))

        # The sheet reaches one gap past the outer plates, as it does over the gaps between units
        plates = db.Region(self.shapes["metal5"]).bbox()
        sheet = plates.enlarged(self.gap, self.gap)
        self.ports["common"] = self._add("topmetal1", sheet)
        self.dummy_units = []
        if self.dummies:
            self._ring(sheet)
        self._route(self.bbox().bottom)

    def _unit(self, x, y):
        """The MIM and its Vmim array at (x, y); a sheet or ring over it is the top plate."""
        for key in ("mim", "vmim"):
            for box in self.unit.shapes[key]:
                self._add(key, box.moved(x, y))
        return db.Box(x, y, x + self.w, y + self.l)

    def _ring(self, sheet):
        """Dummy units on one Metal5 ring and one TopMetal1 ring, joined, TM1.b clear of the sheet."""
        inner = sheet.enlarged(rule_nm("TM1.b"), rule_nm("TM1.b"))
        side = (self.w + 2 * self.enclosure, self.l + 2 * self.enclosure)
        outer = inner.enlarged(*side)
        bars = [db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
                db.Box(outer.left, inner.top, outer.right, outer.top),
                db.Box(outer.left, outer.bottom, inner.left, outer.top),
                db.Box(inner.right, outer.bottom, outer.right, outer.top)]
        for key in ("metal5", "topmetal1"):
            for bar in bars:
                self._add(key, bar)

        # Dummies in line with the active columns and rows, and one in each corner
        columns, count = len(self.rows[0]), len(self.rows)
        xs = [inner.left - self.enclosure - self.w] + [self.origin(column, 0)[0] for column in range(columns)] + \
            [inner.right + self.enclosure]
        ys = [inner.bottom - self.enclosure - self.l] + [self.origin(0, row)[1] for row in range(count)] + \
            [inner.top + self.enclosure]
        for x in xs:
            for y in ys:
                if x in (xs[0], xs[-1]) or y in (ys[0], ys[-1]):
                    self.dummy_units.append(self._unit(x, y))

        # One TopVia1 in the bottom bar, between the corner dummy and the next
        via = rule_nm("TV1.a")
        x = snap_down((xs[0] + self.w + xs[1] - via) // 2)
        y = snap_down((outer.bottom + inner.bottom - via) // 2)
        self._add("topvia1", db.Box(x, y, x + via, y + via))
        corner = db.Box(outer.left, outer.bottom, outer.left + self.enclosure, outer.bottom + self.enclosure)
        self.ports["dummy"] = self._add("metal5", corner)

    def _route(self, edge):
        strip, space = rule_nm("Mn.a"), rule_nm("Mn.b")
        via, via_metal, via_cap = rule_nm("Vn.a"), rule_nm("Vn.c"), rule_nm("Vn.c1")
        pitch = strip + space

        # One Metal3 bus per device below the array, the first letter nearest
        bus_y = {letter: edge - BUS_DROP_NM - index * pitch - strip for index, letter in enumerate(self.letters)}
        reach = {letter: [] for letter in self.letters}

        # A strip per device in every column, from its topmost unit down to its bus
        for column, places in enumerate(zip(*self.rows)):
            present = sorted(set(places))
            span = len(present) * strip + (len(present) - 1) * space
            left = snap_down(self.origin(column, 0)[0] + self.w // 2 - span // 2)
            for index, letter in enumerate(present):
                x = left + index * pitch
                rows = [row for row, other in enumerate(places) if other == letter]
                vias = []
                for row in rows:
                    y = snap_down(self.origin(column, row)[1] + self.l // 2 - via // 2)
                    vias.append(self._add("via4", db.Box(x + via_metal, y, x + via_metal + via, y + via)))
                bus = bus_y[letter]
                drop = db.Box(x + via_metal, bus + via_metal, x + via_metal + via, bus + via_metal + via)
                self._add("via3", drop)
                top = max(box.top for box in vias) + via_cap
                self._add("metal4", db.Box(x, drop.bottom - rule_nm("M4.c1"), x + strip, top))
                reach[letter].append(drop)

        # Buses, long enough for Mn.d
        least = -(-round(tech.rule("Mn.d") * 1e6) // strip)
        for letter in self.letters:
            drops = reach[letter]
            left = min(box.left for box in drops) - via_cap
            right = max(max(box.right for box in drops) + via_cap, left + tech.snap_up(least))
            self.ports[letter.lower()] = self._add("metal3", db.Box(left, bus_y[letter], right, bus_y[letter] + strip))

    def centroids(self):
        """Centre of MIM area of each device, from the drawn MIM boxes, in nm."""
        found = {}
        for letter, box in self.units:
            area, x, y = found.get(letter, (0, 0, 0))
            found[letter] = (area + box.area(), x + box.area() * box.center().x, y + box.area() * box.center().y)
        return {letter: (x / area, y / area) for letter, (area, x, y) in found.items()}

    def instances(self, prefix, nets):
        """Netlist lines, the common top plate first: one per unit, and a shorted one per dummy.

        `nets` renames the ports (common, each letter in lower case, and dummy when drawn).
        """
        wanted = ["common"] + [letter.lower() for letter in self.letters] + (["dummy"] if self.dummies else [])
        missing = [port for port in wanted if port not in nets]
        if missing:
            raise MimArrayError(f"nets: ports {missing} have no net")
        for port in wanted:
            if not isinstance(nets[port], str) or not NAME.fullmatch(nets[port]):
                raise MimArrayError(f"nets: {nets[port]!r} for port {port} is not a plain SPICE name")
        size = {"w": um(self.w), "l": um(self.l)}
        counts, found = {}, []
        for letter, _ in self.units:
            counts[letter] = counts.get(letter, 0) + 1
            found.append(Instance(f"{prefix}{letter}{counts[letter]}", [nets["common"], nets[letter.lower()]],
                                  "cap_cmim", size))
        for index in range(1, len(self.dummy_units) + 1):
            found.append(Instance(f"{prefix}DUM{index}", [nets["dummy"], nets["dummy"]], "cap_cmim", size))
        return found
