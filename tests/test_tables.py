import math
import os
import shutil
import subprocess

import matplotlib
import numpy as np
import pytest

from bellow import cli
from bellow.report import bench_values
from conftest import CASES, KIT, ROOT
from sizing import plots, tables
from sizing.tables import COLUMNS, TableError, load_table, lookup

CASE_TABLES = CASES / "tables"
CASE_TEXT = (CASE_TABLES / "sg13_lv_nmos_tt.csv").read_text()
TOLERANCE = 0.01

# pytest.approx also allows 1e-12 absolute, which would pass any current, capacitance or noise
# value here, so every comparison of small values sets abs=0.

# One point of each table, run on its own: op for Id and Ig, AC for gm and Cgg, noise at 10 Hz
# and 1 kHz for the drain noise (the flicker part from the difference), with a noiseless
# current-controlled source reading the drain current into a voltage.
CHECK = """* {device} at {corner}: one point of the device table, W/L = 1/{length} um, |Vgs| = {vgs} V
.lib {models}/cornerMOSlv.lib mos_{process}
.temp {temp}
X1 d g 0 0 {device} w=1u l={length}u ng=1
Vsense dd d 0
Vd dd 0 {vd}
Vg g 0 {vg} ac 1
Hsense out 0 Vsense 1
.control
set num_threads=1
op
let id = abs(i(Vd))
let ig = abs(i(Vg))
echo "id_a = $&id"
echo "ig_a = $&ig"
ac lin 1 1e6 1e6
let gm = abs(real(i(Vd)))
let cgg = abs(imag(i(Vg))) / (2 * pi * 1e6)
echo "gm_s = $&gm"
echo "cgg_f = $&cgg"
noise v(out) Vg lin 2 10 1k
setplot noise1
let low = onoise_spectrum[0]^2
let high = onoise_spectrum[1]^2
let flicker = (low - high) / (1 / 10 - 1 / 1000) / 1000
let gate = inoise_spectrum[1]^2
echo "sid_total_1khz_a2_per_hz = $&high"
echo "sid_flicker_1khz_a2_per_hz = $&flicker"
echo "svg_total_1khz_v2_per_hz = $&gate"
.endc
.end
"""
CHECKED = ("id_a", "ig_a", "gm_s", "cgg_f", "sid_total_1khz_a2_per_hz", "sid_flicker_1khz_a2_per_hz",
           "svg_total_1khz_v2_per_hz")
POINTS = [
    ("sg13_lv_nmos", "tt", 10, 0.5),
    ("sg13_lv_pmos", "tt", 10, 0.5),
    ("sg13_lv_nmos", "ss_cold", 0.5, 0.3),
    ("sg13_lv_pmos", "ff_hot", 0.5, 0.3),
]


def ngspice(deck, folder):
    (folder / "check.sp").write_text(deck)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True, timeout=60,
                            env={**os.environ, "PDK": "ihp-sg13g2", "PDK_ROOT": str(KIT.parent)})
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def check_run(device, corner_name, length, vgs, folder):
    corner = tables.corner_named(corner_name)
    sign = tables.DEVICES[device]
    deck = CHECK.format(device=device, corner=corner.name, length=length, vgs=vgs, process=corner.process,
                        temp=corner.temp, models=tables.models_folder(), vd=sign * corner.vdd / 2, vg=sign * vgs)
    found = bench_values(ngspice(deck, folder), CHECKED, 1, "ngspice")
    return {name: values[0] for name, values in found.items()}


def table_point(device, corner, length, vgs):
    sweep = load_table(device, corner).sweep(length)
    index = int(np.flatnonzero(np.isclose(sweep["vgs_v"], vgs))[0])
    return {name: float(sweep[name][index]) for name in COLUMNS}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    found = {}
    for device, corner, length, vgs in POINTS:
        folder = tmp_path_factory.mktemp(f"{device}_{corner}")
        found[device, corner] = check_run(device, corner, length, vgs, folder)
    return found


# Table values against their own runs
@pytest.mark.parametrize("device, corner, length, vgs", POINTS)
@pytest.mark.parametrize("name", CHECKED)
def test_table_value_matches_separate_run(runs, device, corner, length, vgs, name):
    assert table_point(device, corner, length, vgs)[name] == pytest.approx(runs[device, corner][name], rel=TOLERANCE, abs=0)


@pytest.mark.parametrize("name", CHECKED)
@pytest.mark.parametrize("table_device, run_device", [("sg13_lv_nmos", "sg13_lv_pmos"),
                                                      ("sg13_lv_pmos", "sg13_lv_nmos")])
def test_swapped_device_is_caught(runs, table_device, run_device, name):
    table = table_point(table_device, "tt", 10, 0.5)[name]
    assert table != pytest.approx(runs[run_device, "tt"][name], rel=TOLERANCE, abs=0)


def test_corner_tables_differ_at_the_checked_point(runs):
    table = table_point("sg13_lv_nmos", "tt", 0.5, 0.3)["id_a"]
    assert table != pytest.approx(runs["sg13_lv_nmos", "ss_cold"]["id_a"], rel=TOLERANCE, abs=0)


def test_gate_referred_flicker_follows_from_drain_flicker():
    point = table_point("sg13_lv_pmos", "tt", 10, 0.5)
    assert point["svg_flicker_1khz_v2_per_hz"] == pytest.approx(
        point["sid_flicker_1khz_a2_per_hz"] / point["gm_s"] ** 2, rel=1e-4, abs=0)


@pytest.mark.parametrize("device", sorted(tables.DEVICES))
@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_derived_columns(device, corner):
    columns = load_table(device, corner).columns
    assert np.allclose(columns["id_per_square_a"], columns["id_a"] * columns["l_um"] / columns["w_um"], rtol=1e-4)
    assert np.allclose(columns["gm_over_id_per_v"], columns["gm_s"] / columns["id_a"], rtol=1e-4)
    assert np.allclose(columns["v0_v"] * columns["gm_s"], columns["id_a"], rtol=1e-4)
    assert np.allclose(columns["vds_v"], tables.corner_named(corner).vdd / 2)
    assert np.all(columns["sid_total_1khz_a2_per_hz"] >= columns["sid_flicker_1khz_a2_per_hz"])
    assert load_table(device, corner).lengths == [0.13, 0.2, 0.5, 1, 2, 5, 10]


# Committed tables against the generator
@pytest.mark.parametrize("device", sorted(tables.DEVICES))
@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_committed_table_is_what_the_generator_writes(tmp_path, device, corner):
    fresh = tables.characterise(device, corner, tmp_path, lengths=(0.5,))
    committed = load_table(device, corner).sweep(0.5)
    for name in COLUMNS:
        assert np.allclose(committed[name], fresh[name], rtol=2e-5, atol=0), name
    assert load_table(device, corner).command.startswith("Generated by python3 -m sizing.tables")


def test_failed_run_stops_the_tool(tmp_path):
    with pytest.raises(TableError, match="ngspice failed"):
        tables.characterise("sg13_lv_nmos", "tt", tmp_path / "run", lengths=(0.5,), models=tmp_path / "nokit")


def test_main_reports_a_failed_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(tables, "library", lambda name, models=None: str(tmp_path / "nokit" / name))
    code = cli.run("sizing.tables", tables.main, ["--out", str(tmp_path / "out"), "--build", str(tmp_path / "run"),
                                                  "--corners", "tt", "--devices", "sg13_lv_pmos", "--lengths", "1"])
    assert code == 2
    assert "ngspice failed" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_unknown_corner_and_device_refused(tmp_path):
    with pytest.raises(TableError, match="corner"):
        tables.characterise("sg13_lv_nmos", "tt_hot", tmp_path)
    with pytest.raises(TableError, match="device"):
        tables.characterise("sg13_lv_nfet", "tt", tmp_path)
    with pytest.raises(TableError, match="0.13 to 10"):
        tables.characterise("sg13_lv_nmos", "tt", tmp_path, lengths=(0.12,))


# Reading a run's output
def sweep_text(device="sg13_lv_nmos", corner="tt", points=None):
    corner = tables.corner_named(corner)
    count = tables.steps(corner) + 1 if points is None else points
    sign = tables.DEVICES[device]
    header = " v-sweep " + " ".join(tables.vector(1, device, name) for name in tables.OP_VALUES)
    rows = []
    for index in range(count):
        vgs = sign * (tables.START_V + index * tables.STEP_V)
        current = 1e-9 * math.exp(10 * (tables.START_V + index * tables.STEP_V))
        values = [current, 10 * current] + [1e-15] * (len(tables.OP_VALUES) - 2)
        rows.append(" ".join(f"{value: .12e}" for value in [vgs, *values]))
    return "\n".join([header, *rows]) + "\n"


def read_sweep(text, device="sg13_lv_nmos", corner="tt"):
    corner = tables.corner_named(corner)
    sweep, values = tables.parse_sweep(text, device, 1, tables.steps(corner), "case")
    return tables.columns_of(device, corner, 0.5, sweep, values, "case")


def test_good_sweep_read():
    columns = read_sweep(sweep_text())
    assert columns["gm_over_id_per_v"] == pytest.approx(np.full(len(columns["vgs_v"]), 10.0))
    assert columns["vgs_v"][0] == pytest.approx(tables.START_V)
    assert columns["cgg_f"][0] == pytest.approx(3e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("change", [
    lambda text: "",
    lambda text: text.replace("v-sweep", "v-swept"),
    lambda text: text.replace("[gm]", "[gds]"),
    lambda text: text.rsplit("\n", 2)[0] + "\n",
    lambda text: text.replace("e-15", "e-1S", 1),
    lambda text: text.replace("1.000000000000e-15", "nan", 1),
    lambda text: text + text.splitlines()[-1] + "\n",
    lambda text: "\n".join(line.rsplit(" ", 1)[0] for line in text.splitlines()),
])
def test_garbled_or_truncated_sweep_refused(change):
    with pytest.raises(TableError):
        read_sweep(change(sweep_text()))


def test_sweep_of_the_other_device_refused():
    with pytest.raises(TableError, match="gate sweep"):
        read_sweep(sweep_text("sg13_lv_nmos").replace("nsg13_lv_nmos", "nsg13_lv_pmos"), "sg13_lv_pmos")


def test_sweep_with_negative_current_refused():
    text = sweep_text()
    lines = text.splitlines()
    fields = lines[5].split()
    fields[1] = "-" + fields[1]
    lines[5] = " ".join(fields)
    with pytest.raises(TableError, match="not positive"):
        read_sweep("\n".join(lines))


# Loading a table
def test_case_table_loads():
    table = load_table("sg13_lv_nmos", "tt", CASE_TABLES)
    assert table.lengths == [0.5, 1.0]
    assert list(table.sweep(0.5)["vgs_v"]) == [0, 0.1, 0.2, 0.3, 0.4]


def write_case(folder, text, name="sg13_lv_nmos_tt.csv"):
    (folder / name).write_text(text)
    return folder


def test_missing_file_refused(tmp_path):
    with pytest.raises(TableError, match="missing"):
        load_table("sg13_lv_nmos", "tt", tmp_path)


def test_missing_corner_refused(tmp_path):
    write_case(tmp_path, CASE_TEXT)
    with pytest.raises(TableError, match="missing"):
        load_table("sg13_lv_nmos", "ss_cold", tmp_path)
    with pytest.raises(TableError, match="not in the specification"):
        load_table("sg13_lv_nmos", "tt_hot", tmp_path)
    with pytest.raises(TableError, match="no table"):
        load_table("sg13_lv_nfet", "tt", tmp_path)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.split("\n", 1)[1], "first line"),
    (lambda text: text.replace("sizing.tables", "sizing.other", 1), "first line"),
    (lambda text: text.replace("gm_s,", "gm,", 1), "header"),
    (lambda text: text.replace("cgg_f,ig_a", "ig_a,cgg_f", 1), "header"),
    (lambda text: text.replace("id_a,", "", 1), "header"),
    (lambda text: text.replace(",30,", ",3O,", 1), ":4: not a row of numbers"),
    (lambda text: text.replace(",30,", ",nan,", 1), ":4: a value is not finite"),
    (lambda text: text.replace(",30,", ",", 1), ":4: 14 fields"),
    (lambda text: text.replace(",30,", ",30,,", 1), ":4: 16 fields"),
    (lambda text: text + "0.5,1,0.6\n", ":10: 3 fields"),
    (lambda text: text.replace("0.4,2e-06", "0.4,-2e-06", 1), "not positive"),
    (lambda text: "\n".join(text.splitlines()[:2]) + "\n", "no rows"),
    (lambda text: "", "first line"),
])
def test_garbled_table_refused(tmp_path, change, message):
    write_case(tmp_path, change(CASE_TEXT))
    with pytest.raises(TableError, match=message):
        load_table("sg13_lv_nmos", "tt", tmp_path)


# Lookup, by hand from the case table
@pytest.fixture
def case():
    return load_table("sg13_lv_nmos", "tt", CASE_TABLES)


def test_gate_voltage_for_gm_over_id_on_the_falling_branch(case):
    assert lookup(case, 0.5, "gm_over_id_per_v", 20, "vgs_v") == pytest.approx(0.25)
    assert lookup(case, 1, "gm_over_id_per_v", 12.5, "vgs_v") == pytest.approx(0.2)


def test_density_for_gm_over_id_between_decades(case):
    assert lookup(case, 0.5, "gm_over_id_per_v", 20, "id_per_square_a") == pytest.approx(math.sqrt(1e-8 * 1e-7), rel=1e-9, abs=0)


def test_gm_over_id_at_density_below_the_peak(case):
    assert lookup(case, 0.5, "id_per_square_a", math.sqrt(1e-9 * 1e-8), "gm_over_id_per_v") == pytest.approx(27.5)


@pytest.mark.parametrize("given, value, wanted, expected", [
    ("gm_over_id_per_v", 30, "vgs_v", 0.1),
    ("gm_over_id_per_v", 5, "vgs_v", 0.4),
    ("id_per_square_a", 2e-10, "gm_over_id_per_v", 20),
    ("id_per_square_a", 1e-6, "gm_over_id_per_v", 5),
])
def test_table_ends_are_read(case, given, value, expected, wanted):
    assert lookup(case, 0.5, given, value, wanted) == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("given, value", [
    ("gm_over_id_per_v", 30 * (1 + 1e-6)),
    ("gm_over_id_per_v", 5 * (1 - 1e-6)),
    ("id_per_square_a", 2e-10 * (1 - 1e-6)),
    ("id_per_square_a", 1e-6 * (1 + 1e-6)),
    ("vgs_v", -1e-6),
    ("vgs_v", 0.400001),
])
def test_just_outside_the_table_refused(case, given, value):
    with pytest.raises(TableError, match="not extrapolated"):
        lookup(case, 0.5, given, value, "cgg_f")


@pytest.mark.parametrize("length, given, value, wanted, message", [
    (0.2, "vgs_v", 0.2, "gm_s", "no sweep"),
    (True, "vgs_v", 0.2, "gm_s", "no sweep"),
    (0.5, "v0_v", 0.05, "vgs_v", "not monotonic"),
    (0.5, "vgs_v", float("nan"), "gm_s", "no finite number"),
    (0.5, "vgs_v", True, "gm_s", "no finite number"),
    (0.5, "vgs_v", "0.2", "gm_s", "no finite number"),
    (0.5, "vgs", 0.2, "gm_s", "no column"),
    (0.5, "vgs_v", 0.2, "gm", "no column"),
])
def test_bad_lookup_refused(case, length, given, value, wanted, message):
    with pytest.raises(TableError, match=message):
        lookup(case, length, given, value, wanted)


def test_helpers_read_the_committed_tables():
    vgs = tables.vgs_for_gm_over_id("sg13_lv_nmos", "tt", 0.5, 20)
    density = tables.density_for_gm_over_id("sg13_lv_nmos", "tt", 0.5, 20)
    assert tables.gm_over_id_at_density("sg13_lv_nmos", "tt", 0.5, density) == pytest.approx(20, rel=1e-3)
    assert lookup(load_table("sg13_lv_nmos", "tt"), 0.5, "id_per_square_a", density, "vgs_v") == pytest.approx(
        vgs, abs=1e-3)
    with pytest.raises(TableError, match="not extrapolated"):
        tables.vgs_for_gm_over_id("sg13_lv_nmos", "tt", 0.5, 45)


# Key figure against a wide device of its own
WIDE = """* {device} at {corner}: gm/Id of a 10/0.5 um device from its drain current
.lib {models}/cornerMOSlv.lib mos_{process}
.temp {temp}
X1 d g 0 0 {device} w=10u l=0.5u ng=1
Vd d 0 {vd}
Vg g 0 0
.control
set num_threads=1
dc Vg {start} {stop} {step}
let id = abs(i(Vd))
let gmid = abs(deriv(id)) / id
meas dc low find gmid when id=10n
meas dc high find gmid when id=1u
echo "gm_over_id_10na = $&low"
echo "gm_over_id_1ua = $&high"
.endc
.end
"""


@pytest.mark.parametrize("device, corner", [("sg13_lv_nmos", "ss_cold"), ("sg13_lv_pmos", "ff_hot")])
def test_key_gm_over_id_against_a_wide_device(tmp_path, device, corner):
    spec = tables.corner_named(corner)
    sign = tables.DEVICES[device]
    deck = WIDE.format(device=device, corner=corner, models=tables.models_folder(), process=spec.process, temp=spec.temp,
                       vd=sign * spec.vdd / 2, start=sign * -0.2, stop=sign * 0.8, step=sign * 0.001)
    found = bench_values(ngspice(deck, tmp_path), ("gm_over_id_10na", "gm_over_id_1ua"), 1, "ngspice")
    rows = {(label, row_device): values for label, row_device, values in plots.key_rows(plots.all_tables(tables.DATA))}
    assert rows["gm/Id (1/V) at 10 nA, W/L = 10/0.5 um", device][corner] == pytest.approx(
        found["gm_over_id_10na"][0], rel=0.03)
    assert rows["gm/Id (1/V) at 1 uA, W/L = 10/0.5 um", device][corner] == pytest.approx(
        found["gm_over_id_1ua"][0], rel=0.03)


# Plots and the key figure table
def test_plots_run_headless_and_figures_are_current(tmp_path):
    assert plots.main(["--doc", str(tmp_path)]) == 0
    assert matplotlib.get_backend().lower() == "agg"
    for name in ("gm_over_id.png", "gate_current.png", "flicker_noise.png"):
        assert (tmp_path / "img" / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert (tmp_path / plots.FIGURES).read_text() == (ROOT / "doc" / plots.FIGURES).read_text()


def test_plots_refuse_a_missing_table(tmp_path, capsys):
    assert cli.run("sizing.plots", plots.main, ["--data", str(tmp_path), "--doc", str(tmp_path / "doc")]) == 2
    assert "missing" in capsys.readouterr().err
