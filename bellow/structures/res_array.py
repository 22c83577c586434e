"""A row of equal rppd units for resistor ratios, common-centroid, with a dummy at both ends."""

import klayout.db as db

from .. import tech
from ..devices.primitive import Primitive, length_nm
from ..devices.rppd import DEVICE, draw_strips
from ..errors import Refusal
from ..netlist import Instance, NetlistError, um
from ..tech import rule_nm
from .guard_ring import GuardRing
from .mos_array import common_centroid


class ResArrayError(Refusal):
    """An array that the rules or a common centroid cannot hold."""


def centroid_pattern(ratio):
    """Unit order of devices A and B for a ratio a:b, mirrored about its middle so the centroids coincide."""
    if not isinstance(ratio, (tuple, list)) or len(ratio) != 2:
        raise ResArrayError(f"ratio must be two unit counts (a, b), not {ratio!r}")
    for count in ratio:
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ResArrayError(f"ratio {ratio!r}: each unit count must be a whole number, 1 or more")
    a, b = ratio
    if a % 2 and b % 2:
        raise ResArrayError(f"ratio {a}:{b} has two odd counts, which no row can centre on one point; "
                            f"use {2 * a}:{2 * b}")
    half = (a + b) // 2
    side = "".join("A" if (index + 1) * (a // 2) // half > index * (a // 2) // half else "B"
                   for index in range(half))
    middle = "A" if a % 2 else "B" if b % 2 else ""
    return side + middle + side[::-1]


def spread(intervals):
    """Level of every (left, right) column interval, lowest free level first, none sharing a column."""
    ends, levels = [], {}
    for interval in sorted(intervals):
        left, right = interval
        for level, end in enumerate(ends):
            if end < left:
                ends[level] = right
                levels[interval] = level
                break
        else:
            levels[interval] = len(ends)
            ends.append(right)
    return levels


class ResArray(Primitive):
    """Equal w by l rppd units in one row, in the order that pattern spells, inside a substrate ring.

    Each letter is one device, whose units are joined in series from its port a (the bottom head of
    its leftmost unit) alternately at the top and the bottom, as Rppd joins its segments. A dummy
    unit stands at both ends of the row, with both heads on the ring. Every head has a Metal1 strap
    of the same length away from the row and exactly one Via1 on it, to a Metal2 join track near the
    heads or, for a port, to a Metal2 pad beyond the tracks that runs out over the ring. Every unit
    therefore carries the same contacts and vias, and no metal but its heads lies near a body.
    """

    def __init__(self, w, l, pattern=None, ratio=None, kit=tech.KIT):
        try:
            tech.kit_root(kit)
        except tech.TechError as error:
            raise ResArrayError(f"kit: {error}") from error
        self.kit = kit
        self.w = length_nm(ResArrayError, "w", w, *tech.RPPD_RANGE["w"], greatest_reason=", the kit's largest rppd")
        self.l = length_nm(ResArrayError, "l", l, *tech.RPPD_RANGE["l"], greatest_reason=", the kit's largest rppd")
        if (pattern is None) == (ratio is None):
            raise ResArrayError("give either a pattern or a ratio, not both or neither")
        self.pattern = centroid_pattern(ratio) if ratio is not None else self._check_pattern(pattern)
        super().__init__()
        self._place()

    @staticmethod
    def _check_pattern(pattern):
        if not isinstance(pattern, str) or not pattern or not pattern.isalpha() or not pattern.isascii() \
                or not pattern.isupper():
            raise ResArrayError(f"pattern must be a string of capital letters, one per unit, not {pattern!r}")
        if not common_centroid([pattern]):
            raise ResArrayError(f"pattern {pattern!r} is not common-centroid: the mean unit positions of its "
                                f"devices differ")
        return pattern

    @property
    def name(self):
        return f"res_array_w{self.w}_l{self.l}_{self.pattern}"

    @property
    def letters(self):
        return sorted(set(self.pattern))

    @property
    def device_area_um2(self):
        """Body area of the units, dummies left out."""
        return len(self.pattern) * self.w * self.l / 1e6

    def units(self, letter):
        """Columns of a device's units; column 0 and the last are the dummies."""
        return [index + 1 for index, other in enumerate(self.pattern) if other == letter]

    def chain(self, letter):
        """Ends of a device in order: (column, side) of port a, each join, and port b."""
        columns = self.units(letter)
        joins = [(columns[index], columns[index + 1], "top" if index % 2 == 0 else "bottom")
                 for index in range(len(columns) - 1)]
        last = "top" if len(columns) % 2 else "bottom"
        return (columns[0], "bottom"), joins, (columns[-1], last)

    def _place(self):
        cont, m1_cap = rule_nm("Cnt.a"), rule_nm("M1.c1")
        via, via_m1, via_m1_cap = rule_nm("V1.a"), rule_nm("V1.c"), rule_nm("V1.c1")
        via_m2, via_m2_cap = rule_nm("M2.c"), rule_nm("M2.c1")
        track_pitch = rule_nm("M2.a") + rule_nm("M2.b")
        inset = rule_nm("Cnt.d") - m1_cap
        w = self.w
        columns = len(self.pattern) + 2
        self.pitch, lefts, rows = draw_strips(self, w, self.l, columns)
        self.bodies = [db.Box(x, 0, x + w, self.l) for x in lefts]

        # Head pads
        pads = {}
        for column, x in enumerate(lefts):
            for side, y in rows.items():
                pads[column, side] = self._add("metal1", db.Box(x + inset, y - m1_cap, x + w - inset, y + cont + m1_cap))
        self.pads = pads

        # Distances outward from the pads' outer edges, and y on each side
        edge = {"top": pads[0, "top"].top, "bottom": pads[0, "bottom"].bottom}

        def span(side, near, far):
            if side == "top":
                return edge[side] + near, edge[side] + far
            return edge[side] - far, edge[side] - near

        # Join levels on each side
        joins = {"top": [], "bottom": []}
        ends = {}
        for letter in self.letters:
            first, links, last = self.chain(letter)
            ends[letter] = (first, last)
            for left, right, side in links:
                joins[side].append((left, right))
        levels = {side: spread(intervals) for side, intervals in joins.items()}
        depth = max(len(set(found.values())) for found in levels.values())

        # Port vias stand beyond the last track, so their Metal2 can leave the row outward
        port_near = (depth - 1) * track_pitch + via + via_m2 + rule_nm("M2.b") + via_m2_cap if depth else 0
        strap_far = port_near + via + via_m1_cap

        # Straps, one per head, all equally long
        strap = via + 2 * via_m1
        centres = [x + tech.snap_down(w // 2) for x in lefts]
        self.straps = {}
        for (column, side), pad in pads.items():
            near_y, far_y = span(side, 0, strap_far)
            inner = pad.bottom if side == "top" else pad.top
            box = db.Box(centres[column] - strap // 2, min(inner, near_y), centres[column] + strap // 2, max(inner, far_y))
            self.straps[column, side] = self._add("metal1", box)

        # Join tracks on Metal2, a Via1 at each end
        for side, found in levels.items():
            for (left, right), level in found.items():
                low, high = span(side, level * track_pitch, level * track_pitch + via)
                for column in (left, right):
                    x = centres[column] - via // 2
                    self._add("via1", db.Box(x, low, x + via, high))
                self._add("metal2", db.Box(centres[left] - via // 2 - via_m2_cap, low - via_m2,
                                           centres[right] + via // 2 + via_m2_cap, high + via_m2))

        # Ports on Metal2 over a Via1, so that every head of every unit has one contact row and one Via1
        port_pads = []
        for letter, (first, last) in ends.items():
            for end, (column, side) in zip("ab", (first, last)):
                low, high = span(side, port_near, port_near + via)
                x = centres[column] - via // 2
                self._add("via1", db.Box(x, low, x + via, high))
                pad = self._add("metal2", db.Box(x - via_m2, low - via_m2_cap, x + via + via_m2, high + via_m2_cap))
                self.ports[f"{letter.lower()}{end}"] = pad
                port_pads.append((side, pad))

        # Ring, then the dummies' straps reach into it
        self.ring = GuardRing.around("substrate", self.shapes, kit=self.kit)
        for key, boxes in self.ring.shapes.items():
            self.shapes.setdefault(key, []).extend(boxes)
        self.ports["bulk"] = self.ring.ports["ring"]
        outer = self.ring.outer
        for column in (0, columns - 1):
            self.straps[column, "top"].top = outer.top
            self.straps[column, "bottom"].bottom = outer.bottom

        # Port pads run out over the ring, and never below the least Metal2 area
        least = tech.snap_up(-(-round(tech.rule("M2.d") * 1e6) // (via + 2 * via_m2)))
        for side, pad in port_pads:
            if side == "top":
                pad.top = max(outer.top, pad.bottom + least)
            else:
                pad.bottom = min(outer.bottom, pad.top - least)

    def centroids(self):
        """Centre of body area of each device, from the drawn bodies, in nm."""
        found = {}
        for letter in self.letters:
            boxes = [self.bodies[column] for column in self.units(letter)]
            area = sum(box.area() for box in boxes)
            found[letter] = (sum(box.area() * box.center().x for box in boxes) / area,
                             sum(box.area() * box.center().y for box in boxes) / area)
        return found

    def instances(self, prefix, nets):
        """One kit rppd line per unit, each device in series from its a to its b, and a shorted line per dummy.

        nets maps every port (aa, ab, ba, bb, ..., bulk) to its net.
        """
        wanted = [f"{letter.lower()}{end}" for letter in self.letters for end in "ab"] + ["bulk"]
        if not isinstance(nets, dict) or sorted(nets) != sorted(wanted):
            raise NetlistError(f"{self.name}: nets must name exactly the ports {wanted}, not {nets!r}")
        params = {"w": um(self.w), "l": um(self.l)}
        bulk = nets["bulk"]
        found = []
        for letter in self.letters:
            count = len(self.units(letter))
            chain = [nets[f"{letter.lower()}a"]] + [f"{prefix}{letter}_n{index}" for index in range(1, count)] + \
                [nets[f"{letter.lower()}b"]]
            found += [Instance(f"{prefix}{letter}{index + 1}", [chain[index], chain[index + 1], bulk], DEVICE, params)
                      for index in range(count)]
        found += [Instance(f"{prefix}DUM{index}", [bulk] * 3, DEVICE, params) for index in (1, 2)]
        return found
