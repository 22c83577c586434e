"""sg13_lv_nmos and sg13_lv_pmos drawn from their layers."""

import klayout.db as db

from .. import tech
from ..errors import Refusal
from ..netlist import Instance, um
from ..tech import rule_nm, snap_down, snap_up
from .primitive import Primitive, centred_row, length_nm
from .tap import Tap

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
GATE_SIDES = ("top", "both")


class MosError(Refusal):
    """Parameters that cannot make a legal device."""


class Mos(Primitive):
    """One multi-finger transistor with its gate bus, source and drain buses and bulk tap.

    Fingers stand side by side along x with shared diffusion. Sources and drains alternate, each
    strapped in Metal1 and collected on a Metal2 bus. The gate is joined in GatPoly above the device
    (and below too with gate="both") and contacted to Metal1. The tap is a row under the device:
    substrate tie for NMOS, NWell tie inside the well for PMOS.
    """

    def __init__(self, device, w, l, nf=1, gate="top", tap=True, kit=tech.KIT):
        tech.kit_root(kit)
        if device not in DEVICES:
            raise MosError(f"unknown device {device!r}; known: {', '.join(DEVICES)}")
        if gate not in GATE_SIDES:
            raise MosError(f"gate contacts go on {' or '.join(GATE_SIDES)}, not {gate!r}")
        if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
            raise MosError(f"nf must be a whole number of fingers, 1 or more, not {nf!r}")
        self.device, self.nf, self.gate, self.tap, self.kit = device, nf, gate, bool(tap), kit
        model_end = ", where the kit's MOS model ends"
        self.w = length_nm(MosError, "w", w, max(tech.rule("Act.a"), tech.MOS_MODEL_RANGE["w"][0]),
                           tech.MOS_MODEL_RANGE["w"][1], greatest_reason=model_end)
        self.l = length_nm(MosError, "l", l, max(tech.rule("Gat.a"), tech.MOS_MODEL_RANGE["l"][0]),
                           tech.MOS_MODEL_RANGE["l"][1], greatest_reason=model_end)
        self.pmos = device == "sg13_lv_pmos"
        super().__init__()
        self._place()

    @property
    def name(self):
        kind = "pmos" if self.pmos else "nmos"
        return f"{kind}_w{self.w}_l{self.l}_nf{self.nf}_{self.gate}" + ("" if self.tap else "_notap")

    @property
    def gate_area_um2(self):
        return self.nf * self.w * self.l / 1e6

    @property
    def device_area_um2(self):
        return self.gate_area_um2

    def _place(self):
        cont, cont_space = rule_nm("Cnt.a"), rule_nm("Cnt.b")
        act_cont = rule_nm("Cnt.c")
        poly_cont = rule_nm("Cnt.d")
        m1_space, m1_cap = rule_nm("M1.b"), rule_nm("M1.c1")
        via, via_m1, via_m1_cap = rule_nm("V1.a"), rule_nm("V1.c"), rule_nm("V1.c1")
        m2_width, m2_space, m2_cap = rule_nm("M2.a"), rule_nm("M2.b"), rule_nm("M2.c1")
        w, l, nf = self.w, self.l, self.nf

        # Diffusion and contact columns
        cont_gate, pad_y0, pad_y1 = contact_pad(w)
        pitch = cont + 2 * cont_gate + l
        columns = [act_cont + index * pitch for index in range(nf + 1)]
        gates = [column + cont + cont_gate for column in columns[:-1]]
        x_end, rows = contact_columns(self, columns, w, pad_y0, pad_y1)

        # Source and drain straps
        strap = via + 2 * via_m1
        strap_x = [column + cont // 2 - strap // 2 for column in columns]
        strap_bottom, strap_top = strap_span(rows, pad_y0, pad_y1)
        span_y = strap_top - strap_bottom
        bus_edge = via_m1_cap - rule_nm("M2.c")
        if span_y >= 2 * bus_edge + 2 * m2_width + m2_space:
            source_bus = strap_bottom + bus_edge
            drain_bus = strap_top - bus_edge - m2_width
        elif self.gate == "both":
            raise MosError(f"gate contacts on both sides need w of at least "
                           f"{(2 * bus_edge + 2 * m2_width + m2_space + 2 * (act_cont - m1_cap)) / 1000:g} um per finger, "
                           f"so that both buses fit over the diffusion")
        else:
            source_bus = strap_bottom + bus_edge if span_y >= 2 * bus_edge + m2_width else strap_top - bus_edge - m2_width
            drain_bus = source_bus - m2_width - m2_space
        via_inset = (m2_width - via) // 2
        least_strap = snap_up(-(-round(tech.rule("M1.d") * 1e6) // strap))
        for index, x in enumerate(strap_x):
            bus = source_bus if index % 2 == 0 else drain_bus
            bottom = min(strap_bottom, bus + via_inset - via_m1_cap, strap_top - least_strap)
            self._add("metal1", db.Box(x, bottom, x + strap, strap_top))
            self._add("via1", db.Box(x + via_m1, bus + via_inset, x + via_m1 + via, bus + via_inset + via))
        bus_x0 = strap_x[0] + via_m1 - m2_cap
        bus_x1 = strap_x[-1] + via_m1 + via + m2_cap
        least_bus = snap_up(-(-round(tech.rule("M2.d") * 1e6) // m2_width))
        if bus_x1 - bus_x0 < least_bus:
            bus_x1 = bus_x0 + least_bus
        self.ports["s"] = self._add("metal2", db.Box(bus_x0, source_bus, bus_x1, source_bus + m2_width))
        self.ports["d"] = self._add("metal2", db.Box(bus_x0, drain_bus, bus_x1, drain_bus + m2_width))

        # Gate heads
        head = cont + 2 * poly_cont
        gate_x0, gate_x1 = gates[0], gates[-1] + l
        if gate_x1 - gate_x0 < head:
            grow = snap_up((head - (gate_x1 - gate_x0) + 1) // 2)
            gate_x0, gate_x1 = gate_x0 - grow, gate_x1 + grow
        top = max(strap_top + m1_space, pad_y1 + rule_nm("Cnt.e") - poly_cont, pad_y1 + rule_nm("Gat.d"))
        heads = [db.Box(gate_x0, top, gate_x1, top + head)]
        finger_bottom = -rule_nm("Gat.c")
        if self.gate == "both":
            bottom = min(strap_bottom - m1_space, pad_y0 - rule_nm("Cnt.e") + poly_cont, pad_y0 - rule_nm("Gat.d"))
            heads.append(db.Box(gate_x0, bottom - head, gate_x1, bottom))
            finger_bottom = bottom - head
        for x in gates:
            self._add("gatpoly", db.Box(x, finger_bottom, x + l, top + head))
        gate_count, gate_first = centred_row(gate_x1 - gate_x0, cont, cont_space, poly_cont)
        gate_first += gate_x0
        for box in heads:
            self._add("gatpoly", box)
            for index in range(gate_count):
                x = gate_first + index * (cont + cont_space)
                self._add("cont", db.Box(x, box.bottom + poly_cont, x + cont, box.bottom + poly_cont + cont))
        if self.gate == "both":
            bar_x1 = strap_x[0] - m1_space
            bar_x0 = bar_x1 - rule_nm("M1.a")
            self.ports["g"] = self._add("metal1", db.Box(bar_x0, heads[0].bottom, gate_x1, heads[0].top))
            self._add("metal1", db.Box(bar_x0, heads[1].bottom, gate_x1, heads[1].top))
            self._add("metal1", db.Box(bar_x0, heads[1].bottom, bar_x1, heads[0].top))
        else:
            self.ports["g"] = self._add("metal1", heads[0])

        # Implant and well around the device
        device_box = db.Box(0, min(0, pad_y0), x_end, max(w, pad_y1))
        if self.pmos:
            gate_region = db.Box(gates[0], 0, gates[-1] + l, w)
            psd = device_box.enlarged(rule_nm("pSD.c"), rule_nm("pSD.c")) + gate_region.enlarged(rule_nm("pSD.i"), rule_nm("pSD.i"))
            self._add("psd", psd)
        if self.tap:
            self._place_tap(device_box)
        if self.pmos:
            well = device_box.enlarged(rule_nm("NW.c"), rule_nm("NW.c"))
            if self.tap:
                well += self.tap_well
            self._add("nwell", well)

    def _place_tap(self, device_box):
        self.tap_well, self.ports["b"] = place_tap_under(self, device_box)

    def instance(self, name, d, g, s, b):
        """The device's line for the generated netlist."""
        return Instance(name, [d, g, s, b], self.device, {"w": um(self.w * self.nf), "l": um(self.l), "ng": self.nf})


def place_tap_under(primitive, device_box):
    """A bulk tap across the primitive's metal, under its device, at the least spacing.

    The tap's shapes are added to the primitive; returns the tap's NWell box (empty for a
    substrate tap) and its Metal1 port.
    """
    cont, act_cont = rule_nm("Cnt.a"), rule_nm("Cnt.c")
    height = cont + 2 * act_cont
    shapes = primitive.shapes
    lowest_metal1 = min(box.bottom for box in shapes["metal1"])
    lowest_poly = min(box.bottom for box in shapes["gatpoly"])
    # The tap's Metal1 is as tall as its contacts, so only Metal1 and diffusion spacing bind
    limits = [lowest_metal1 - rule_nm("M1.b") - act_cont - cont + height,
              device_box.bottom - rule_nm("Act.b"),
              lowest_poly - rule_nm("Gat.d")]
    if primitive.pmos:
        limits.append(min(box.bottom for box in shapes["psd"]) - rule_nm("pSD.d1"))
    else:
        limits.append(device_box.bottom - rule_nm("pSD.d") - rule_nm("pSD.c1"))
        limits.append(0 - rule_nm("pSD.j") - rule_nm("pSD.c1"))
    tap_top = snap_down(min(limits))
    x0 = min(box.left for key in ("metal1", "metal2") for box in shapes[key])
    x1 = max(box.right for key in ("metal1", "metal2") for box in shapes[key])
    tap = Tap("well" if primitive.pmos else "substrate", (x1 - x0) / 1000, height / 1000, kit=primitive.kit)
    shift = db.Trans(x0, tap_top - height)
    well, port = db.Box(), None
    for key, boxes in tap.shapes.items():
        for box in boxes:
            if key == "nwell":
                well = box.transformed(shift)
                continue
            moved = primitive._add(key, box.transformed(shift))
            if box is tap.ports["tap"]:
                port = moved
    return well, port


def contact_columns(primitive, columns, w, pad_y0, pad_y1):
    """The diffusion strip under contact columns (left edges), widened to the pad where w is narrower,
    with the contacts of every column: (right end of the strip, contact rows)."""
    cont, cont_space, act_cont = rule_nm("Cnt.a"), rule_nm("Cnt.b"), rule_nm("Cnt.c")
    pad = pad_y1 - pad_y0
    x_end = columns[-1] + cont + act_cont
    primitive._add("activ", db.Box(0, 0, x_end, w))
    if pad > w:
        for column in columns:
            primitive._add("activ", db.Box(column - act_cont, pad_y0, column + cont + act_cont, pad_y1))
    count, first = centred_row(pad, cont, cont_space, act_cont)
    rows = [pad_y0 + first + index * (cont + cont_space) for index in range(count)]
    for column in columns:
        for row in rows:
            primitive._add("cont", db.Box(column, row, column + cont, row + cont))
    return x_end, rows


def strap_span(rows, pad_y0, pad_y1):
    """Bottom and top of a Metal1 strap over a contact column.

    It covers every contact and reaches to Cnt.c - M1.c1 from the pad edges, so that both buses of a
    Mos fit over fingers of 0.74 um.
    """
    cont, act_cont, m1_cap = rule_nm("Cnt.a"), rule_nm("Cnt.c"), rule_nm("M1.c1")
    return (min(rows[0] - m1_cap, pad_y0 + act_cont - m1_cap),
            max(rows[-1] + cont + m1_cap, pad_y1 - act_cont + m1_cap))


def contact_pad(w):
    """Contact-to-gate distance and the diffusion pad (bottom, top) for a device w nm wide.

    Under 0.30 um the contacts need a wider pad, which must keep Gat.d from the gate, so the
    contact moves out to Cnt.c + Gat.d from the gate instead of Cnt.f.
    """
    cont, act_cont = rule_nm("Cnt.a"), rule_nm("Cnt.c")
    least_pad = 2 * act_cont + cont
    narrow = w < least_pad
    cont_gate = max(rule_nm("Cnt.f"), act_cont + rule_nm("Gat.d")) if narrow else rule_nm("Cnt.f")
    pad = max(w, least_pad)
    pad_y0 = -snap_down((pad - w) // 2)
    return cont_gate, pad_y0, pad_y0 + pad
