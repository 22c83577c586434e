import importlib.util
import re
import subprocess
import sys

import klayout.db as db
import pytest

from bellow import check, cli
from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("layout_cases", CASES / "layout_cases.py")
layout_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout_cases)

# Groups that connectivity must find in each test cell; a cell not listed holds none
GROUPS = {"tc_diff_pair": 2, "tc_mirror": 2, "tc_mos_array": 2}


def run(paths, capsys):
    code = cli.run("check-layout", check.main, [str(path) for path in paths])
    out, err = capsys.readouterr()
    return code, out, err


# Drawn cases
@pytest.mark.parametrize("name", sorted(layout_cases.CASES))
def test_case(name, tmp_path, capsys):
    expected = layout_cases.CASES[name][1]
    code, out, err = run([layout_cases.write(name, tmp_path)], capsys)
    assert err == ""
    findings = [line for line in out.splitlines() if ": group " in line]
    if expected:
        assert code == 1, out
        for words in expected:
            assert any(words in line for line in findings), out
    else:
        assert code == 0 and not findings, out


@pytest.mark.parametrize("name", sorted(layout_cases.FILE_CASES))
def test_unreadable_input_fails(name, tmp_path, capsys):
    code, out, err = run([layout_cases.write(name, tmp_path)], capsys)
    assert code == 2
    assert len(err.splitlines()) == 1 and err.startswith("check-layout: ")


def test_no_file_given_fails(capsys):
    code, _, err = run([], capsys)
    assert code == 2 and "no GDS" in err


def test_finding_names_group_and_cell(tmp_path, capsys):
    _, out, _ = run([layout_cases.write("pair_no_ring", tmp_path)], capsys)
    line = next(line for line in out.splitlines() if "guard ring missing" in line)
    assert line.startswith("pair_no_ring: group nmos pair W=1 L=0.5 on gates ")
    assert "(cell pair_case)" in line


def test_one_bad_file_among_good_ones_fails(tmp_path, capsys):
    good = layout_cases.write("pair_clean", tmp_path)
    bad = layout_cases.write("pair_no_ring", tmp_path)
    assert run([good, bad], capsys)[0] == 1
    assert run([bad, good], capsys)[0] == 1
    assert run([good, layout_cases.write("not_gds", tmp_path)], capsys)[0] == 2


# Innermost ring, unequal areas in both orders
def test_innermost_ring_in_both_orders():
    small, large = db.Polygon(db.Box(0, 0, 10, 10)), db.Polygon(db.Box(-5, -5, 20, 20))
    assert check.innermost([small, large]) == small
    assert check.innermost([large, small]) == small


# The generated test cells
def test_test_cells_are_clean_with_their_groups(built, capsys):
    paths = sorted((built / "gds").glob("*.gds"))
    code, out, _ = run(paths, capsys)
    assert code == 0, out
    counts = dict(re.findall(r"^(\w+): (\d+) matched group", out, re.MULTILINE))
    assert {name: int(count) for name, count in counts.items() if int(count)} == GROUPS
    assert len(counts) == len(paths)


def test_command_line(tmp_path):
    path = layout_cases.write("mirror_no_ring", tmp_path)
    result = subprocess.run([sys.executable, "-m", "bellow.check", str(path)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1 and "guard ring missing" in result.stdout
