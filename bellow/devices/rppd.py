"""rppd poly resistor drawn as straight segments joined in Metal1."""

import klayout.db as db

from .. import tech
from ..errors import Refusal
from ..netlist import Instance, um
from ..tech import rule_nm
from .primitive import Primitive, centred_row, length_nm

DEVICE = "rppd"

# Typical sheet and head resistance from the kit's rppd model card (rsh_rppd, rzspec)
SHEET_OHM = 260.0
HEAD_OHM_UM = 35.0


def draw_strips(primitive, w, l, count):
    """GatPoly strips with contacted heads under one SalBlock, pSD and EXTBlock, a PolyRes per body, in nm.

    Returns the strip pitch, the left edge of every strip and the bottom of the top and bottom
    contact rows. Head metal is left to the caller.
    """
    cont, cont_space = rule_nm("Cnt.a"), rule_nm("Cnt.b")
    poly_cont = rule_nm("Cnt.d")
    sal_cont = rule_nm("Rppd.c")
    m1_cap = rule_nm("M1.c1")

    # Strip pitch
    # One SalBlock spans all bodies, so Sal.b and Sal.d do not apply between strips and the
    # poly space Gat.b binds. Head metal stops M1.c1 outside the contacts, inside the poly.
    inset = poly_cont - m1_cap
    gap = max(rule_nm("Gat.b"), rule_nm("M1.b") - 2 * inset, cont_space - 2 * poly_cont)
    pitch = w + gap
    lefts = [index * pitch for index in range(count)]

    # Strips with their heads
    head = sal_cont + cont + poly_cont
    for x in lefts:
        primitive._add("gatpoly", db.Box(x, -head, x + w, l + head))

    # Contact rows, Rppd.c from the body, which is a maximum as well as a minimum
    columns, offset = centred_row(w, cont, cont_space, poly_cont)
    rows = {"bottom": -sal_cont - cont, "top": l + sal_cont}
    for x in lefts:
        for y in rows.values():
            for column in range(columns):
                left = x + offset + column * (cont + cont_space)
                primitive._add("cont", db.Box(left, y, left + cont, y + cont))

    # Blocks and implant
    sal_over = rule_nm("Sal.c")
    right = lefts[-1] + w
    primitive._add("salblock", db.Box(-sal_over, 0, right + sal_over, l))
    # The kit's LVS deck finds an rppd only under PolyRes, so every body gets its own marker
    for x in lefts:
        primitive._add("polyres", db.Box(x, 0, x + w, l))
    # pSD and EXTBlock reach over the SalBlock overhang at the sides too
    margin_x = max(rule_nm("Rppd.b"), rule_nm("Rppd.d"), sal_over)
    margin_y = max(rule_nm("Rppd.b"), rule_nm("Rppd.d"))
    cover = db.Box(-margin_x, -head - margin_y, right + margin_x, l + head + margin_y)
    primitive._add("psd", cover)
    primitive._add("extblock", db.Box(cover))
    return pitch, lefts, rows


class RppdError(Refusal):
    """Parameters that cannot make a legal rppd."""


class Rppd(Primitive):
    """An rppd of one or more straight segments in series.

    Each segment is a GatPoly strip of width w with a contact head at both ends. Its body, the
    part under SalBlock, is exactly l long, so that the extractor sees a straight w by l device.
    Segments stand side by side at the least GatPoly space and are joined head to head in Metal1,
    alternately at the top and the bottom. One SalBlock covers every body, and one pSD and one
    EXTBlock cover the whole resistor.
    """

    def __init__(self, w, l, segments=1, kit=tech.KIT):
        try:
            tech.kit_root(kit)
        except tech.TechError as error:
            raise RppdError(f"kit: {error}") from error
        if isinstance(segments, bool) or not isinstance(segments, int) or segments < 1:
            raise RppdError(f"segments must be a whole number, 1 or more, not {segments!r}")
        self.kit = kit
        self.segments = segments
        self.w = length_nm(RppdError, "w", w, *tech.RPPD_RANGE["w"], greatest_reason=", the kit's largest rppd")
        self.l = length_nm(RppdError, "l", l, *tech.RPPD_RANGE["l"], greatest_reason=", the kit's largest rppd")
        super().__init__()
        self._place()

    @property
    def name(self):
        return f"rppd_w{self.w}_l{self.l}_s{self.segments}"

    @property
    def body_area_um2(self):
        return self.segments * self.w * self.l / 1e6

    @property
    def device_area_um2(self):
        return self.body_area_um2

    @property
    def nominal_ohm(self):
        """Typical resistance by hand: sheet times squares plus two heads per segment."""
        w_um, l_um = self.w / 1000, self.l / 1000
        return self.segments * (SHEET_OHM * l_um / w_um + 2 * HEAD_OHM_UM / w_um)

    def _place(self):
        w, count = self.w, self.segments
        self.pitch, lefts, rows = draw_strips(self, w, self.l, count)
        inset = rule_nm("Cnt.d") - rule_nm("M1.c1")
        cont, m1_cap = rule_nm("Cnt.a"), rule_nm("M1.c1")

        # Head metal and joins
        def metal(first, last, end):
            y = rows[end]
            return self._add("metal1", db.Box(lefts[first] + inset, y - m1_cap, lefts[last] + w - inset, y + cont + m1_cap))

        self.ports["a"] = metal(0, 0, "bottom")
        for index in range(count - 1):
            metal(index, index + 1, "top" if index % 2 == 0 else "bottom")
        self.ports["b"] = metal(count - 1, count - 1, "top" if count % 2 else "bottom")

    def instances(self, name, a, b, bulk):
        """One kit rppd line per segment, in series from a to b; inner nets are named after name."""
        params = {"w": um(self.w), "l": um(self.l)}
        if self.segments == 1:
            return [Instance(name, [a, b, bulk], DEVICE, params)]
        nets = [a] + [f"{name}_n{index}" for index in range(1, self.segments)] + [b]
        return [Instance(f"{name}_{index + 1}", [nets[index], nets[index + 1], bulk], DEVICE, params)
                for index in range(self.segments)]
