import json
import shutil

import pytest

from bellow import cli, xschem
from bellow.errors import Refusal
from sizing import bias, command, detector, frontend, powerup, resistors, rth, slicer
from sizing.schematic import SHEETS

STUDIES = {"bias": bias, "resistors": resistors, "rth": rth, "powerup": powerup, "frontend": frontend}
DECK_NAMES = {"bias": "bias_", "resistors": "resistor_", "rth": "rth_", "powerup": "powerup_",
              "frontend": "frontend_powerup_"}


class Stop(Exception):
    pass


def snapshot(folder):
    return {path.name: (path.stat().st_mtime_ns, path.read_bytes()) for path in sorted(folder.iterdir())}


# Rounded JSON
def test_last_bits_leave_the_file_unchanged(tmp_path):
    value = 21.8285607869226
    nearby = value + value * 2 ** -50
    assert value != nearby
    command.write_json(tmp_path / "a.json", {"hand_tau_us": value, "list": [value], "deep": {"x": value}})
    command.write_json(tmp_path / "b.json", {"hand_tau_us": nearby, "list": [nearby], "deep": {"x": nearby}})
    assert (tmp_path / "a.json").read_text() == (tmp_path / "b.json").read_text()
    assert json.loads((tmp_path / "a.json").read_text())["hand_tau_us"] == 21.8286


def test_rounding_keeps_other_values_and_repeats():
    data = {"name": "tt", "count": 3, "flag": True, "none": None, "small": 1.234567891e-13}
    once = command.rounded(data)
    assert once == {"name": "tt", "count": 3, "flag": True, "none": None, "small": 1.23457e-13}
    assert command.rounded(once) == once


# Pool with progress
def test_pool_keeps_the_order_and_reports_each_run(capsys):
    assert command.pool_map(lambda item: item * item, [3, 1, 2], 2, "build/case") == [9, 1, 4]
    lines = capsys.readouterr().err.splitlines()
    assert lines == [f"build/case: {done} of 3 ngspice runs done" for done in (1, 2, 3)]


def test_pool_passes_a_failure_on():
    def failing(item):
        if item == 2:
            raise Refusal("run 2 failed")
        return item

    with pytest.raises(Refusal, match="run 2 failed"):
        command.pool_map(failing, [1, 2, 3], 2, "build/case")


# Where the studies write their decks
@pytest.mark.parametrize("name", sorted(STUDIES))
def test_study_writes_its_decks_where_it_is_told(tmp_path, tmp_path_factory, monkeypatch, name):
    module = STUDIES[name]
    committed = snapshot(command.DECKS)

    def stop(*arguments, **options):
        raise Stop

    monkeypatch.setattr(module, "simulate", stop)
    if name == "frontend":
        # pytest runs before make netlist, so the schematic is netlisted here
        netlist = xschem.netlist(SHEETS / "wur_fe.sch", tmp_path_factory.mktemp("xschem")).path
        monkeypatch.setattr(frontend, "NETLIST", netlist)
    with pytest.raises(Stop):
        module.study(tmp_path / "run", tmp_path)
    written = [path.name for path in tmp_path.iterdir() if path.suffix == ".sp"]
    assert written and all(written_name.startswith(DECK_NAMES[name]) for written_name in written)
    for deck in written:
        assert (tmp_path / deck).read_text() == (command.DECKS / deck).read_text()
    assert snapshot(command.DECKS) == committed


def test_missing_decks_folder_refused_before_any_run(tmp_path):
    def study(run, decks):
        raise AssertionError("the study ran")

    with pytest.raises(Refusal, match="no folder"):
        command.study_main(["--decks", str(tmp_path / "none"), "--json", str(tmp_path / "a.json"),
                            "--table", str(tmp_path / "a.rst")], command="case", description="", run="build/case",
                           json_path=tmp_path / "a.json", table_path=tmp_path / "a.rst", study=study,
                           table=lambda data, source: "", read=lambda path: {})


def test_folders_refuses_a_file_and_a_missing_folder(tmp_path):
    (tmp_path / "file").write_text("")
    cli.folders(tmp_path)
    for path in (tmp_path / "file", tmp_path / "none"):
        with pytest.raises(Refusal, match="no folder"):
            cli.folders(path)


# Table-only runs with every output elsewhere
def test_slicer_table_only_leaves_the_checkout_alone(tmp_path, capsys):
    committed = snapshot(command.DECKS)
    data = tmp_path / "slicer.json"
    shutil.copy(slicer.JSON_PATH, data)
    table, netlist = tmp_path / "slicer_table.rst", tmp_path / "slicer.spice"
    arguments = ["--table-only", "--json", str(data), "--table", str(table), "--netlist", str(netlist)]
    assert cli.run("sizing.slicer", slicer.main, arguments) == 0
    assert snapshot(command.DECKS) == committed
    assert netlist.read_text() == slicer.NETLIST_PATH.read_text()
    assert table.read_text().splitlines()[2:] == slicer.TABLE_PATH.read_text().splitlines()[2:]
    assert capsys.readouterr().out == f"wrote {netlist}, {table}\n"


def test_slicer_refuses_a_netlist_folder_that_is_missing(tmp_path):
    arguments = ["--table-only", "--table", str(tmp_path / "t.rst"), "--netlist", str(tmp_path / "none" / "s.spice")]
    with pytest.raises(Refusal, match="does not exist"):
        slicer.main(arguments)


def test_detector_table_only_from_a_csv_outside_the_checkout(tmp_path, capsys):
    csv = tmp_path / "detector.csv"
    shutil.copy(detector.CSV_PATH, csv)
    before = csv.stat().st_mtime_ns
    table = tmp_path / "detector_table.rst"
    assert cli.run("sizing.detector", detector.main, ["--table-only", "--csv", str(csv), "--table", str(table)]) == 0
    assert csv.stat().st_mtime_ns == before
    assert capsys.readouterr().out == f"wrote {table}\n"
    first, *rest = table.read_text().splitlines()
    assert str(csv) in first
    assert rest == detector.TABLE_PATH.read_text().splitlines()[1:]
