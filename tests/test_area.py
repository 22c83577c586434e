import math
import tomllib

import klayout.db as db
import pytest

from bellow import area, cli, tech, testcells
from bellow import layout as placing
from bellow.area import AreaError
from bellow.devices.cmim import Cmim
from bellow.devices.mos import Mos
from bellow.devices.primitive import Primitive
from bellow.devices.rppd import Rppd
from bellow.devices.tap import Tap
from bellow.structures.guard_ring import GuardRing
from bellow.structures.matched import DiffPair, Mirror, Ringed
from bellow.structures.mos_array import MosArray
from conftest import ROOT


class Bare(Primitive):
    """A primitive that never got a device_area_um2."""

    name = "bare"

    def __init__(self):
        super().__init__()
        self._add("metal1", db.Box(0, 0, 1000, 1000))


class Negative(Bare):
    name = "negative"
    device_area_um2 = -1.0


def builder(name, parts):
    """A test cell builder that places (primitive, dx, dy) in a new top cell."""
    def build():
        layout = placing.new_layout()
        top = layout.create_cell(name)
        for primitive, dx, dy in parts:
            placing.place(top, primitive, dx, dy)
        return layout, None
    return build


def write(folder, name, build):
    with placing.recording():
        layout, _ = build()
    placing.write_gds(layout, folder / f"{name}.gds")


def measured(tmp_path, name, parts):
    build = builder(name, parts)
    write(tmp_path, name, build)
    return area.measure_cell(name, build, tmp_path)


# Hand calculations

def test_one_cmim_by_hand(tmp_path):
    # The Metal5 plate reaches MIM.c past the MIM on every side. TopMetal1 covers the Vmim array
    # with TV1.d, and the array keeps TV1.d from the MIM edge, so TopMetal1 stays over the MIM.
    side = 10.0 + 2 * tech.rule("MIM.c")
    cell, rows = measured(tmp_path, "tc_one_cmim", [(Cmim(10.0, 10.0), 0, 0)])
    assert cell.bbox_um2 == pytest.approx(side * side) == pytest.approx(125.44)
    assert cell.device_um2 == pytest.approx(100.0)
    assert cell.overhead == pytest.approx(1.2544)
    [row] = rows
    assert (row.kind, row.name) == ("Cmim", "cmim_w10000_l10000")
    assert row.bbox_um2 == pytest.approx(125.44) and row.device_um2 == pytest.approx(100.0)


def test_tc_cmim_by_hand(built):
    # Bottom plates level, CMIM_GAP_NM between Metal5 plates
    ring = tech.rule("MIM.c")
    width = sum(w + 2 * ring for w, _ in testcells.CMIM_SIZES) + \
        (len(testcells.CMIM_SIZES) - 1) * testcells.CMIM_GAP_NM / 1000
    height = max(l for _, l in testcells.CMIM_SIZES) + 2 * ring
    device = sum(w * l for w, l in testcells.CMIM_SIZES)
    cell, _ = area.measure_cell("tc_cmim", testcells.CELLS["tc_cmim"], built / "gds")
    assert cell.bbox_um2 == pytest.approx(width * height) == pytest.approx(778.888)
    assert cell.device_um2 == pytest.approx(device) == pytest.approx(141.3053)


# Made in the test, so that collection needs no kit
@pytest.mark.parametrize("make, expected", [
    pytest.param(lambda: Mos("sg13_lv_nmos", 2.0, 0.13, nf=8, gate="both"), 8 * 2.0 * 0.13, id="Mos-nmos"),
    pytest.param(lambda: Mos("sg13_lv_pmos", 0.15, 10.0), 0.15 * 10.0, id="Mos-pmos"),
    pytest.param(lambda: Rppd(0.5, 10.0, 4), 4 * 0.5 * 10.0, id="Rppd"),
    pytest.param(lambda: Cmim(2.0, 20.0), 40.0, id="Cmim"),
    pytest.param(lambda: MosArray("sg13_lv_nmos", 1.0, 0.5, ["AB"], {"A": {"d": "da", "g": "ga"},
                                                                     "B": {"d": "db", "g": "gb"}}),
                 2 * 2 * 0.5, id="MosArray"),
    pytest.param(lambda: Ringed("sg13_lv_pmos", 0.5, 0.13, ["AB"], {"A": {"d": "da", "g": "ga"},
                                                                   "B": {"d": "db", "g": "gb"}}, 4),
                 2 * 4 * 0.065, id="Ringed"),
    pytest.param(lambda: DiffPair("sg13_lv_nmos", 2.0, 1.0, 4, rows=2), 8 * 2 * 2.0, id="DiffPair"),
    pytest.param(lambda: Mirror("sg13_lv_nmos", 1.0, 2.0, 4), 5 * 2 * 2.0, id="Mirror"),
    pytest.param(lambda: Tap("substrate", 1.0, 0.3), 0.0, id="Tap"),
    pytest.param(lambda: GuardRing("substrate", db.Box(0, 0, 560, 560)), 0.0, id="GuardRing"),
])
def test_device_area_by_hand(make, expected):
    # Units only: the dummy gates at the row ends are left out
    assert make().device_area_um2 == pytest.approx(expected)


# Rings and taps

def test_ring_charged_with_the_device_inside(tmp_path):
    mos = Mos("sg13_lv_nmos", 0.3, 0.13, tap=False)
    ring = GuardRing.around("substrate", mos.shapes)
    tap = Tap("substrate", 2.0, 0.3)
    cell, rows = measured(tmp_path, "tc_ringed", [(mos, 0, 0), (ring, 0, 0), (tap, 0, -5000)])
    by_kind = {row.kind: row for row in rows}
    assert by_kind["GuardRing"].enclosed
    assert by_kind["GuardRing"].device_um2 == pytest.approx(0.039)
    assert by_kind["GuardRing"].overhead == pytest.approx(um2(ring.bbox()) / 0.039)
    assert by_kind["Tap"].overhead is None and not by_kind["Tap"].enclosed
    # Counted once in the cell
    assert cell.device_um2 == pytest.approx(0.039)


def test_ring_away_from_the_device_encloses_nothing(tmp_path):
    mos = Mos("sg13_lv_nmos", 0.3, 0.13, tap=False)
    ring = GuardRing.around("substrate", mos.shapes)
    _, rows = measured(tmp_path, "tc_apart", [(mos, 0, 0), (ring, 20000, 0)])
    ring_row = next(row for row in rows if row.kind == "GuardRing")
    assert ring_row.device_um2 == 0 and ring_row.overhead is None


def um2(box):
    return box.width() * box.height() / 1e6


# Refusals

def test_primitive_without_device_area_fails(tmp_path):
    with pytest.raises(AreaError, match="Bare bare has no device_area_um2"):
        measured(tmp_path, "tc_bare", [(Cmim(10.0, 10.0), 0, 0), (Bare(), 20000, 0)])


def test_make_area_names_the_primitive_without_device_area(tmp_path, monkeypatch, capsys):
    build = builder("tc_bare", [(Bare(), 0, 0)])
    write(tmp_path / "gds", "tc_bare", build)
    monkeypatch.setattr(area, "CELLS", {"tc_bare": build})
    assert cli.run("bellow.area", area.main, ["--out", str(tmp_path)]) == 2
    assert "Bare bare has no device_area_um2" in capsys.readouterr().err
    assert not (tmp_path / "area").exists()


def test_negative_device_area_fails(tmp_path):
    with pytest.raises(AreaError, match="which is no area"):
        measured(tmp_path, "tc_negative", [(Negative(), 0, 0)])


def test_cell_without_device_fails(tmp_path):
    with pytest.raises(AreaError, match="holds no device"):
        measured(tmp_path, "tc_taps", [(Tap("substrate", 1.0, 0.3), 0, 0)])


def test_cell_placing_nothing_fails(tmp_path):
    def build():
        layout = placing.new_layout()
        top = layout.create_cell("tc_drawn")
        cell = Cmim(10.0, 10.0).draw(layout)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
        return layout, None
    write(tmp_path, "tc_drawn", build)
    with pytest.raises(AreaError, match="places no primitive"):
        area.measure_cell("tc_drawn", build, tmp_path)


def test_missing_gds_fails(tmp_path):
    build = builder("tc_one_cmim", [(Cmim(10.0, 10.0), 0, 0)])
    with pytest.raises(AreaError, match="is missing"):
        area.measure_cell("tc_one_cmim", build, tmp_path)


def test_missing_gds_fails_make_area(tmp_path, capsys):
    assert cli.run("bellow.area", area.main, ["--out", str(tmp_path)]) == 2
    assert "is missing" in capsys.readouterr().err


@pytest.mark.parametrize("damage", ["garbage", "truncated", "empty"])
def test_garbled_gds_fails(tmp_path, damage):
    build = builder("tc_one_cmim", [(Cmim(10.0, 10.0), 0, 0)])
    write(tmp_path, "tc_one_cmim", build)
    path = tmp_path / "tc_one_cmim.gds"
    data = path.read_bytes()
    path.write_bytes({"garbage": b"\x00\x06\x00\x02not a stream" * 8, "truncated": data[:len(data) // 2],
                      "empty": b""}[damage])
    with pytest.raises(AreaError, match="cannot be read as GDS"):
        area.measure_cell("tc_one_cmim", build, tmp_path)


def test_gds_of_another_cell_fails(tmp_path):
    write(tmp_path, "tc_one_cmim", builder("tc_other", [(Cmim(10.0, 10.0), 0, 0)]))
    with pytest.raises(AreaError, match="holds no cell tc_one_cmim"):
        area.measure_cell("tc_one_cmim", builder("tc_one_cmim", [(Cmim(10.0, 10.0), 0, 0)]), tmp_path)


def test_stale_gds_fails(tmp_path):
    write(tmp_path, "tc_two", builder("tc_two", [(Cmim(10.0, 10.0), 0, 0)]))
    now = builder("tc_two", [(Cmim(10.0, 10.0), 0, 0), (Cmim(2.0, 20.0), 20000, 0)])
    with pytest.raises(AreaError, match="does not hold what tc_two places"):
        area.measure_cell("tc_two", now, tmp_path)


def test_recording_nests_and_ends():
    layout = placing.new_layout()
    top = layout.create_cell("tc_nest")
    with placing.recording() as outer:
        placing.place(top, Cmim(10.0, 10.0), 0, 0)
        with placing.recording() as inner:
            placing.place(top, Cmim(2.0, 20.0), 20000, 0)
    placing.place(top, Cmim(20.0, 2.0), 40000, 0)
    assert [entry.primitive.name for entry in outer] == ["cmim_w10000_l10000", "cmim_w2000_l20000"]
    assert [entry.primitive.name for entry in inner] == ["cmim_w2000_l20000"]
    assert inner[0].cell == "tc_nest" and inner[0].trans == db.Trans(20000, 0)


# The real test cells

def read_goals(path):
    goals = tomllib.loads(path.read_text())["goal"]
    return {goal["figure"]: goal["value"] for goal in goals}


@pytest.fixture(scope="module")
def written(built):
    assert area.main(["--out", str(built)]) == 0
    return built / "area"


def test_goals_name_every_test_cell(written):
    text = (written / area.GOALS).read_text()
    assert text.startswith("# Written by make area")
    goals = read_goals(written / area.GOALS)
    assert sorted(goals) == sorted(f"{name}_overhead" for name in testcells.CELLS)
    for name in testcells.CELLS:
        head, divisor = goals[f"{name}_overhead"].split(" / ")
        assert head == f"{name}.area_um2"
        assert float(divisor) > 0 and math.isfinite(float(divisor))


def test_committed_goals_name_every_test_cell():
    goals = read_goals(ROOT / "signoff" / area.GOALS)
    assert sorted(goals) == sorted(f"{name}_overhead" for name in testcells.CELLS)


def test_table_lists_every_test_cell_and_primitive(written, built):
    text = (written / area.TABLE).read_text()
    assert text.startswith(".. Written by make area")
    primitives, cells = area.measure(testcells.CELLS, built / "gds")
    for row in primitives + cells:
        assert f"``{row.name}``" in text
    assert len(cells) == len(testcells.CELLS)
    assert {row.kind for row in primitives} >= {"Mos", "Tap", "Rppd", "Cmim", "GuardRing", "Ringed", "DiffPair", "Mirror"}
