import klayout.db as db
import pytest

from bellow import tech
from bellow.devices.tap import Tap, TapError

KINDS = ("substrate", "well")


def region(tap, key):
    return db.Region(tap.shapes.get(key, [])).merged()


def area_nm2(rule):
    return round(tech.rule(rule) * 1e6)


# Parameter limits
@pytest.mark.parametrize("parameter, value", [
    ("w", 0.295),
    ("h", 0.295),
    ("w", 0.302),
    ("w", float("nan")),
    ("h", float("inf")),
    ("w", True),
    ("h", "0.3u"),
    ("w", None),
    ("kind", "ntap"),
    ("kind", ""),
    ("kit", "nokit"),
])
def test_refused(parameter, value):
    options = {"kind": "substrate", "w": 1.0, "h": 0.3, parameter: value}
    with pytest.raises((TapError, tech.TechError), match=rf"\b{parameter}\b"):
        Tap(**options)


@pytest.mark.parametrize("w, h", [(0.3, 0.4), (0.4, 0.3)])
def test_below_activ_area_refused(w, h):
    with pytest.raises(TapError, match="Act.d"):
        Tap("substrate", w, h)


@pytest.mark.parametrize("w, h", [(0.3, 0.41), (0.41, 0.3)])
def test_least_area_accepted(w, h):
    assert region(Tap("substrate", w, h), "activ").area() >= area_nm2("Act.d")


# Geometry
SIZES = [(kind, w, h) for kind in KINDS for w, h in
         [(0.3, 0.41), (0.41, 0.3), (0.5, 0.5), (2.0, 0.3), (0.3, 2.0), (1.7, 1.7), (1.74, 1.74), (10.0, 0.62)]]


@pytest.fixture(params=SIZES, ids=lambda size: "-".join(map(str, size)))
def tap(request):
    return Tap(*request.param)


def test_activ_is_the_box(tap):
    assert region(tap, "activ").bbox() == db.Box(0, 0, tap.w, tap.h)


def test_contacts_inside_activ_with_enclosure(tap):
    inner = region(tap, "activ").sized(-tech.rule_nm("Cnt.c"))
    assert (region(tap, "cont") - inner).is_empty()
    for box in tap.shapes["cont"]:
        assert box.width() == box.height() == tech.rule_nm("Cnt.a")


def gaps(tap, edge):
    starts = sorted({getattr(box, edge) for box in tap.shapes["cont"]})
    return {upper - lower - tech.rule_nm("Cnt.a") for lower, upper in zip(starts, starts[1:])}


def test_contact_spacing(tap):
    columns, rows = len(gaps(tap, "left")) + 1, len(gaps(tap, "bottom")) + 1
    assert region(tap, "cont").space_check(tech.rule_nm("Cnt.b")).is_empty()
    if rows > 4 and columns > 4:
        assert min(gaps(tap, "bottom")) >= tech.rule_nm("Cnt.b1")


def test_metal_covers_contacts_and_meets_area(tap):
    metal = region(tap, "metal1")
    assert (region(tap, "cont") - metal).is_empty()
    assert metal.area() >= area_nm2("M1.d")
    assert (db.Region(tap.ports["tap"]) - metal).is_empty()


def test_implant_or_well(tap):
    activ = region(tap, "activ")
    if tap.kind == "substrate":
        psd = region(tap, "psd")
        assert (activ.sized(tech.rule_nm("pSD.c1")) - psd).is_empty()
        assert psd.area() >= area_nm2("pSD.k")
        assert region(tap, "nwell").is_empty()
    else:
        assert (activ.sized(tech.rule_nm("NW.e")) - region(tap, "nwell")).is_empty()
        assert region(tap, "psd").is_empty()


def test_shapes_on_grid(tap):
    for boxes in tap.shapes.values():
        for box in boxes:
            assert all(edge % tech.GRID_NM == 0 for edge in (box.left, box.bottom, box.right, box.top))


# Hand counts
@pytest.mark.parametrize("w, h, columns, rows", [
    (0.3, 0.41, 1, 1),
    (2.0, 0.3, 6, 1),
    (0.3, 2.0, 1, 6),
    (1.7, 1.7, 5, 4),
    (1.74, 1.74, 5, 5),
])
def test_contact_count(w, h, columns, rows):
    tap = Tap("substrate", w, h)
    assert len({box.left for box in tap.shapes["cont"]}) == columns
    assert len({box.bottom for box in tap.shapes["cont"]}) == rows


def test_large_array_spaces_rows_wider():
    # Five contacts need 1.66 um of Activ at Cnt.b and 1.74 um at Cnt.b1, so a 1.7 um square drops to four rows
    assert gaps(Tap("substrate", 1.7, 1.7), "bottom") == {180}
    assert gaps(Tap("substrate", 1.74, 1.74), "bottom") == {200}
    assert gaps(Tap("substrate", 1.74, 1.74), "left") == {180}


def test_small_substrate_tap_grows_implant():
    psd = region(Tap("substrate", 0.41, 0.3), "psd")
    assert psd.area() >= area_nm2("pSD.k")
    assert psd.bbox().height() == 300 + 2 * tech.rule_nm("pSD.c1")
