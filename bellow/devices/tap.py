"""Substrate and NWell ties."""

import klayout.db as db

from .. import tech
from ..errors import Refusal
from ..tech import rule_nm, snap_up
from .primitive import Primitive, centred_row, length_nm

KINDS = ("substrate", "well")


class TapError(Refusal):
    """A tap box that the rules cannot hold."""


def contact_grid(length, space, most=None):
    """Count and first offset of contacts along a diffusion length, all in nm."""
    return centred_row(length, rule_nm("Cnt.a"), space, rule_nm("Cnt.c"), most)


class Tap(Primitive):
    """A rectangle of Activ full of contacts under one Metal1 plate.

    A substrate tap sits in pSD, and a well tap is n+ inside an NWell of its own. The Activ box
    is w by h um with its lower left corner at the origin.
    """

    def __init__(self, kind, w, h=0.3, kit=tech.KIT):
        tech.kit_root(kit)
        if kind not in KINDS:
            raise TapError(f"unknown tap kind {kind!r}; known: {', '.join(KINDS)}")
        least = tech.rule("Cnt.a") + 2 * tech.rule("Cnt.c")
        self.kind, self.kit = kind, kit
        reason = ", one contact with its Cnt.c enclosure"
        self.w = length_nm(TapError, "w", w, least, least_reason=reason)
        self.h = length_nm(TapError, "h", h, least, least_reason=reason)
        if self.w * self.h < round(tech.rule("Act.d") * 1e6):
            raise TapError(f"w x h = {self.w * self.h / 1e6:g} um2 is below the least Activ area of "
                           f"{tech.rule('Act.d')} um2 (Act.d)")
        super().__init__()
        self._place()

    @property
    def name(self):
        return f"tap_{self.kind}_w{self.w}_h{self.h}"

    @property
    def device_area_um2(self):
        return 0.0

    def _place(self):
        cont, space = rule_nm("Cnt.a"), rule_nm("Cnt.b")
        activ = self._add("activ", db.Box(0, 0, self.w, self.h))

        # Contact array
        columns, x_first = contact_grid(self.w, space)
        rows, y_first = contact_grid(self.h, space)
        row_pitch = cont + space
        if rows > 4 and columns > 4:
            # Arrays of more than 4 by 4 need Cnt.b1 in one direction, here between rows. Where
            # that costs the fifth row, four rows at Cnt.b are kept.
            wide_rows, wide_first = contact_grid(self.h, rule_nm("Cnt.b1"))
            if wide_rows > 4:
                rows, y_first, row_pitch = wide_rows, wide_first, cont + rule_nm("Cnt.b1")
            else:
                rows, y_first = contact_grid(self.h, space, most=4)
        for row in range(rows):
            for column in range(columns):
                x, y = x_first + column * (cont + space), y_first + row * row_pitch
                self._add("cont", db.Box(x, y, x + cont, y + cont))

        # Metal1 over the contacts, across the whole Activ width
        bottom, top = y_first, y_first + (rows - 1) * row_pitch + cont
        if self.w * (top - bottom) < round(tech.rule("M1.d") * 1e6):
            bottom, top = 0, self.h
        self.ports["tap"] = self._add("metal1", db.Box(0, bottom, self.w, top))

        # Implant or well
        if self.kind == "substrate":
            psd = activ.enlarged(rule_nm("pSD.c1"), rule_nm("pSD.c1"))
            least_area = round(tech.rule("pSD.k") * 1e6)
            if psd.area() < least_area:
                # A lone small tap grows its pSD along x until pSD.k holds
                grow = snap_up(-(-(least_area - psd.area()) // (2 * psd.height())))
                psd = psd.enlarged(grow, 0)
            self._add("psd", psd)
        else:
            self._add("nwell", activ.enlarged(rule_nm("NW.e"), rule_nm("NW.e")))
