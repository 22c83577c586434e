import klayout.db as db
import pytest

from bellow import tech, testcells
from bellow.devices.mos import Mos
from bellow.devices.rppd import Rppd
from bellow.structures.guard_ring import GuardRing, GuardRingError

KINDS = ("substrate", "well")


def region(shapes, key):
    return db.Region(shapes.get(key, [])).merged()


def nm(name):
    return tech.rule_nm(name)


# Parameter limits
@pytest.mark.parametrize("parameter, value", [
    ("kind", "ring"),
    ("kind", ""),
    ("kind", None),
    ("width", 0.295),
    ("width", 0.302),
    ("width", 12.165),
    ("width", float("nan")),
    ("width", True),
    ("width", "0.3u"),
    ("width", None),
    ("kit", "nokit"),
    ("inner", db.Box()),
    ("inner", db.Box(0, 0, 0, 1000)),
    ("inner", db.Box(0, 0, 1000, 0)),
    ("inner", db.Box(0, 0, 1002, 1000)),
    ("inner", db.DBox(0, 0, 1, 1)),
    ("inner", (0, 0, 1000, 1000)),
    ("inner", None),
])
def test_refused(parameter, value):
    options = {"kind": "substrate", "inner": db.Box(0, 0, 1000, 1000), "width": 0.3, parameter: value}
    with pytest.raises(GuardRingError, match=rf"\b{parameter}\b"):
        GuardRing(**options)


@pytest.mark.parametrize("width", [0.3, 0.305, 12.16])
def test_width_limits_accepted(width):
    GuardRing("substrate", db.Box(0, 0, 1000, 1000), width)


# Least inner boxes: pSD.b + 2 pSD.c1 = 0.37 um and pSD.l over the pSD hole for a substrate ring,
# Act.b and Act.e for a well ring, and M1.e across the hole once the ring is wider than 0.3 um
@pytest.mark.parametrize("kind, width, refused, accepted, rule", [
    ("substrate", 0.3, (365, 2000), (370, 2000), "pSD.b"),
    ("substrate", 0.3, (555, 560), (560, 560), "pSD.l"),
    ("well", 0.3, (205, 2000), (210, 2000), "Act.b"),
    ("well", 0.3, (385, 385), (390, 390), "Act.e"),
    ("well", 0.305, (215, 2000), (220, 2000), "M1.e"),
])
def test_least_inner(kind, width, refused, accepted, rule):
    with pytest.raises(GuardRingError, match=rf"inner.*{rule}"):
        GuardRing(kind, db.Box(0, 0, *refused), width)
    GuardRing(kind, db.Box(0, 0, *accepted), width)


def test_m1e_notch_only_for_wide_ring():
    GuardRing("well", db.Box(0, 0, 215, 2000), 0.3)


@pytest.mark.parametrize("shapes", [
    {},
    [],
    None,
    {"poly": [db.Box(0, 0, 1000, 1000)]},
    {"activ": db.Box(0, 0, 1000, 1000)},
    {"activ": [db.Box()]},
    {"activ": [db.Box(0, 0, 0, 1000)]},
    {"activ": [(0, 0, 1000, 1000)]},
    {"activ": [db.DBox(0, 0, 1, 1)]},
    {"activ": "box"},
    {"metal2": [db.Box(0, 0, 1000, 1000)], "via1": [db.Box(0, 0, 190, 190)]},
])
def test_around_refuses_garbled_shapes(shapes):
    with pytest.raises(GuardRingError, match=r"\bshapes\b"):
        GuardRing.around("substrate", shapes)


@pytest.mark.parametrize("parameter, value", [("kind", "ptap"), ("width", 0.295), ("width", 0.302), ("kit", "nokit")])
def test_around_refused(parameter, value):
    options = {"kind": "substrate", "shapes": {"activ": [db.Box(0, 0, 1000, 1000)]}, "width": 0.3, parameter: value}
    with pytest.raises(GuardRingError, match=rf"\b{parameter}\b"):
        GuardRing.around(**options)


def test_well_ring_refuses_nmos():
    with pytest.raises(GuardRingError, match=r"shapes.*NMOS"):
        GuardRing.around("well", Mos("sg13_lv_nmos", 1.0, 0.13, tap=False).shapes)


# Latch-up: the ring is the only tie, so diffusion must lie within 20 um of it. A 39.58 um
# square keeps exactly 20 um at its centre with Act.b (and pSD.d + pSD.c1, or pSD.d1) of 0.21 um.
@pytest.mark.parametrize("kind, rule", [("substrate", "LU.b"), ("well", "LU.a")])
def test_latch_up_reach(kind, rule):
    def shapes(side):
        activ = db.Box(0, 0, side, side)
        if kind == "substrate":
            return {"activ": [activ]}
        return {"activ": [activ], "psd": [activ.enlarged(nm("pSD.c"), nm("pSD.c"))]}

    ring = GuardRing.around(kind, shapes(39580))
    assert ring.inner == db.Box(-210, -210, 39790, 39790)
    with pytest.raises(GuardRingError, match=rf"shapes.*{rule}"):
        GuardRing.around(kind, shapes(39590))


# Geometry
RINGS = [(kind, inner, width) for kind in KINDS for inner, width in [
    (db.Box(0, 0, 560, 560), 0.3),
    (db.Box(0, 0, 1000, 400), 0.3),
    (db.Box(-3000, -500, 4000, 2600), 0.3),
    (db.Box(0, 0, 2005, 1195), 0.305),
    (db.Box(0, 0, 5000, 5000), 0.66),
    (db.Box(0, 0, 3000, 20000), 1.5),
]]


@pytest.fixture(params=RINGS, ids=lambda ring: f"{ring[0]}-{ring[1].width()}x{ring[1].height()}-{ring[2]}")
def ring(request):
    return GuardRing(*request.param)


@pytest.mark.parametrize("key", ["activ", "metal1"])
def test_closed_ring(ring, key):
    merged = region(ring.shapes, key)
    assert merged.count() == 1
    polygon = next(merged.each())
    assert polygon.holes() == 1
    assert polygon.bbox() == ring.inner.enlarged(ring.width, ring.width)
    hole = db.Region(polygon.bbox()) - merged
    assert hole.merged().bbox() == ring.inner
    assert merged.area() == polygon.bbox().area() - ring.inner.area()


def test_implant_or_well(ring):
    activ = region(ring.shapes, "activ")
    outer = ring.inner.enlarged(ring.width, ring.width)
    if ring.kind == "substrate":
        psd = region(ring.shapes, "psd")
        assert psd.count() == 1 and next(psd.each()).holes() == 1
        edge = nm("pSD.c1")
        assert (psd ^ (db.Region(outer.enlarged(edge, edge)) - db.Region(ring.inner.enlarged(-edge, -edge)))).is_empty()
        assert region(ring.shapes, "nwell").is_empty()
    else:
        assert (region(ring.shapes, "nwell") ^ db.Region(outer.enlarged(nm("NW.e"), nm("NW.e")))).is_empty()
        assert (activ - region(ring.shapes, "nwell").sized(-nm("NW.e"))).is_empty()
        assert region(ring.shapes, "psd").is_empty()


def test_contacts_inside_activ_and_under_metal(ring):
    contacts = region(ring.shapes, "cont")
    assert (contacts - region(ring.shapes, "activ").sized(-nm("Cnt.c"))).is_empty()
    assert (contacts - region(ring.shapes, "metal1")).is_empty()
    for box in ring.shapes["cont"]:
        assert box.width() == box.height() == nm("Cnt.a")
    assert contacts.count() == len(ring.shapes["cont"])
    assert contacts.space_check(nm("Cnt.b")).is_empty()


def side_rows(ring):
    """Contacts of each side, sorted along it: bottom, top, left, right."""
    outer = ring.inner.enlarged(ring.width, ring.width)
    contacts = ring.shapes["cont"]
    lowest, highest = min(box.bottom for box in contacts), max(box.bottom for box in contacts)
    bottom = sorted((box for box in contacts if box.bottom == lowest), key=lambda box: box.left)
    top = sorted((box for box in contacts if box.bottom == highest), key=lambda box: box.left)
    columns = [box for box in contacts if box.bottom not in (lowest, highest)]
    left = sorted((box for box in columns if box.right < ring.inner.left), key=lambda box: box.bottom)
    right = sorted((box for box in columns if box.left > ring.inner.right), key=lambda box: box.bottom)
    assert len(bottom) + len(top) + len(left) + len(right) == len(contacts)
    return outer, bottom, top, left, right


def test_contacts_on_pitch_and_centred(ring):
    pitch = nm("Cnt.a") + nm("Cnt.b")
    outer, bottom, top, left, right = side_rows(ring)
    for boxes, along in ((bottom, "left"), (top, "left"), (left, "bottom"), (right, "bottom")):
        starts = [getattr(box, along) for box in boxes]
        assert {upper - lower for lower, upper in zip(starts, starts[1:])} <= {pitch}
    assert bottom and top
    # Rows centred along the ring, and every row centred across its side, within a grid step
    assert abs((bottom[0].left - outer.left) - (outer.right - bottom[-1].right)) <= tech.GRID_NM
    assert abs((bottom[0].bottom - outer.bottom) - (ring.inner.bottom - bottom[0].top)) <= tech.GRID_NM
    if left:
        assert abs((left[0].bottom - bottom[0].top) - (top[0].bottom - left[-1].top)) <= tech.GRID_NM
        assert abs((left[0].left - outer.left) - (ring.inner.left - left[0].right)) <= tech.GRID_NM
        assert left[0].bottom - bottom[0].top >= nm("Cnt.b")


@pytest.mark.parametrize("inner, columns, rows", [
    # A row is the outer length less 2 Cnt.c (1.02 um: 3 contacts at 0.34 um pitch), and a column
    # the outer height less 0.41 um at each end for the row's inset, contact and Cnt.b (0.34 um: 1)
    (db.Box(0, 0, 560, 560), 3, 1),
    # 4.46 um: 13 contacts, and 2.38 um: 7
    (db.Box(0, 0, 4000, 2600), 13, 7),
])
def test_contact_count(inner, columns, rows):
    outer, bottom, top, left, right = side_rows(GuardRing("substrate", inner))
    assert len(bottom) == len(top) == columns
    assert len(left) == len(right) == rows


def test_port_is_bottom_metal(ring):
    outer = ring.inner.enlarged(ring.width, ring.width)
    assert ring.ports["ring"] == db.Box(outer.left, outer.bottom, outer.right, ring.inner.bottom)
    assert any(box is ring.ports["ring"] for box in ring.shapes["metal1"])


def test_shapes_on_grid(ring):
    for boxes in ring.shapes.values():
        for box in boxes:
            assert all(edge % tech.GRID_NM == 0 for edge in (box.left, box.bottom, box.right, box.top))


def test_name_holds_place_and_size():
    names = {GuardRing("substrate", box).name for box in (db.Box(0, 0, 1000, 1000), db.Box(-5, 0, 995, 1000))}
    names.add(GuardRing("well", db.Box(0, 0, 1000, 1000)).name)
    names.add(GuardRing("substrate", db.Box(0, 0, 1000, 1000), 0.35).name)
    assert len(names) == 4


# around, by hand
ACTIV = db.Box(0, 0, 1000, 1000)


@pytest.mark.parametrize("kind, metal1, inner", [
    # Metal1 100 nm left of the Activ needs 180 nm more (M1.b), 280 nm against 210 nm (Act.b, pSD.d + pSD.c1)
    ("substrate", db.Box(-100, 200, 500, 400), db.Box(-280, -210, 1210, 1210)),
    # Metal1 20 nm left of the Activ needs 200 nm, so the Activ binds
    ("substrate", db.Box(-20, 200, 500, 400), db.Box(-210, -210, 1210, 1210)),
    ("well", db.Box(-100, 200, 500, 400), db.Box(-280, -210, 1210, 1210)),
    ("well", db.Box(-20, 200, 500, 400), db.Box(-210, -210, 1210, 1210)),
    # Metal1 above the Activ binds the top instead
    ("substrate", db.Box(200, 500, 400, 1100), db.Box(-210, -210, 1210, 1280)),
])
def test_around_by_hand(kind, metal1, inner):
    assert GuardRing.around(kind, {"activ": [ACTIV], "metal1": [metal1]}).inner == inner


# One 2 um square alone on each layer, and the distance from it to the inner Activ edge in nm
@pytest.mark.parametrize("kind, layers, distance", [
    ("substrate", ("activ",), 210),       # Act.b, and pSD.d + pSD.c1 as well
    ("substrate", ("gatpoly",), 70),      # Gat.d
    ("substrate", ("metal1",), 220),      # M1.e, since the square is wider than 0.3 um
    ("substrate", ("cont",), 110),        # Cnt.b less the row's 70 nm inset from the inner edge
    ("substrate", ("cont", "gatpoly"), 140),  # Cnt.e
    ("substrate", ("salblock",), 200),    # Sal.d
    ("substrate", ("psd",), 340),         # pSD.b + pSD.c1
    ("substrate", ("extblock",), 340),    # EXTB.c + pSD.c1
    ("substrate", ("nwell",), 240),       # NW.f
    ("substrate", ("activ", "gatpoly"), 330),  # pSD.j + pSD.c1 from the NMOS gate
    ("substrate", ("activ", "psd"), 340),  # p+ Activ: pSD.b + pSD.c1 from its pSD
    ("well", ("psd",), 30),               # pSD.d1
    ("well", ("nwell",), None),
    ("well", ("extblock",), None),
    ("substrate", ("metal2", "via1", "metal1_pin", "mim"), None),
])
def test_around_one_layer_by_hand(kind, layers, distance):
    square = db.Box(0, 0, 2000, 2000)
    shapes = {key: [square] for key in layers}
    if distance is None:
        with pytest.raises(GuardRingError, match=r"\bshapes\b"):
            GuardRing.around(kind, shapes)
        return
    assert GuardRing.around(kind, shapes).inner == square.enlarged(distance, distance)


def test_around_nmos_gate_by_hand():
    # A lone 0.13 x 1 um NMOS gate. Along x the diffusion (Act.c, 0.23 um) and then pSD.d + pSD.c1
    # put the ring 0.44 um from the channel, past pSD.j + pSD.c1 (0.33 um). Along y pSD.j + pSD.c1
    # binds, past the end caps (Gat.c, 0.18 um) and Gat.d, 0.25 um.
    activ = db.Box(-230, 0, 360, 1000)
    gate = db.Box(0, -180, 130, 1180)
    ring = GuardRing.around("substrate", {"activ": [activ], "gatpoly": [gate]})
    assert ring.inner == db.Box(-440, -330, 570, 1330)


def test_around_snaps_outward():
    ring = GuardRing.around("well", {"activ": [db.Box(1, -3, 1002, 998)]})
    assert ring.inner == db.Box(-210, -215, 1215, 1210)


@pytest.mark.parametrize("metal1, width", [(db.Box(0, 0, 200, 200), 560), (db.Box(0, 0, 190, 200), 560)])
def test_around_grows_to_least(metal1, width):
    ring = GuardRing.around("substrate", {"metal1": [metal1]})
    assert ring.inner.width() == ring.inner.height() == width
    assert ring.inner.contains(metal1.enlarged(nm("M1.b"), nm("M1.b")).p1)
    assert ring.inner.contains(metal1.enlarged(nm("M1.b"), nm("M1.b")).p2)


def test_around_wide_metal_keeps_m1e():
    wide_plate = db.Box(0, 0, 305, 2000)
    assert GuardRing.around("well", {"metal1": [wide_plate]}).inner.left == -nm("M1.e")
    assert GuardRing.around("well", {"metal1": [db.Box(0, 0, 300, 2000)]}).inner.left == -nm("M1.b")
    assert GuardRing.around("well", {"metal1": [db.Box(0, 0, 300, 2000)]}, width=0.305).inner.left == -nm("M1.e")


# Spacing measured from the drawn shapes
def breaks(ring, shapes):
    """Rules between the ring and the shapes it encloses that the drawn layout breaks."""
    mine = {key: region(ring.shapes, key) for key in ring.shapes}
    theirs = {key: region(shapes, key) for key in shapes}
    empty = db.Region()
    activ, gatpoly, psd = theirs.get("activ", empty), theirs.get("gatpoly", empty), theirs.get("psd", empty)
    metal_space = nm("M1.b")
    if ring.width > 300 or not theirs.get("metal1", empty).sized(-150).sized(150).is_empty():
        metal_space = nm("M1.e")
    checks = [
        ("Act.b", mine["activ"], activ, nm("Act.b")),
        ("Gat.d", mine["activ"], gatpoly, nm("Gat.d")),
        ("M1.b", mine["metal1"], theirs.get("metal1", empty), metal_space),
        ("Cnt.b", mine["cont"], theirs.get("cont", empty), nm("Cnt.b")),
        ("Cnt.e", mine["activ"], theirs.get("cont", empty) & gatpoly, nm("Cnt.e")),
        ("Sal.d", mine["activ"], theirs.get("salblock", empty), nm("Sal.d")),
    ]
    if ring.kind == "substrate":
        checks += [
            ("pSD.j", mine["psd"], (gatpoly & activ) - psd, nm("pSD.j")),
            ("pSD.d", mine["psd"], activ - psd, nm("pSD.d")),
            ("pSD.b", mine["psd"], psd, nm("pSD.b")),
            ("EXTB.c", mine["psd"], theirs.get("extblock", empty), nm("EXTB.c")),
            ("NW.f", mine["activ"], theirs.get("nwell", empty), nm("NW.f")),
        ]
    else:
        checks.append(("pSD.d1", mine["activ"], psd, nm("pSD.d1")))
    found = set()
    for rule, ours, enclosed, distance in checks:
        if not enclosed.is_empty() and (not ours.separation_check(enclosed, distance).is_empty() or ours.interacting(enclosed).count()):
            found.add(rule)
    return found


# (ring kind, id, device); the devices are made in the test, so that collection needs no kit
ENCLOSED = [
    ("substrate", "nmos-{}x{}-nf{}-{}".format(*size[1:5]),
     lambda size=size: Mos("sg13_lv_nmos", *size[1:4], gate=size[4], tap=False))
    for size in testcells.RING_SIZES if size[0] == "sg13_lv_nmos"
] + [
    ("well", "pmos-1x0.5-nf2", lambda: Mos("sg13_lv_pmos", 1.0, 0.5, nf=2, tap=False)),
    ("well", "pmos-0.15x0.13", lambda: Mos("sg13_lv_pmos", 0.15, 0.13, tap=False)),
    ("well", "pmos-2x0.13-nf8-both", lambda: Mos("sg13_lv_pmos", 2.0, 0.13, nf=8, gate="both", tap=False)),
    ("substrate", "nmos-0.15x10", lambda: Mos("sg13_lv_nmos", 0.15, 10.0, tap=False)),
    ("substrate", "nmos-1x0.5-nf2-tap", lambda: Mos("sg13_lv_nmos", 1.0, 0.5, nf=2)),
    ("substrate", "rppd-0.5x2-s2", lambda: Rppd(0.5, 2.0, 2)),
    ("substrate", "pmos-1x0.5-nf2", lambda: Mos("sg13_lv_pmos", 1.0, 0.5, nf=2, tap=False)),
]


@pytest.fixture(params=range(len(ENCLOSED)), ids=lambda index: f"{ENCLOSED[index][0]}-{ENCLOSED[index][1]}")
def enclosed(request):
    kind, _, make = ENCLOSED[request.param]
    return kind, make()


def test_around_keeps_every_rule(enclosed):
    kind, device = enclosed
    assert breaks(GuardRing.around(kind, device.shapes), device.shapes) == set()


@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
def test_ring_5nm_closer_breaks_a_rule(enclosed, side):
    kind, device = enclosed
    inner = GuardRing.around(kind, device.shapes).inner
    step = {"left": (5, 0, 0, 0), "bottom": (0, 5, 0, 0), "right": (0, 0, -5, 0), "top": (0, 0, 0, -5)}[side]
    closer = db.Box(inner.left + step[0], inner.bottom + step[1], inner.right + step[2], inner.top + step[3])
    assert breaks(GuardRing(kind, closer), device.shapes)


# Test cell
def test_ring_cell_netlist(tmp_path):
    testcells.build("tc_guard_ring", tmp_path)
    lines = [line for line in (tmp_path / "netlist" / "tc_guard_ring.spice").read_text().splitlines() if line and not line.startswith("*")]
    assert lines == [
        ".subckt tc_guard_ring d1 g1 s1 d2 g2 s2 d3 g3 s3 vss vnw",
        "XM1 d1 g1 s1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1",
        "XM2 d2 g2 s2 vss sg13_lv_nmos w=16u l=0.13u ng=8",
        "XM3 d3 g3 s3 vnw sg13_lv_pmos w=2u l=0.5u ng=2",
        ".ends tc_guard_ring",
    ]


def test_ring_cell_taps_are_rings_only(built):
    layout = db.Layout()
    layout.read(str(built / "gds" / "tc_guard_ring.gds"))
    top = layout.top_cell()

    def flat(key):
        return db.Region(top.begin_shapes_rec(layout.layer(*tech.layer(key)))).merged()

    activ, gatpoly, nwell, psd = flat("activ"), flat("gatpoly"), flat("nwell"), flat("psd")
    rings = [polygon for polygon in activ.each() if polygon.holes() == 1]
    assert len(rings) == 3 and activ.count() == 6
    channels = (gatpoly & activ).merged()
    for ring in rings:
        hole = db.Region(ring.bbox()) - db.Region(ring)
        inside = channels & hole
        assert not inside.is_empty()
    # Two p+ rings in pSD outside the NWell and one n+ ring in it, and no other tie
    assert [polygon.holes() for polygon in (activ & (psd - nwell)).merged().each()] == [1, 1]
    assert [polygon.holes() for polygon in (activ & (nwell - psd)).merged().each()] == [1]
