"""MIM footprints counted with the Metal5 enclosure, the MIM space and the Metal5 space to a neighbour."""

import math

from bellow import tech


class MimError(ValueError):
    """A capacitor whose size or count no footprint can be given for."""


def _checked(w_um, l_um, units):
    if not (isinstance(units, int) and not isinstance(units, bool)) or units < 1:
        raise MimError(f"units must be a whole number of at least 1, not {units!r}")
    for name, value in (("w", w_um), ("l", l_um)):
        if not (isinstance(value, (int, float)) and math.isfinite(value)) or value < tech.rule("MIM.a") - 1e-9:
            raise MimError(f"{name} = {value!r} um is below the least MIM width of {tech.rule('MIM.a')} um (MIM.a)")
    return float(w_um), float(l_um)


def grid(units):
    """Columns and rows of the most nearly square grid that holds units."""
    columns = math.ceil(math.sqrt(units))
    return columns, math.ceil(units / columns)


def block_um(w_um, l_um, units):
    """Width and height of units in parallel, one Metal5 plate under them all and MIM.b between them,
    with half the Metal5 space to a neighbour (Mn.f) on each side."""
    w_um, l_um = _checked(w_um, l_um, units)
    columns, rows = grid(units)
    space, enclosure, side = tech.rule("MIM.b"), tech.rule("MIM.c"), tech.rule("Mn.f")
    return (columns * w_um + (columns - 1) * space + 2 * enclosure + side,
            rows * l_um + (rows - 1) * space + 2 * enclosure + side)


def block_um2(w_um, l_um, units):
    width, height = block_um(w_um, l_um, units)
    return width * height


def array_unit_um2(w_um, l_um):
    """One unit of a ratio array, which has its own Metal5 plate as MimArray draws it."""
    w_um, l_um = _checked(w_um, l_um, 1)
    pitch = 2 * tech.rule("MIM.c") + tech.rule("Mn.f")
    return (w_um + pitch) * (l_um + pitch)


def array_um2(w_um, l_um, units):
    _checked(w_um, l_um, units)
    return units * array_unit_um2(w_um, l_um)


# Capacitors of the sizing file

RATIO_UNITS = ("u40", "stage2")


def capacitor(name, part, mim_units):
    """A cap of wur_fe.json as units instances of one cap_cmim of w_um by l_um, its plates as (top, bottom).

    A ratio cap names its unit, whose size it must have. The top plate is cap_cmim's first pin.
    """
    try:
        w_um, l_um = _checked(part["w_um"], part["l_um"], part["units"])
        farad = part["c_tt_f"]
        plates = part["plates"]
        unit = part.get("unit")
    except (KeyError, TypeError, AttributeError, MimError) as error:
        raise MimError(f"{name}: no cap_cmim size, count and plates ({error})") from None
    if not (isinstance(farad, (int, float)) and math.isfinite(farad) and farad > 0):
        raise MimError(f"{name}: c_tt_f = {farad!r} is no positive capacitance")
    if not (isinstance(plates, list) and len(plates) == 2 and all(isinstance(net, str) and net for net in plates)
            and plates[0] != plates[1]):
        raise MimError(f"{name}: plates must be two different nets, top plate first, not {plates!r}")
    out = {"w_um": w_um, "l_um": l_um, "units": part["units"], "c_tt_f": float(farad), "plates": tuple(plates)}
    if unit is not None:
        if unit not in RATIO_UNITS or unit not in mim_units:
            raise MimError(f"{name}: unit {unit!r} is not one of the ratio units {', '.join(RATIO_UNITS)}")
        size = mim_units[unit]
        if abs(size["w_um"] - w_um) > 1e-6 or abs(size["l_um"] - l_um) > 1e-6:
            raise MimError(f"{name}: {w_um:g} x {l_um:g} um is not the size of its unit {unit} "
                           f"({size['w_um']:g} x {size['l_um']:g} um)")
        out["unit"] = unit
    return out
