"""Long, narrow MOS elements in series on one diffusion strip, for the controlled resistors."""

import klayout.db as db

from .. import tech
from ..devices.mos import DEVICES, contact_columns, contact_pad, place_tap_under, strap_span
from ..devices.primitive import Primitive, centred_row, length_nm
from ..errors import Refusal
from ..netlist import NAME, Instance, um
from ..tech import rule_nm, snap_down, snap_up

# Ports of the strip ends and of the bulk tap, which no gate net may take
FIXED_PORTS = ("a", "b", "w", "sub")


class MosStringError(Refusal):
    """A string that the rules or the model cannot hold."""


class MosString(Primitive):
    """`count` equal elements in series, contacted only at the two ends of the strip (ports a and b).

    Each element has its own poly head, and a Metal2 bus over the row per gate net joins the heads
    of that net. Port g is the bus of a string on one gate net, and `gates` names the gate port of
    every element otherwise. The bulk tap is a row under the strip: a substrate tap for NMOS (port
    sub), an n-well tap for PMOS (port w) in the string's own NWell, so that the well can be driven.
    """

    def __init__(self, device, w, l, count, gates=None, kit=tech.KIT):
        tech.kit_root(kit)
        if device not in DEVICES:
            raise MosStringError(f"device: unknown device {device!r}; known: {', '.join(DEVICES)}")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise MosStringError(f"count must be a whole number of elements, 1 or more, not {count!r}")
        model_end = ", where the kit's MOS model ends"
        self.w = length_nm(MosStringError, "w", w, max(tech.rule("Act.a"), tech.MOS_MODEL_RANGE["w"][0]),
                           tech.MOS_MODEL_RANGE["w"][1], greatest_reason=model_end)
        self.l = length_nm(MosStringError, "l", l, max(tech.rule("Gat.a"), tech.MOS_MODEL_RANGE["l"][0]),
                           tech.MOS_MODEL_RANGE["l"][1], greatest_reason=model_end)
        self.device, self.count, self.kit = device, count, kit
        self.gates = self._check_gates(gates, count)
        self.pmos = device == "sg13_lv_pmos"
        super().__init__()
        self.gate_boxes = []
        self._place()

    @staticmethod
    def _check_gates(gates, count):
        if gates is None:
            return ["g"] * count
        if isinstance(gates, str) or not isinstance(gates, (list, tuple)):
            raise MosStringError(f"gates must be a list of port names, one per element, not {gates!r}")
        if len(gates) != count:
            raise MosStringError(f"gates names {len(gates)} port(s) for {count} element(s)")
        for port in gates:
            if not isinstance(port, str) or not NAME.fullmatch(port):
                raise MosStringError(f"gates: {port!r} is not a plain SPICE name")
            if port in FIXED_PORTS:
                raise MosStringError(f"gates: {port!r} is taken by the string itself ({', '.join(FIXED_PORTS)})")
        return list(gates)

    @property
    def nets(self):
        """Gate ports in order of first use."""
        return list(dict.fromkeys(self.gates))

    @property
    def bulk(self):
        return "w" if self.pmos else "sub"

    @property
    def name(self):
        kind = "pmos" if self.pmos else "nmos"
        text = f"string_{kind}_w{self.w}_l{self.l}_n{self.count}"
        if len(self.nets) > 1:
            text += "_g" + "".join(str(self.nets.index(port)) for port in self.gates)
        return text

    @property
    def device_area_um2(self):
        return self.count * self.w * self.l / 1e6

    def _place(self):
        cont, cont_space, act_cont = rule_nm("Cnt.a"), rule_nm("Cnt.b"), rule_nm("Cnt.c")
        poly_cont = rule_nm("Cnt.d")
        via, via_m1, via_m1_cap = rule_nm("V1.a"), rule_nm("V1.c"), rule_nm("V1.c1")
        m2_width, m2_space, m2_cap = rule_nm("M2.a"), rule_nm("M2.b"), rule_nm("M2.c1")
        w, l = self.w, self.l
        head = cont + 2 * poly_cont

        # Strip, end contacts and gates
        cont_gate, pad_y0, pad_y1 = contact_pad(w)
        overhang = snap_up(max(0, head - l + 1) // 2)
        gap = rule_nm("Gat.b") + 2 * overhang
        first_gate = act_cont + cont + cont_gate
        gate_x = [first_gate + index * (l + gap) for index in range(self.count)]
        columns = [act_cont, gate_x[-1] + l + cont_gate]
        x_end, rows = contact_columns(self, columns, w, pad_y0, pad_y1)

        # End straps, ports a and b, grown downward to the least Metal1 area
        strap = via + 2 * via_m1
        strap_bottom, strap_top = strap_span(rows, pad_y0, pad_y1)
        least_strap = snap_up(-(-round(tech.rule("M1.d") * 1e6) // strap))
        strap_bottom = min(strap_bottom, strap_top - least_strap)
        for port, column in zip("ab", columns):
            x = column + cont // 2 - strap // 2
            self.ports[port] = self._add("metal1", db.Box(x, strap_bottom, x + strap, strap_top))

        # Heads, one per element, each strapped up to its gate bus
        head_bottom = max(strap_top + rule_nm("M1.b"), pad_y1 + rule_nm("Cnt.e") - poly_cont,
                          pad_y1 + rule_nm("Gat.d"))
        head_top = head_bottom + head
        bus_y = {port: head_top + m2_space + order * (m2_width + m2_space) for order, port in enumerate(self.nets)}
        via_inset = (m2_width - via) // 2
        strap_x = []
        for x, port in zip(gate_x, self.gates):
            self._add("gatpoly", db.Box(x, -rule_nm("Gat.c"), x + l, head_top))
            self.gate_boxes.append(db.Box(x, 0, x + l, w))
            box = db.Box(x - overhang, head_bottom, x + l + overhang, head_top)
            self._add("gatpoly", box)
            self._add("metal1", box)
            cuts, offset = centred_row(box.width(), cont, cont_space, poly_cont)
            for index in range(cuts):
                left = box.left + offset + index * (cont + cont_space)
                self._add("cont", db.Box(left, head_bottom + poly_cont, left + cont, head_bottom + poly_cont + cont))
            left = snap_down(box.left + (box.width() - strap) // 2)
            strap_x.append(left)
            bus = bus_y[port]
            self._add("metal1", db.Box(left, head_bottom, left + strap, bus + via_inset + via + via_m1_cap))
            self._add("via1", db.Box(left + via_m1, bus + via_inset, left + via_m1 + via, bus + via_inset + via))

        # Gate buses across every head
        bus_x0 = strap_x[0] + via_m1 - m2_cap
        bus_x1 = strap_x[-1] + via_m1 + via + m2_cap
        least_bus = snap_up(-(-round(tech.rule("M2.d") * 1e6) // m2_width))
        if bus_x1 - bus_x0 < least_bus:
            grow = snap_up((least_bus - (bus_x1 - bus_x0) + 1) // 2)
            bus_x0, bus_x1 = bus_x0 - grow, bus_x1 + grow
        for port, y in bus_y.items():
            self.ports[port] = self._add("metal2", db.Box(bus_x0, y, bus_x1, y + m2_width))

        # Implant, tap and well
        device_box = db.Box(0, min(0, pad_y0), x_end, max(w, pad_y1))
        if self.pmos:
            gate_region = db.Box(gate_x[0], 0, gate_x[-1] + l, w)
            self._add("psd", device_box.enlarged(rule_nm("pSD.c"), rule_nm("pSD.c"))
                      + gate_region.enlarged(rule_nm("pSD.i"), rule_nm("pSD.i")))
        well = self._place_tap(device_box)
        if self.pmos:
            self._add("nwell", device_box.enlarged(rule_nm("NW.c"), rule_nm("NW.c")) + well)

    def _place_tap(self, device_box):
        """The bulk tap under the strip, as Mos places its own; returns the tap's NWell for PMOS."""
        well, self.ports[self.bulk] = place_tap_under(self, device_box)
        return well

    def instances(self, prefix, nets):
        """One kit line per element, a to b; `nets` maps every port to its net, inner nets are named after prefix."""
        ports = ["a", "b", self.bulk] + self.nets
        missing = [port for port in ports if port not in nets]
        if missing:
            raise MosStringError(f"nets: ports {missing} of {self.name} have no net")
        nodes = [nets["a"]] + [f"{prefix}_n{index}" for index in range(1, self.count)] + [nets["b"]]
        return [Instance(f"{prefix}E{index}", [nodes[index - 1], nets[port], nodes[index], nets[self.bulk]],
                         self.device, {"w": um(self.w), "l": um(self.l), "ng": 1})
                for index, port in enumerate(self.gates, start=1)]
