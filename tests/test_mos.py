import re

import klayout.db as db
import pytest

from bellow import tech
from bellow.devices.mos import Mos, MosError
from bellow.testcells import MOS_SIZES, MOS_SWEEP

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")


def make(device="sg13_lv_nmos", w=1.0, l=0.13, **options):
    return Mos(device, w, l, **options)


def region(mos, key):
    return db.Region(mos.shapes.get(key, [])).merged()


# Parameter limits
@pytest.mark.parametrize("parameter, value", [
    ("w", 0.145),
    ("l", 0.125),
    ("nf", 0),
    ("nf", 1.5),
    ("nf", True),
    ("nf", "2"),
    ("w", 0.152),
    ("device", "sg13_lv_nmosx"),
    ("device", "sg13_hv_nmos"),
    ("device", ""),
    ("kit", "nokit"),
    ("w", "0.5u"),
    ("w", None),
    ("w", float("nan")),
    ("w", -1),
    ("l", "0.5u"),
    ("l", None),
    ("l", float("nan")),
    ("l", -1),
    ("gate", "side"),
])
def test_refused(parameter, value):
    with pytest.raises((MosError, tech.TechError)) as refusal:
        make(**{parameter: value})
    assert isinstance(refusal.value, ValueError)
    assert re.search(rf"\b{parameter}\b", str(refusal.value))


@pytest.mark.parametrize("parameter, value", [("w", 0.15), ("l", 0.13), ("nf", 1), ("w", 0.155)])
def test_limit_accepted(parameter, value):
    make(**{parameter: value})


@pytest.mark.parametrize("parameter", ["w", "l"])
@pytest.mark.parametrize("value", [float("inf"), 10.005])
def test_beyond_model_range_refused(parameter, value):
    with pytest.raises(MosError, match=rf"\b{parameter}\b"):
        make(**{parameter: value})


@pytest.mark.parametrize("parameter", ["w", "l"])
def test_model_range_end_accepted(parameter):
    make(**{parameter: 10.0})


def test_both_gates_refuse_narrow_finger():
    with pytest.raises(MosError, match=r"\bw\b"):
        make(w=0.735, gate="both")


def test_both_gates_accept_least_width():
    make(w=0.74, gate="both")


# Geometry
SIZES = [(device, *size) for device in DEVICES for size in MOS_SIZES + MOS_SWEEP]


@pytest.fixture(params=SIZES, ids=lambda size: "-".join(map(str, size)))
def mos(request):
    device, w, l, nf, gate = request.param
    return Mos(device, w, l, nf=nf, gate=gate)


def test_channel_is_nf_rectangles_of_w_by_l(mos):
    channel = (region(mos, "gatpoly") & region(mos, "activ")).merged()
    assert channel.count() == mos.nf
    for polygon in channel.each():
        assert polygon.is_box()
        assert (polygon.bbox().width(), polygon.bbox().height()) == (mos.l, mos.w)
    assert channel.area() / 1e6 == pytest.approx(mos.gate_area_um2, abs=1e-9)


def test_shapes_on_grid(mos):
    for boxes in mos.shapes.values():
        for box in boxes:
            assert all(edge % tech.GRID_NM == 0 for edge in (box.left, box.bottom, box.right, box.top))


def test_ports_on_their_metal(mos):
    for port, metal in {"d": "metal2", "s": "metal2", "g": "metal1", "b": "metal1"}.items():
        assert (db.Region(mos.ports[port]) - region(mos, metal)).is_empty()


def test_well_matches_device_type(mos):
    if mos.pmos:
        assert (region(mos, "activ") - region(mos, "nwell")).is_empty()
    else:
        assert region(mos, "nwell").is_empty()


@pytest.mark.parametrize("device", DEVICES)
def test_no_tap_draws_no_bulk(device):
    with_tap, without_tap = Mos(device, 1.0, 0.13), Mos(device, 1.0, 0.13, tap=False)
    assert "b" not in without_tap.ports
    assert region(without_tap, "activ").count() == 1
    assert region(with_tap, "activ").count() == 2


# Metal area
AREA_SIZES = [(*size, True) for size in SIZES] + [
    (device, w, l, nf, "top", tap) for device in DEVICES
    for w, l, nf, tap in [(0.15, 0.13, 1, False), (0.3, 0.13, 3, True), (0.5, 0.13, 1, True), (0.74, 1.0, 4, True)]]


@pytest.mark.parametrize("device, w, l, nf, gate, tap", AREA_SIZES)
def test_metal_meets_least_area(device, w, l, nf, gate, tap):
    mos = Mos(device, w, l, nf=nf, gate=gate, tap=tap)
    for key, rule in (("metal1", "M1.d"), ("metal2", "M2.d")):
        for polygon in region(mos, key).each():
            assert polygon.area() >= round(tech.rule(rule) * 1e6)
