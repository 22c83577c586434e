import klayout.db as db
import pytest

from bellow import layout as placing
from bellow import tech, testcells
from bellow.errors import Refusal


def subckt_ports(netlist):
    line = next(line for line in netlist.read_text().splitlines() if line.startswith(".subckt"))
    return line.split()[2:]


def layer_region(layout, cell, key, recursive=False):
    index = layout.layer(*tech.layer(key))
    shapes = cell.begin_shapes_rec(index) if recursive else cell.shapes(index)
    return db.Region(shapes).merged()


def top_texts(layout, cell, key):
    index = layout.layer(*tech.layer(key))
    return [(shape.text_string, shape.text.trans.disp) for shape in cell.shapes(index).each() if shape.is_text()]


@pytest.mark.parametrize("name", sorted(testcells.CELLS))
def test_build_writes_gds_and_netlist(name, tmp_path):
    testcells.build(name, tmp_path)
    assert (tmp_path / "gds" / f"{name}.gds").stat().st_size > 0
    assert subckt_ports(tmp_path / "netlist" / f"{name}.spice")


@pytest.mark.parametrize("name", sorted(testcells.CELLS))
def test_every_port_labelled_on_its_pin(name, built):
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{name}.gds"))
    top = layout.top_cell()
    assert top.name == name

    labels = []
    for metal in placing.PIN_LAYERS:
        pins = layer_region(layout, top, f"{metal}_pin")
        drawn = layer_region(layout, top, metal, recursive=True)
        assert (pins - drawn).is_empty()
        for text, point in top_texts(layout, top, f"{metal}_text"):
            assert any(pin.inside(db.Point(point)) for pin in pins.each()), text
            labels.append(text)
    assert sorted(labels) == sorted(subckt_ports(built / "netlist" / f"{name}.spice"))


def test_unknown_cell_refused(tmp_path):
    with pytest.raises(Refusal, match="tc_nothing"):
        testcells.main(["--out", str(tmp_path), "tc_nothing"])
