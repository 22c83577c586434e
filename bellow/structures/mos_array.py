"""Rows of equal MOS units with shared diffusion and dummy gates at both row ends."""

import math

import klayout.db as db

from .. import tech
from ..devices.mos import DEVICES
from ..devices.primitive import Primitive, centred_row, length_nm
from ..errors import Refusal
from ..netlist import NAME, Instance, um
from ..tech import rule_nm


class MosArrayError(Refusal):
    """An array that the rules or the netlist cannot hold."""


class MosArray(Primitive):
    """Units of `fingers` gates each, laid out along rows in the order that `rows` spells.

    Every unit runs source, drain, source, ..., source, so neighbours share a source diffusion and
    every device of the array has the same source net. Each row starts and ends with a dummy gate
    whose gate and outer diffusion are tied to the source. Drain and source buses run in Metal2
    under each row, gate buses in Metal2 over it, and a net with more than one bus is joined by a
    Metal1 strap at the left of the array. A PMOS array carries its pSD and NWell but no tap: the
    guard ring around it is its bulk contact.
    """

    def __init__(self, device, w, l, rows, nets, source="s", fingers=2, kit=tech.KIT):
        tech.kit_root(kit)
        if device not in DEVICES:
            raise MosArrayError(f"unknown device {device!r}; known: {', '.join(DEVICES)}")
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 2 or fingers % 2:
            raise MosArrayError(f"fingers must be an even whole number, 2 or more, so that every unit ends in "
                                f"source diffusion, not {fingers!r}")
        least_w = tech.rule("Cnt.a") + 2 * tech.rule("Cnt.c")
        model_end = ", where the kit's MOS model ends"
        self.w = length_nm(MosArrayError, "w", w, least_w, tech.MOS_MODEL_RANGE["w"][1],
                           least_reason=", one contact with its Cnt.c enclosure", greatest_reason=model_end)
        self.l = length_nm(MosArrayError, "l", l, max(tech.rule("Gat.a"), tech.MOS_MODEL_RANGE["l"][0]),
                           tech.MOS_MODEL_RANGE["l"][1], greatest_reason=model_end)
        self.rows = self._check_rows(rows)
        self.nets = self._check_nets(nets, source)
        self.device, self.source, self.fingers, self.kit = device, source, fingers, kit
        self.pmos = device == "sg13_lv_pmos"
        super().__init__()
        self.gates = []
        self._place()

    @staticmethod
    def _check_rows(rows):
        if isinstance(rows, str) or not isinstance(rows, (list, tuple)) or not rows:
            raise MosArrayError(f"rows must be a list of strings, one letter per unit, not {rows!r}")
        for row in rows:
            if not isinstance(row, str) or not row or not row.isalpha() or not row.isupper():
                raise MosArrayError(f"rows: {row!r} is no string of capital letters, one per unit")
        return list(rows)

    def _check_nets(self, nets, source):
        if not isinstance(nets, dict):
            raise MosArrayError(f"nets must map each device letter to its d and g nets, not {nets!r}")
        letters = sorted(set("".join(self.rows)))
        missing = [letter for letter in letters if letter not in nets]
        unused = [letter for letter in nets if letter not in letters]
        if missing or unused:
            raise MosArrayError(f"nets: devices {missing} have no nets and {unused} have no unit in rows")
        for letter in letters:
            entry = nets[letter]
            if not isinstance(entry, dict) or sorted(entry) != ["d", "g"]:
                raise MosArrayError(f"nets: device {letter} needs exactly a 'd' and a 'g' net, not {entry!r}")
        if not isinstance(source, str) or not NAME.fullmatch(source):
            raise MosArrayError(f"source {source!r} is not a plain SPICE name")
        for net in [nets[letter][port] for letter in letters for port in "dg"]:
            if not isinstance(net, str) or not NAME.fullmatch(net):
                raise MosArrayError(f"nets: {net!r} is not a plain SPICE name")
        if any(nets[letter]["d"] == source for letter in letters):
            raise MosArrayError(f"nets: a drain on the source net {source!r} shorts its device")
        return {letter: dict(nets[letter]) for letter in letters}

    @property
    def name(self):
        kind = "pmos" if self.pmos else "nmos"
        return f"array_{kind}_w{self.w}_l{self.l}_f{self.fingers}_{'_'.join(self.rows)}"

    @property
    def units(self):
        return sum(len(row) for row in self.rows)

    @property
    def gate_area_um2(self):
        """Gate area of the units, dummies left out."""
        return self.units * self.fingers * self.w * self.l / 1e6

    @property
    def device_area_um2(self):
        return self.gate_area_um2

    def _place(self):
        # Rows stack upward, each above the last one's gate buses with room for Metal1 line ends
        row_gap = max(rule_nm("M2.b"), rule_nm("M1.b") + 2 * (rule_nm("V1.c1") - rule_nm("M2.c")))
        self.buses = []
        y = 0
        for index, letters in enumerate(self.rows):
            lowest, highest = self._row_extent()
            shift = y - lowest
            self._place_row(index, letters, shift)
            y = shift + highest + row_gap
        self._join_buses()

        activ = db.Region(self.shapes["activ"]).bbox()
        if self.pmos:
            self._add("nwell", activ.enlarged(rule_nm("NW.c"), rule_nm("NW.c")))

    def _geometry(self):
        cont, cont_gate, act_cont = rule_nm("Cnt.a"), rule_nm("Cnt.f"), rule_nm("Cnt.c")
        pitch = cont + 2 * cont_gate + self.l
        return cont, cont_gate, act_cont, pitch

    def _row_layout(self, letters):
        """Bus order of a row: drain nets then the source under it, gate nets over it."""
        drains, gates = [], []
        for letter in letters:
            drain, gate = self.nets[letter]["d"], self.nets[letter]["g"]
            if drain not in drains:
                drains.append(drain)
            if gate not in gates:
                gates.append(gate)
        return drains + [self.source], gates

    def _levels(self):
        """Heights in a row with its active bottom at 0: strap top, head bottom, first gate bus bottom."""
        cont, _, act_cont, _ = self._geometry()
        count, first = centred_row(self.w, cont, rule_nm("Cnt.b"), act_cont)
        contacts = [first + index * (cont + rule_nm("Cnt.b")) for index in range(count)]
        strap_top = contacts[-1] + cont + rule_nm("M1.c1")
        head_bottom = max(strap_top + rule_nm("M1.b"), self.w + rule_nm("Cnt.e") - rule_nm("Cnt.d"),
                          self.w + rule_nm("Gat.d"))
        head = cont + 2 * rule_nm("Cnt.d")
        return contacts, strap_top, head_bottom, head

    def _bus_y(self, kind, index):
        """Bottom of bus `index` under (kind "low") or over ("high") a row whose active bottom is at 0."""
        pitch = rule_nm("M2.a") + rule_nm("M2.b")
        if kind == "low":
            return -rule_nm("M2.b") - rule_nm("M2.a") - index * pitch
        _, _, head_bottom, head = self._levels()
        return head_bottom + head + rule_nm("M2.b") + index * pitch

    def _row_extent(self):
        """Lowest and highest y of a row's shapes with its active bottom at 0, as bus counts allow."""
        cap = rule_nm("V1.c1") - rule_nm("M2.c")
        low, high = zip(*(self._row_layout(letters) for letters in self.rows))
        lowest = self._bus_y("low", max(len(buses) for buses in low) - 1) - cap
        highest = self._bus_y("high", max(len(buses) for buses in high) - 1) + rule_nm("M2.a") + cap
        return lowest, highest

    def _place_row(self, index, letters, shift):
        cont, cont_gate, act_cont, pitch = self._geometry()
        via, via_m1, via_m1_cap = rule_nm("V1.a"), rule_nm("V1.c"), rule_nm("V1.c1")
        m2_width = rule_nm("M2.a")
        via_inset = (m2_width - via) // 2
        strap = via + 2 * via_m1
        contacts, strap_top, head_bottom, head = self._levels()
        low_nets, high_nets = self._row_layout(letters)

        # Columns and gates, a dummy at each end
        gate_count = 2 + len(letters) * self.fingers
        columns = [act_cont + column * pitch for column in range(gate_count + 1)]
        gate_x = [column + cont + cont_gate for column in columns[:-1]]
        owners = [None] + [letter for letter in letters for _ in range(self.fingers)] + [None]
        column_nets = [self.source] * (gate_count + 1)
        for unit, letter in enumerate(letters):
            for finger in range(1, self.fingers, 2):
                column_nets[1 + unit * self.fingers + finger] = self.nets[letter]["d"]

        width = columns[-1] + cont + act_cont
        self._add("activ", db.Box(0, shift, width, shift + self.w))
        if self.pmos:
            self._add("psd", db.Box(0, shift, width, shift + self.w).enlarged(rule_nm("pSD.c"), rule_nm("pSD.i")))
        for column in columns:
            for y in contacts:
                self._add("cont", db.Box(column, shift + y, column + cont, shift + y + cont))

        # Buses span every strap; their nets are recorded for the joining straps
        strap_x = [column + cont // 2 - strap // 2 for column in columns]
        bus_x0 = strap_x[0] + via_m1 - rule_nm("M2.c1")
        bus_x1 = strap_x[-1] + via_m1 + via + rule_nm("M2.c1")
        low_y = {net: shift + self._bus_y("low", order) for order, net in enumerate(low_nets)}
        high_y = {net: shift + self._bus_y("high", order) for order, net in enumerate(high_nets)}
        for net, y in list(low_y.items()) + list(high_y.items()):
            box = db.Box(bus_x0, y, bus_x1, y + m2_width)
            self.buses.append((net, self._add("metal2", box)))
            if index == 0 and net not in self.ports:
                self.ports[net] = box

        # Source and drain straps, each down to its own bus
        head_top = head_bottom + head
        for column, (x, net) in enumerate(zip(strap_x, column_nets)):
            bus = low_y[net]
            top = head_top if column in (0, len(columns) - 1) else strap_top
            self._add("metal1", db.Box(x, bus + via_inset - via_m1_cap, x + strap, shift + top))
            self._add("via1", db.Box(x + via_m1, bus + via_inset, x + via_m1 + via, bus + via_inset + via))

        # Gate fingers
        for x, owner in zip(gate_x, owners):
            self._add("gatpoly", db.Box(x, shift - rule_nm("Gat.c"), x + self.l, shift + head_top))
            if owner is not None:
                self.gates.append((owner, db.Box(x, shift, x + self.l, shift + self.w)))

        # Unit heads, each up to its gate bus
        for unit, letter in enumerate(letters):
            first = gate_x[1 + unit * self.fingers]
            last = gate_x[unit * self.fingers + self.fingers] + self.l
            box = db.Box(first, shift + head_bottom, last, shift + head_top)
            self._head(box)
            bus = high_y[self.nets[letter]["g"]]
            x = box.center().x - strap // 2
            self._add("metal1", db.Box(x, shift + head_bottom, x + strap, bus + via_inset + via + via_m1_cap))
            self._add("via1", db.Box(x + via_m1, bus + via_inset, x + via_m1 + via, bus + via_inset + via))

        # Dummy heads, widened outward and tied to the outer source straps
        span = max(self.l, head)
        for x, outward, strap_edge in ((gate_x[0], True, strap_x[0]), (gate_x[-1], False, strap_x[-1] + strap)):
            box = db.Box(x + self.l - span, shift + head_bottom, x + self.l, shift + head_top) if outward else \
                db.Box(x, shift + head_bottom, x + span, shift + head_top)
            self._head(box)
            self._add("metal1", db.Box(min(strap_edge, box.left), box.bottom, max(strap_edge, box.right), box.top))

    def _head(self, box):
        cont, poly_cont = rule_nm("Cnt.a"), rule_nm("Cnt.d")
        self._add("gatpoly", box)
        self._add("metal1", box)
        count, first = centred_row(box.width(), cont, rule_nm("Cnt.b"), poly_cont)
        for index in range(count):
            x = box.left + first + index * (cont + rule_nm("Cnt.b"))
            self._add("cont", db.Box(x, box.bottom + poly_cont, x + cont, box.bottom + poly_cont + cont))

    def _join_buses(self):
        """A Metal1 strap left of the array for every net with more than one bus."""
        via, via_m1, via_m1_cap = rule_nm("V1.a"), rule_nm("V1.c"), rule_nm("V1.c1")
        m2_cap = rule_nm("M2.c1")
        strap = via + 2 * via_m1
        via_inset = (rule_nm("M2.a") - via) // 2
        edge = min(box.left for box in self.shapes["metal1"]) - rule_nm("M1.b")
        order = []
        for net, _ in self.buses:
            if net not in order and sum(1 for other, _ in self.buses if other == net) > 1:
                order.append(net)
        self.joins = {}
        for rank, net in enumerate(order):
            x1 = edge - rank * (strap + rule_nm("M1.b"))
            x0 = x1 - strap
            buses = [box for other, box in self.buses if other == net]
            for box in buses:
                box.left = min(box.left, x0 + via_m1 - m2_cap)
                self._add("via1", db.Box(x0 + via_m1, box.bottom + via_inset, x0 + via_m1 + via,
                                          box.bottom + via_inset + via))
            low = min(box.bottom for box in buses) + via_inset - via_m1_cap
            high = max(box.bottom for box in buses) + via_inset + via + via_m1_cap
            self.joins[net] = self._add("metal1", db.Box(x0, low, x1, high))

    def centroids(self):
        """Centre of gate area of each device, from the drawn gate boxes, in nm."""
        found = {}
        for letter, box in self.gates:
            area, x, y = found.get(letter, (0, 0, 0))
            found[letter] = (area + box.area(), x + box.area() * box.center().x, y + box.area() * box.center().y)
        return {letter: (x / area, y / area) for letter, (area, x, y) in found.items()}

    def instances(self, prefix, bulk, rename=None):
        """Netlist lines: one per unit, and a shorted device for every dummy gate."""
        rename = rename or {}
        net = lambda name: rename.get(name, name)
        found, counts = [], {}
        for letters in self.rows:
            for letter in letters:
                counts[letter] = counts.get(letter, 0) + 1
                nets = self.nets[letter]
                found.append(Instance(f"{prefix}{letter}{counts[letter]}",
                                      [net(nets["d"]), net(nets["g"]), net(self.source), bulk], self.device,
                                      {"w": um(self.w * self.fingers), "l": um(self.l), "ng": self.fingers}))
        for index in range(1, 2 * len(self.rows) + 1):
            found.append(Instance(f"{prefix}DUM{index}", [net(self.source)] * 3 + [bulk], self.device,
                                  {"w": um(self.w), "l": um(self.l), "ng": 1}))
        return found


def common_centroid(rows):
    """True when every letter's unit positions average to the same point."""
    points = {}
    for y, row in enumerate(rows):
        for x, letter in enumerate(row):
            points.setdefault(letter, []).append((x, y))
    means = [(sum(x for x, _ in spots) / len(spots), sum(y for _, y in spots) / len(spots)) for spots in points.values()]
    return all(math.isclose(a, b) for mean in means for a, b in zip(mean, means[0]))
