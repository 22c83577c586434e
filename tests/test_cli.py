import os
import subprocess
import sys

import pytest

from bellow import cli
from bellow.errors import Refusal
from conftest import ROOT

MISSING = "/nonexistent/folder"

# Each entry with a parameter that it refuses
ENTRIES = {
    "bellow.testcells": ["tc_nothing"],
    "bellow.report": ["cmos"],
    "bellow.views": ["--size", "10", "tc_nmos"],
    "bellow.area": ["--out", "{empty}"],
    "bellow.check": ["{empty}/none.gds"],
    "bellow.xschem": ["netlist", f"{MISSING}/none.sch", "--out", "{empty}"],
    "sizing.thesis": ["--within", "0"],
    "sizing.tables": ["--jobs", "9"],
    "sizing.plots": ["--data", "{empty}"],
    "sizing.detector": ["--csv", f"{MISSING}/detector.csv"],
    "sizing.slicer": ["--json", f"{MISSING}/slicer.json"],
    "sizing.bias": ["--json", f"{MISSING}/bias.json"],
    "sizing.resistors": ["--json", f"{MISSING}/resistors.json"],
    "sizing.rth": ["--json", f"{MISSING}/rth.json"],
    "sizing.powerup": ["--json", f"{MISSING}/powerup.json"],
    "sizing.frontend": ["--json", f"{MISSING}/frontend.json"],
    "sizing.chain": ["--json", f"{MISSING}/wur_fe.json"],
}


def entry(module, arguments, pdk_root):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    if pdk_root is not None:
        environment["PDK_ROOT"] = str(pdk_root)
    return subprocess.run([sys.executable, "-m", module, *arguments], cwd=ROOT, capture_output=True, text=True,
                          env=environment, timeout=120)


def one_line(result):
    lines = result.stderr.strip().splitlines()
    assert result.returncode == 2, result.stderr
    assert len(lines) == 1, result.stderr
    assert "Traceback" not in result.stderr
    return lines[0]


@pytest.mark.parametrize("module", sorted(ENTRIES))
def test_without_pdk_root(module):
    line = one_line(entry(module, [], None))
    assert "PDK_ROOT is not set" in line


@pytest.mark.parametrize("module", sorted(ENTRIES))
def test_pdk_root_without_the_kit(module, tmp_path):
    line = one_line(entry(module, [], tmp_path))
    assert "holds no ihp-sg13g2" in line and str(tmp_path) in line


@pytest.mark.parametrize("module", sorted(ENTRIES))
def test_refused_parameter(module, kit, tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    arguments = [argument.format(empty=empty) for argument in ENTRIES[module]]
    result = entry(module, arguments, kit.parent)
    line = one_line(result)
    assert line.startswith(("bellow.", "sizing.", "check-layout:")), line
    assert result.stdout == "" or module in ("sizing.thesis",), result.stdout


def test_a_bug_keeps_its_traceback():
    def broken(argv):
        return {}["missing"]

    with pytest.raises(KeyError):
        cli.run("case", broken)


def test_a_refusal_is_one_line(capsys):
    def refusing(argv):
        raise Refusal("no such thing")

    assert cli.run("case", refusing) == 2
    assert capsys.readouterr().err == "case: no such thing\n"


def test_output_folder_must_exist(tmp_path):
    cli.outputs(tmp_path / "here.json")
    with pytest.raises(Refusal, match="does not exist"):
        cli.outputs(tmp_path / "here.json", tmp_path / "not" / "there.json")


@pytest.mark.parametrize("command", [["make", "-n"], ["bash", ".ci/run"]])
@pytest.mark.parametrize("pdk_root, words", [(None, "PDK_ROOT is not set"), ("{empty}", "holds no ihp-sg13g2")])
def test_make_and_ci_stop_at_once(command, pdk_root, words, tmp_path):
    # Under make test the parent's flags would add directory lines to the inner make's output
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("PDK_ROOT", "MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    if pdk_root is not None:
        environment["PDK_ROOT"] = str(tmp_path)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment, timeout=60)
    lines = (result.stdout + result.stderr).strip().splitlines()
    assert result.returncode != 0
    assert len(lines) == 1 and words in lines[0], lines


@pytest.mark.parametrize("pdk_root, words", [(None, "PDK_ROOT is not set"), ("{empty}", "holds no ihp-sg13g2")])
def test_pytest_stops_at_once_without_the_kit(pdk_root, words, tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    if pdk_root is not None:
        environment["PDK_ROOT"] = str(tmp_path)
    result = subprocess.run([sys.executable, "-m", "pytest", "-p", "no:cacheprovider", "tests"], cwd=ROOT,
                            capture_output=True, text=True, env=environment, timeout=120)
    lines = (result.stdout + result.stderr).strip().splitlines()
    assert result.returncode == 2
    assert len(lines) == 1 and words in lines[0], lines
