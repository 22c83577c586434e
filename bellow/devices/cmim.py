"""cap_cmim drawn from its layers."""

import klayout.db as db

from .. import tech
from ..errors import Refusal
from ..netlist import Instance, um
from ..tech import rule_nm, snap_down
from .primitive import Primitive, centred_row, length_nm

DEVICE = "cap_cmim"


class CmimError(Refusal):
    """Parameters that cannot make a legal capacitor."""


def _via_row(length):
    """Offsets in nm of a centred row of Vmim along a MIM edge of the given length in nm."""
    size, space = rule_nm("TV1.a"), rule_nm("TV1.b")
    # The row keeps TV1.d from the MIM edge, so that TopMetal1 stays over the MIM. A MIM under
    # 1.26 um cannot, and its one via keeps only MIM.d, which the least width of 1.14 um allows.
    count, first = centred_row(length, size, space, rule_nm("TV1.d"))
    return [first + index * (size + space) for index in range(count)]


class Cmim(Primitive):
    """One MIM capacitor, top plate on TopMetal1 through a Vmim array, bottom plate on Metal5.

    The MIM is w wide along x and l long along y, with its lower left corner at (0, 0).
    """

    def __init__(self, w, l, kit=tech.KIT):
        try:
            tech.kit_root(kit)
        except tech.TechError as error:
            raise CmimError(f"kit: {error}") from error
        self.kit = kit
        least, reason = tech.rule("MIM.a"), " MIM width (MIM.a)"
        self.w = length_nm(CmimError, "w", w, least, least_reason=reason)
        self.l = length_nm(CmimError, "l", l, least, least_reason=reason)
        area = self.w * self.l / 1e6
        if area < tech.rule("MIM.f") - 1e-9:
            raise CmimError(f"w x l = {area:g} um2 is below the least MIM area of {tech.rule('MIM.f')} um2 (MIM.f)")
        if area > tech.rule("MIM.g") + 1e-9:
            raise CmimError(f"w x l = {area:g} um2 is above the greatest MIM area of {tech.rule('MIM.g')} um2 (MIM.g)")
        super().__init__()
        self._place()

    @property
    def name(self):
        return f"cmim_w{self.w}_l{self.l}"

    @property
    def area_um2(self):
        return self.w * self.l / 1e6

    @property
    def device_area_um2(self):
        return self.area_um2

    def _place(self):
        via = rule_nm("TV1.a")

        # Plates
        mim = self._add("mim", db.Box(0, 0, self.w, self.l))
        self.ports["bottom"] = self._add("metal5", mim.enlarged(rule_nm("MIM.c"), rule_nm("MIM.c")))

        # Vmim array
        columns = _via_row(self.w)
        rows = _via_row(self.l)
        for x in columns:
            for y in rows:
                self._add("vmim", db.Box(x, y, x + via, y + via))

        # Top plate, grown to TM1.a about the array where the array is smaller
        array = db.Box(columns[0], rows[0], columns[-1] + via, rows[-1] + via)
        top = array.enlarged(rule_nm("TV1.d"), rule_nm("TV1.d"))
        least = rule_nm("TM1.a")
        grow_x = max(0, least - top.width())
        grow_y = max(0, least - top.height())
        top = db.Box(top.left - snap_down(grow_x // 2), top.bottom - snap_down(grow_y // 2),
                     top.right + grow_x - snap_down(grow_x // 2), top.top + grow_y - snap_down(grow_y // 2))
        self.ports["top"] = self._add("topmetal1", top)

    def instance(self, name, plus, minus):
        """The capacitor's line for the generated netlist, top plate (PLUS) first."""
        return Instance(name, [plus, minus], DEVICE, {"w": um(self.w), "l": um(self.l)})
