"""Layout check of matched MOS groups: a guard ring of their own and dummy gates at every row end."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import cli
from . import layout as placing
from . import tech
from .errors import Refusal

# Rows of one cluster may lie this far apart, across or along the rows. MosArray puts its Metal2
# buses between rows, 2.9 um for a pair and 4.5 um for four devices in tc_mos_array.
CLUSTER_GAP_UM = 10.0

NAMED_GROUPS = ("pair_", "mirror_")

CONDUCTORS = ["gatpoly", "cont", "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5"]
TEXTS = {"metal1": "metal1_text", "metal2": "metal2_text", "metal3": "metal3_text", "metal4": "metal4_text",
         "metal5": "metal5_text"}
TAP_OF = {"nmos": "ptap", "pmos": "ntap"}
RING_WORDS = {"ptap": "substrate-tap", "ntap": "n-well tap"}


class CheckError(Refusal):
    """A layout that the check cannot read, so it cannot judge it."""


@dataclass
class Finger:
    kind: str
    w: float
    l: float
    gate: int
    sd: tuple
    box: db.Box
    row: int = -1

    @property
    def dummy(self):
        return self.sd[0] == self.sd[1]


@dataclass
class Group:
    kind: str
    fingers: list
    source: int
    names: list = field(default_factory=list)


class Extraction:
    """Fingers, nets and taps of one flattened top cell."""

    def __init__(self, layout, top):
        self.top = top
        self.net_names = {}
        self.supply = set()
        self.labelled = set()
        self._extract(layout, top)
        self._rows()

    def _extract(self, layout, top):
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        l2n.threads = 1
        # Regions made here live in the extractor's store, so the extractor must outlive them
        self.l2n = l2n

        def drawn(key):
            return l2n.make_layer(layout.layer(*tech.layer(key)), key)

        activ, nwell, psd = drawn("activ"), drawn("nwell"), drawn("psd")
        conductors = {key: drawn(key) for key in CONDUCTORS}
        texts = {metal: l2n.make_text_layer(layout.layer(*tech.layer(text)), text) for metal, text in TEXTS.items()}
        poly = conductors["gatpoly"]

        # Device and tap layers
        gate = activ & poly
        diffusion = activ - poly
        layers = {
            "ngate": gate - nwell - psd,
            "pgate": gate & nwell & psd,
            "ndiff": diffusion - nwell - psd,
            "pdiff": diffusion & nwell & psd,
            "ptap": (activ & psd) - nwell - poly,
            "ntap": (activ & nwell) - psd - poly,
        }
        for name, region in layers.items():
            l2n.register(region, name)
        self.activ = activ.merged()
        self.taps = {kind: layers[kind].merged() for kind in ("ptap", "ntap")}

        l2n.extract_devices(db.DeviceExtractorMOS3Transistor("nmos"),
                            {"SD": layers["ndiff"], "G": layers["ngate"], "P": poly})
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor("pmos"),
                            {"SD": layers["pdiff"], "G": layers["pgate"], "P": poly})

        # Connectivity up to Metal5
        stack = [conductors[key] for key in CONDUCTORS]
        for region in stack + [layers[key] for key in ("ndiff", "pdiff", "ptap", "ntap")] + [nwell]:
            l2n.connect(region)
        for key in ("ndiff", "pdiff", "ptap", "ntap"):
            l2n.connect(layers[key], conductors["cont"])
        for lower, upper in zip(stack, stack[1:]):
            l2n.connect(lower, upper)
        for metal, text in texts.items():
            l2n.connect(conductors[metal], text)
        l2n.connect(layers["ntap"], nwell)
        l2n.extract_netlist()

        circuit = l2n.netlist().circuit_by_name(top.name)
        if circuit is None:
            raise CheckError(f"{top.name}: extraction gave no circuit for the top cell")
        for net in circuit.each_net():
            key = net.cluster_id
            self.net_names[key] = net.expanded_name()
            if net.name:
                self.labelled.add(key)
            for tap in ("ptap", "ntap"):
                if not l2n.shapes_of_net(net, layers[tap], True).is_empty():
                    self.supply.add(key)

        self.fingers = []
        gates = {"nmos": layers["ngate"], "pmos": layers["pgate"]}
        for device in circuit.each_device():
            kind = device.device_class().name
            nets = [device.net_for_terminal(name) for name in ("S", "G", "D")]
            if any(net is None for net in nets):
                raise CheckError(f"{top.name}: a {kind} at {device.trans.disp} has an unconnected terminal")
            source, gate_net, drain = (net.cluster_id for net in nets)
            centre = device.trans.disp
            point = db.Point(round(centre.x / layout.dbu), round(centre.y / layout.dbu))
            shape = gates[kind].interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
            if shape.count() != 1:
                raise CheckError(f"{top.name}: no single gate shape under the {kind} at {centre}")
            self.fingers.append(Finger(kind, round(device.parameter("W"), 4), round(device.parameter("L"), 4),
                                       gate_net, tuple(sorted((source, drain))), shape.bbox()))

    def _rows(self):
        """Each finger's Activ polygon is its row; rows near each other form a cluster."""
        self.row_boxes = []
        polygons = list(self.activ.each())
        for finger in self.fingers:
            for index, polygon in enumerate(polygons):
                if polygon.bbox().contains(finger.box.center()) and polygon.inside(finger.box.center()):
                    finger.row = index
                    break
            else:
                raise CheckError(f"{self.top.name}: the gate at {finger.box} lies on no Activ")
        used = sorted({finger.row for finger in self.fingers})
        boxes = {index: polygons[index].bbox() for index in used}
        self.row_boxes = boxes

        gap = round(CLUSTER_GAP_UM * 1000)
        parent = {index: index for index in used}

        def root(index):
            while parent[index] != index:
                parent[index] = parent[parent[index]]
                index = parent[index]
            return index

        for first in used:
            for second in used:
                if first < second and boxes[first].enlarged(gap, gap).touches(boxes[second]):
                    parent[root(first)] = root(second)
        self.cluster = {index: root(index) for index in used}

    def name(self, net):
        return self.net_names[net]


@dataclass
class Device:
    """Fingers with one gate and one pair of diffusion nets, dummies left out."""

    kind: str
    w: float
    l: float
    gate: int
    sd: tuple
    fingers: list

    @property
    def diode(self):
        return self.gate in self.sd


def devices(extraction):
    found = {}
    for finger in extraction.fingers:
        if finger.dummy:
            continue
        key = (finger.kind, finger.w, finger.l, finger.gate, finger.sd)
        found.setdefault(key, Device(*key, []))
        found[key].fingers.append(finger)
    return list(found.values())


def clusters_of(device, extraction):
    return {extraction.cluster[finger.row] for finger in device.fingers}


def series_node(net, extraction):
    """The inside of a series string: the diffusion of exactly two devices and nothing else.

    A device here is every finger with the same gate and diffusion nets, so that two stacked
    devices of several fingers each are a string too. A dummy on the net counts as a third device.
    """
    if net in extraction.labelled or net in extraction.supply:
        return False
    if any(finger.gate == net for finger in extraction.fingers):
        return False
    touching = {(finger.kind, finger.w, finger.l, finger.gate, finger.sd)
                for finger in extraction.fingers if net in finger.sd}
    return len(touching) == 2


def groups(extraction):
    """Matched groups by connectivity: mirrors share gate and source, pairs share a source that is no supply."""
    found = devices(extraction)
    parent = list(range(len(found)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    def related(first, second):
        if (first.kind, first.w, first.l) != (second.kind, second.w, second.l):
            return None
        if not clusters_of(first, extraction) & clusters_of(second, extraction):
            return None
        for net in set(first.sd) & set(second.sd):
            if series_node(net, extraction):
                continue
            if first.gate == second.gate and any(
                    other.diode and other.gate == first.gate and net in other.sd and other.gate != net
                    and (other.kind, other.w, other.l) == (first.kind, first.w, first.l)
                    and clusters_of(other, extraction) & clusters_of(first, extraction)
                    for other in found):
                return net
            if first.gate != second.gate and net not in extraction.supply:
                return net
        return None

    links = []
    for i, first in enumerate(found):
        for j in range(i + 1, len(found)):
            net = related(first, found[j])
            if net is not None:
                parent[root(i)] = root(j)
                links.append((i, net))

    members = {}
    for index, device in enumerate(found):
        members.setdefault(root(index), []).append(device)
    result = []
    for top, group in members.items():
        if len(group) < 2:
            continue
        nets = [net for index, net in links if root(index) == top]
        source = max(set(nets), key=nets.count)
        kind = "mirror" if len({device.gate for device in group}) < len(group) else "pair"
        result.append(Group(kind, [finger for device in group for finger in device.fingers], source))
    return result


def named_cells(layout, top):
    """Instances of cells that the generator names as a pair or a mirror, as (name, box in top)."""
    found = []
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        cell = iterator.inst_cell()
        if cell.name.startswith(NAMED_GROUPS):
            found.append((cell.name, cell.bbox().transformed(iterator.trans() * iterator.inst_trans())))
        iterator.next()
    return found


def add_named(found, named, extraction):
    for name, box in named:
        inside = [finger for finger in extraction.fingers if not finger.dummy and box.contains(finger.box.center())]
        if not inside:
            continue
        ids = {id(finger) for finger in inside}
        for group in found:
            if {id(finger) for finger in group.fingers} == ids:
                group.names.append(name)
                break
        else:
            kind = "mirror" if name.startswith("mirror_") else "pair"
            shared = set.intersection(*(set(finger.sd) for finger in inside))
            source = min(shared) if shared else inside[0].sd[0]
            found.append(Group(kind, inside, source, [name]))


def describe(group, extraction):
    first = group.fingers[0]
    gates = sorted({extraction.name(finger.gate) for finger in group.fingers})
    text = (f"{first.kind} {group.kind} W={first.w:g} L={first.l:g} on gates {', '.join(gates)}, "
            f"source {extraction.name(group.source)}")
    if group.names:
        text += f" (cell {', '.join(group.names)})"
    return text


def holes(region):
    """Every hole of the merged region as a polygon of its own."""
    found = []
    for polygon in region.each():
        for index in range(polygon.holes()):
            found.append(db.Polygon(list(polygon.each_point_hole(index))))
    return found


def innermost(rings):
    return min(rings, key=lambda ring: ring.area())


def ring_findings(group, groups_found, extraction):
    tap = TAP_OF[group.fingers[0].kind]
    rows = db.Region([extraction.row_boxes[row] for row in {finger.row for finger in group.fingers}])
    enclosing = [hole for hole in holes(extraction.taps[tap]) if (rows - db.Region(hole)).is_empty()]
    if not enclosing:
        return [f"guard ring missing (no closed {RING_WORDS[tap]} ring encloses its rows)"]
    inner = innermost(enclosing)
    found = []
    for other in groups_found:
        if other is group:
            continue
        if any(inner.inside(finger.box.center()) for finger in other.fingers):
            found.append(f"its innermost guard ring also encloses {describe(other, extraction)}")
    return found


def row_findings(group, extraction):
    found = []
    for row in sorted({finger.row for finger in group.fingers}):
        box = extraction.row_boxes[row]
        fingers = [finger for finger in extraction.fingers if finger.row == row]
        xs = [finger.box.center().x for finger in fingers]
        ys = [finger.box.center().y for finger in fingers]
        along_x = max(xs) - min(xs) >= max(ys) - min(ys)
        fingers.sort(key=lambda finger: finger.box.center().x if along_x else finger.box.center().y)
        ends = ("left", "right") if along_x else ("bottom", "top")
        where = f"y = {box.center().y / 1000:g} um" if along_x else f"x = {box.center().x / 1000:g} um"
        for end, finger in zip(ends, (fingers[0], fingers[-1])):
            if not finger.dummy:
                found.append(f"no dummy gate at the {end} end of its row at {where}")
    return found


def check_top(layout, top):
    """Findings for one top cell, each a line naming the group, and the number of groups."""
    named = named_cells(layout, top)
    top.flatten(-1, True)
    extraction = Extraction(layout, top)
    found = groups(extraction)
    add_named(found, named, extraction)
    lines = []
    for group in found:
        for problem in ring_findings(group, found, extraction) + row_findings(group, extraction):
            lines.append(f"{top.name}: group {describe(group, extraction)}: {problem}")
    return lines, len(found)


def read(path):
    try:
        layout = placing.read_gds(path)
    except placing.GdsError as error:
        raise CheckError(str(error)) from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, one expected")
    top = tops[0]
    if top.bbox().empty():
        raise CheckError(f"{path}: the top cell {top.name} is empty")
    return layout, top


def main(argv=None):
    parser = argparse.ArgumentParser(description="check matched MOS groups in GDS files for guard rings and dummies")
    parser.add_argument("gds", nargs="*", type=Path)
    args = parser.parse_args(argv)
    if not args.gds:
        raise CheckError("no GDS file given")
    failed = False
    for path in args.gds:
        layout, top = read(path)
        lines, count = check_top(layout, top)
        for line in lines:
            print(line)
        failed |= bool(lines)
        print(f"{top.name}: {count} matched group(s), {len(lines)} finding(s)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(cli.run("check-layout", main))
