"""The op bench's measurement code, run on a stand-in block whose levels are known."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from bellow import xschem
from sizing import resistors, rth

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"


@pytest.fixture(scope="module")
def control(tmp_path_factory):
    """The control block of the netlisted op bench."""
    text = xschem.netlist(ROOT / "bench" / "op.sch", tmp_path_factory.mktemp("xschem")).path.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def run(folder, control, standin):
    deck = "\n".join(["op bench on a stand-in", ".param vdd=1.2", "Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})",
                      "Vrf rf 0 0", "xdut rf dout vdd 0 wur_fe", standin, control, ".end", ""])
    (folder / "deck.sp").write_text(deck)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                            env={**os.environ, "PDK": "ihp-sg13g2"})
    figures = {match.group(1): float(match.group(2))
               for match in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.MULTILINE)}
    return result.returncode, figures


def standin(**levels):
    text = (CASES / "op_standin.spice").read_text()
    for name, volts in levels.items():
        text = re.sub(rf"^(V{name} \S+ vss) \S+$", rf"\g<1> {volts}", text, flags=re.MULTILINE)
    return text


def test_figures_against_hand_values(tmp_path, control):
    status, figures = run(tmp_path, control, standin())
    assert status == 0
    hand = {"idd_ua": 1.2 / 500e3 * 1e6, "gate_shift_mv": 3.0, "pos_shift_mv": 3.0, "rf1_shift_mv": 9.0,
            "rf2_shift_mv": 3.0, "vth_shift_mv": 0.2, "bias_rb_mv": 32.0, "idd_drift_pct": 0.0}
    for name, value in hand.items():
        assert figures[name] == pytest.approx(value, rel=1e-3, abs=1e-6), name


def test_a_shift_reads_the_same_in_either_sense(tmp_path, control):
    _, above = run(tmp_path, control, standin(gate=0.680, vbd=0.677))
    _, below = run(tmp_path, control, standin(gate=0.674, vbd=0.677))
    assert above["gate_shift_mv"] == pytest.approx(3.0, rel=1e-3)
    assert below["gate_shift_mv"] == pytest.approx(3.0, rel=1e-3)


def test_timer_not_released_fails(tmp_path, control):
    status, figures = run(tmp_path, control, standin(release4=0.1))
    assert status != 0 and figures == {}


def test_a_missing_net_fails(tmp_path, control):
    status, figures = run(tmp_path, control, re.sub(r"^Vvth .*$", "", standin(), flags=re.MULTILINE))
    assert status != 0 or "vth_shift_mv" not in figures


def test_the_own_rows_take_the_sizings_limits():
    text = (ROOT / "signoff" / "wur_fe.toml").read_text()
    rows = {match.group(1): float(match.group(2)) for match in
            re.finditer(r'figure = "op\.(\w+)"\n(?:max|min) = ([0-9.]+)', text)}
    assert rows["gate_shift_mv"] == rows["pos_shift_mv"] == resistors.FEED_MOST_SHIFT_V * 1e3
    assert rows["vth_shift_mv"] == pytest.approx(rth.SYSTEMATIC_MOST_V * 1e3)
