"""Closed substrate or NWell tie rings around a set of shapes."""

import klayout.db as db

from .. import tech
from ..devices.primitive import Primitive, length_nm
from ..errors import Refusal
from ..tech import GRID_NM, rule_nm, snap_down, snap_up

KINDS = ("substrate", "well")


class GuardRingError(Refusal):
    """A ring that the rules cannot hold."""


def area_nm2(name):
    return round(tech.rule(name) * 1e6)


def wide(region, limit):
    """True where a part of the region is wider than the limit in nm, the way the kit's deck finds it."""
    half = limit // 2
    return not region.sized(-half).sized(half).is_empty()


def metal1_space(width, metal1=None):
    """Rule and Metal1 space between a ring of this width and the Metal1 it encloses, wide lines included.

    M1.e and M1.f only hold over a parallel run of 1 and 10 um, and we keep them whatever the run.
    """
    metal1 = db.Region() if metal1 is None else metal1
    found = ("M1.b", rule_nm("M1.b"))
    for rule, limit in (("M1.e", "M1.e_w"), ("M1.f", "M1.f_w")):
        if width > rule_nm(limit) or wide(metal1, rule_nm(limit)):
            found = (rule, rule_nm(rule))
    return found


def contact_inset(width):
    """Offsets of the contact row from the outer and from the inner Activ edge, in nm."""
    outer = snap_down((width - rule_nm("Cnt.a")) // 2)
    return outer, width - rule_nm("Cnt.a") - outer


def inner_misses(kind, width, inner):
    """The rules that an inner box of this size breaks on the ring itself, as messages."""
    side, other = sorted((inner.width(), inner.height()))
    psd = rule_nm("pSD.c1")
    misses = []
    least_side = [("Act.b", rule_nm("Act.b")), metal1_space(width)]
    if kind == "substrate":
        # The pSD hole is the inner box less pSD.c1 on every side
        least_side.append(("pSD.b", rule_nm("pSD.b") + 2 * psd))
    for rule, least in least_side:
        if side < least:
            misses.append(f"a side of {side / 1000:g} um is below {least / 1000:g} um ({rule})")
    if side * other < area_nm2("Act.e"):
        misses.append(f"an enclosed Activ area of {side * other / 1e6:g} um2 is below {tech.rule('Act.e')} um2 (Act.e)")
    if kind == "substrate":
        hole = (side - 2 * psd) * (other - 2 * psd)
        if hole < area_nm2("pSD.l"):
            misses.append(f"an enclosed pSD area of {max(hole, 0) / 1e6:g} um2 is below {tech.rule('pSD.l')} um2 (pSD.l)")
    return misses


def shape_regions(shapes):
    """{layer key: merged Region} from {layer key: [db.Box]}, or GuardRingError naming shapes."""
    if not isinstance(shapes, dict) or not shapes:
        raise GuardRingError(f"shapes must be a non-empty {{layer key: [klayout.db.Box]}}, not {shapes!r}")
    regions = {}
    for key, boxes in shapes.items():
        if key not in tech.LAYER_NAMES:
            raise GuardRingError(f"shapes: unknown layer key {key!r}; known: {', '.join(tech.LAYER_NAMES)}")
        if isinstance(boxes, (db.Box, str)) or not hasattr(boxes, "__iter__"):
            raise GuardRingError(f"shapes[{key!r}] must be a list of klayout.db.Box, not {boxes!r}")
        boxes = list(boxes)
        for box in boxes:
            if not isinstance(box, db.Box) or box.empty() or box.area() == 0:
                raise GuardRingError(f"shapes[{key!r}] holds {box!r}, which is no box of nm with an area")
        regions[key] = db.Region(boxes).merged()
    return regions


def clearances(kind, regions, width):
    """(rule, enclosed region, least distance from it to the ring's inner Activ edge in nm) for every rule kept."""
    empty = db.Region()
    activ, gatpoly = regions.get("activ", empty), regions.get("gatpoly", empty)
    psd, cont = regions.get("psd", empty), regions.get("cont", empty)
    psd_edge = rule_nm("pSD.c1")
    metal1_rule, metal1_distance = metal1_space(width, regions.get("metal1", empty))
    found = [
        ("Act.b", activ, rule_nm("Act.b")),
        ("Gat.d", gatpoly, rule_nm("Gat.d")),
        (metal1_rule, regions.get("metal1", empty), metal1_distance),
        ("Cnt.b", cont, rule_nm("Cnt.b") - contact_inset(width)[1]),
        ("Cnt.e", cont & gatpoly, rule_nm("Cnt.e")),
        ("Sal.d", regions.get("salblock", empty), rule_nm("Sal.d")),
    ]
    if kind == "substrate":
        # The ring's pSD reaches pSD.c1 into the hole, so every pSD rule adds it
        found += [
            ("pSD.j", (gatpoly & activ) - psd, rule_nm("pSD.j") + psd_edge),
            ("pSD.d", activ - psd, rule_nm("pSD.d") + psd_edge),
            ("pSD.b", psd, rule_nm("pSD.b") + psd_edge),
            ("EXTB.c", regions.get("extblock", empty), rule_nm("EXTB.c") + psd_edge),
            ("NW.f", regions.get("nwell", empty), rule_nm("NW.f")),
        ]
    else:
        found.append(("pSD.d1", psd, rule_nm("pSD.d1")))
    return [(rule, region, distance) for rule, region, distance in found if not region.is_empty()]


def row(length, size, space):
    """Count and first offset of cuts on the pitch size + space, centred in a length; none if none fits."""
    count = max(0, (length + space) // (size + space))
    span = count * size + (count - 1) * space if count else 0
    return count, snap_down((length - span) // 2)


def ring_width(width):
    least = tech.rule("Cnt.a") + 2 * tech.rule("Cnt.c")
    # One row of contacts along each side, so LU.d and LU.d1 bound how far the Activ reaches past it
    greatest = 2 * tech.rule("LU.d") + tech.rule("Cnt.a")
    return length_nm(GuardRingError, "width", width, least, greatest,
                     least_reason=", one contact with its Cnt.c enclosure",
                     greatest_reason=", past which Activ lies more than LU.d from the contact row")


def least_inner(kind, width, inner):
    """The box grown about its centre, a grid step at a time, until the ring's own rules hold."""
    step = 0
    while inner_misses(kind, width, inner):
        grow_x = inner.width() <= inner.height()
        left = step % 2 == 0
        dx0, dx1 = (GRID_NM, 0) if left else (0, GRID_NM)
        if grow_x:
            inner = db.Box(inner.left - dx0, inner.bottom, inner.right + dx1, inner.top)
        else:
            inner = db.Box(inner.left, inner.bottom - dx0, inner.right, inner.top + dx1)
        step += 1
    return inner


class GuardRing(Primitive):
    """A closed ring of tie Activ, contacted all round and covered in Metal1.

    The inner edge of the Activ is the box inner, and each side is width wide. The four sides
    overlap at the corners, so Activ and Metal1 each merge into one ring. A substrate ring sits in
    a pSD ring. A well ring is n+ Activ in one NWell that covers the ring and all it encloses.
    """

    def __init__(self, kind, inner, width=0.3, kit=tech.KIT):
        try:
            tech.kit_root(kit)
        except tech.TechError as error:
            raise GuardRingError(f"kit: {error}") from error
        if kind not in KINDS:
            raise GuardRingError(f"unknown guard ring kind {kind!r}; known: {', '.join(KINDS)}")
        self.kind, self.kit = kind, kit
        self.width = ring_width(width)
        if not isinstance(inner, db.Box):
            raise GuardRingError(f"inner must be a klayout.db.Box in nm, not {inner!r}")
        if inner.empty() or inner.width() <= 0 or inner.height() <= 0:
            raise GuardRingError(f"inner box {inner} is empty")
        if any(edge % GRID_NM for edge in (inner.left, inner.bottom, inner.right, inner.top)):
            raise GuardRingError(f"inner box {inner} is off the {GRID_NM} nm grid")
        misses = inner_misses(kind, self.width, inner)
        if misses:
            raise GuardRingError(f"inner box {inner} is too small for a {kind} ring: {'; '.join(misses)}")
        self.inner = db.Box(inner)
        super().__init__()
        self._place()

    @classmethod
    def around(cls, kind, shapes, width=0.3, kit=tech.KIT):
        """The ring whose inner box is the least that keeps every rule to the shapes it encloses."""
        if kind not in KINDS:
            raise GuardRingError(f"unknown guard ring kind {kind!r}; known: {', '.join(KINDS)}")
        width_nm = ring_width(width)
        regions = shape_regions(shapes)
        if kind == "well":
            nmos_gates = (regions.get("gatpoly", db.Region()) & regions.get("activ", db.Region())) - regions.get("psd", db.Region())
            if not nmos_gates.is_empty():
                raise GuardRingError(f"shapes hold an NMOS gate at {nmos_gates.bbox()}, which a well ring would put in its NWell")
        needed = db.Box()
        for _, region, distance in clearances(kind, regions, width_nm):
            needed += region.bbox().enlarged(distance, distance)
        if needed.empty():
            raise GuardRingError(f"shapes hold nothing on a layer that the ring keeps a rule to ({', '.join(sorted(shapes))})")
        inner = db.Box(snap_down(needed.left), snap_down(needed.bottom), snap_up(needed.right), snap_up(needed.top))
        ring = cls(kind, least_inner(kind, width_nm, inner), width, kit)
        ring._check_latch_up(regions)
        return ring

    @property
    def name(self):
        edges = "_".join(str(edge).replace("-", "m") for edge in (self.inner.left, self.inner.bottom, self.inner.right, self.inner.top))
        return f"guard_ring_{self.kind}_{edges}_w{self.width}"

    @property
    def device_area_um2(self):
        """None of its own. The area report charges a ring with the devices placed inside it."""
        return 0.0

    @property
    def outer(self):
        return self.inner.enlarged(self.width, self.width)

    def sides(self):
        """Bottom, top, left and right side boxes; left and right run the full height."""
        inner, outer = self.inner, self.outer
        return [
            db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            db.Box(outer.left, inner.top, outer.right, outer.top),
            db.Box(outer.left, outer.bottom, inner.left, outer.top),
            db.Box(inner.right, outer.bottom, outer.right, outer.top),
        ]

    def _place(self):
        sides = self.sides()
        for box in sides:
            self._add("activ", box)
        for box in sides:
            self._add("metal1", box)
        self.ports["ring"] = self.shapes["metal1"][0]
        self._place_contacts()
        if self.kind == "substrate":
            psd = rule_nm("pSD.c1")
            for box in sides:
                self._add("psd", box.enlarged(psd, psd))
        else:
            self._add("nwell", self.outer.enlarged(rule_nm("NW.e"), rule_nm("NW.e")))

    def _place_contacts(self):
        cont, space = rule_nm("Cnt.a"), rule_nm("Cnt.b")
        pitch = cont + space
        outer = self.outer
        inset = contact_inset(self.width)[0]

        # Bottom and top rows run through the corners
        count, first = row(outer.width() - 2 * rule_nm("Cnt.c"), cont, space)
        for y in (outer.bottom + inset, outer.top - inset - cont):
            for index in range(count):
                x = outer.left + rule_nm("Cnt.c") + first + index * pitch
                self._add("cont", db.Box(x, y, x + cont, y + cont))

        # Side columns start Cnt.b clear of the rows
        low = outer.bottom + inset + cont + space
        high = outer.top - inset - cont - space
        count, first = row(high - low, cont, space)
        for x in (outer.left + inset, outer.right - inset - cont):
            for index in range(count):
                y = low + first + index * pitch
                self._add("cont", db.Box(x, y, x + cont, y + cont))

    def _check_latch_up(self, regions):
        empty = db.Region()
        activ, psd, nwell = regions.get("activ", empty), regions.get("psd", empty), regions.get("nwell", empty)
        if self.kind == "substrate":
            rule, diffusion = "LU.b", activ - psd - nwell
        else:
            rule, diffusion = "LU.a", activ & psd
        reach = rule_nm(rule)
        core = self.inner.enlarged(-reach, -reach)
        if core.empty() or core.width() <= 0 or core.height() <= 0:
            return
        far = diffusion & db.Region(core)
        if not far.is_empty():
            raise GuardRingError(f"shapes hold diffusion at {far.bbox()} more than {tech.rule(rule):g} um from the "
                                 f"ring, the only tie ({rule})")

