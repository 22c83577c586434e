"""Detector study: the source follower against a common-source detector at the three corners."""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from bellow import cli
from bellow.errors import Refusal
from bellow.report import ReportError, bench_values

from .command import pool_map, relative
from .tables import kit, library

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
DECKS = HERE / "decks"
CSV_PATH = HERE / "data" / "detector.csv"
TABLE_PATH = ROOT / "doc" / "detector_table.rst"
COMMAND = "python3 -m sizing.detector"

CORNERS = {
    "tt": ("mos_tt", 27, 1.2),
    "ss_cold": ("mos_ss", -40, 1.08),
    "ff_hot": ("mos_ff", 85, 1.32),
}
DETECTORS = ("follower", "cs")
TITLES = {"follower": "source follower", "cs": "common source"}

# Tolerances of every figure run, and the default ones the plan compared against
TIGHT = ".options reltol=1e-5 abstol=1e-13"
DEFAULT = ""

# Bench values, which the decks hold as literals
CURRENT = 300e-9
LOAD = 1e-12
AMPLITUDES = (10e-3, 5e-3)
CHIP = 2e-6
CARRIER = 2.45e9
POINTS_PER_CYCLE = 32
AVERAGED_CYCLES = 20
DENSITY_HZ = 1e5
BAND_HZ = (10, 500e3)

SNR = 10 ** (12 / 20)
SQUARE_LAW_PCT = 3.0
MAX_JOBS = 2

# Stage-1 input noise referred to vdet, an estimate of the plan, not simulated here
STAGE1_NOISE = 42e-6

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

SINGLE = ("vout_v", "vgate_v", "id_a", "gm_s", "gmb_s", "gds_s", "gds_load_s", "load_current_a",
          "gain_db", "f_high_hz", "density_v_rthz", "density_hz", "noise_v")
SERVO = ("f_low_hz",)
STEPS = ("step_uv",)
FAILURES = re.compile(r"error|timestep too small|singular matrix|no convergence|failed", re.IGNORECASE)

COLUMNS = ("detector", "corner", "run", "id_na", "n", "gm_us", "gout_us", "vgate_v", "vout_v", "gain_db",
           "f_high_khz", "servo_hz", "kdet", "kdet_5mv", "square_law_pct", "kdet_default_tol", "default_tol_pct",
           "kdet_5mv_default_tol", "density_nv", "noise_uv", "snr", "sens_mv", "sens_stage1_est_mv")
OPTIONAL = {"servo_hz": {"follower"}}


class DetectorError(Refusal):
    pass


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


# Hand calculations
def follower_kdet(n, ut):
    """Rectified step per squared gate amplitude of a weak-inversion follower on a constant sink."""
    return 1 / (4 * n ** 2 * ut)


def cs_kdet(current, n, ut, rout, load, time=CHIP):
    """Step of a common-source detector at `time` after the carrier starts, per squared amplitude."""
    rectified = current / (4 * n ** 2 * ut ** 2)
    return rectified * rout * (1 - math.exp(-time / (rout * load)))


def follower_density(current, gout, load, frequency=DENSITY_HZ):
    """Shot noise of detector and sink (2qI each) at the source, whose conductance is gout."""
    pole = gout / (2 * math.pi * load)
    return math.sqrt(4 * CHARGE * current) / gout / math.hypot(1, frequency / pole)


def cs_density(current, rout, load, frequency=DENSITY_HZ):
    """Shot noise of detector and load (2qI each) into rout in parallel with the load."""
    pole = 1 / (2 * math.pi * rout * load)
    return math.sqrt(4 * CHARGE * current) * rout / math.hypot(1, frequency / pole)


def sensitivity(noise, kdet, snr=SNR):
    """Gate amplitude whose step over the rms noise is snr."""
    return math.sqrt(snr * noise / kdet)


# Decks and runs
def deck_text(detector, corner, options):
    section, celsius, vdd = CORNERS[corner]
    title, body = (DECKS / f"detector_{detector}.sp").read_text().split("\n", 1)
    prefix = f".lib {library('cornerMOSlv.lib')} {section}\n.temp {celsius}\n.param vdd={vdd}\n"
    if options:
        prefix += options + "\n"
    return f"{title}\n{prefix}{body}"


def run_deck(text, folder):
    """Run one deck in its own folder and return its log, or fail naming the folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    shutil.copy(kit() / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    environment = {**os.environ, "PDK": "ihp-sg13g2", "PDK_ROOT": str(kit().parent), "OMP_NUM_THREADS": "1"}
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise DetectorError(f"{folder}: ngspice ended with code {result.returncode}")
    bad = [line.strip() for line in log.splitlines() if FAILURES.search(line)]
    if bad:
        raise DetectorError(f"{folder}: ngspice reported {bad[0]!r}")
    return log


def parse(log, detector, where="log"):
    """{name: value} of one run, with step_uv as the pair (10 mV, 5 mV)."""
    try:
        names = SINGLE + SERVO if detector == "cs" else SINGLE
        values = {name: found[0] for name, found in bench_values(log, names, 1, where).items()}
        values["step_uv"] = tuple(bench_values(log, STEPS, len(AMPLITUDES), where)["step_uv"])
    except ReportError as error:
        raise DetectorError(str(error)) from None
    if abs(values["density_hz"] / DENSITY_HZ - 1) > 1e-3:
        raise DetectorError(f"{where}: noise density taken at {values['density_hz']} Hz, not {DENSITY_HZ:g} Hz")
    sense = 1 if detector == "follower" else -1
    if any(step * sense <= 0 for step in values["step_uv"]):
        raise DetectorError(f"{where}: the {TITLES[detector]} output moved the wrong way: {values['step_uv']}")
    return values


def output_conductance(detector, values):
    if detector == "follower":
        return values["gm_s"] + values["gmb_s"] + values["gds_s"] + values["gds_load_s"]
    return values["gds_s"] + values["gds_load_s"]


def figures(detector, corner, values, default_values, run):
    """One CSV row from a run at tight tolerances and one at the defaults."""
    ut = thermal_voltage(CORNERS[corner][1])
    current = values["id_a"]
    kdet, kdet_5mv = (abs(step) * 1e-6 / amplitude ** 2 for step, amplitude in zip(values["step_uv"], AMPLITUDES))
    square_law = abs(kdet_5mv / kdet - 1) * 100
    if square_law > SQUARE_LAW_PCT:
        raise DetectorError(f"{run}: kdet is {kdet:.4g} at 10 mV and {kdet_5mv:.4g} at 5 mV, {square_law:.2f}% apart, "
                            f"more than {SQUARE_LAW_PCT}%, so the square law does not hold")
    kdet_default, kdet_5mv_default = (abs(step) * 1e-6 / amplitude ** 2
                                      for step, amplitude in zip(default_values["step_uv"], AMPLITUDES))
    noise = values["noise_v"]
    return {
        "detector": detector,
        "corner": corner,
        "run": run,
        "id_na": current * 1e9,
        "n": current / (values["gm_s"] * ut),
        "gm_us": values["gm_s"] * 1e6,
        "gout_us": output_conductance(detector, values) * 1e6,
        "vgate_v": values["vgate_v"],
        "vout_v": values["vout_v"],
        "gain_db": values["gain_db"],
        "f_high_khz": values["f_high_hz"] / 1e3,
        "servo_hz": values["f_low_hz"] if detector == "cs" else "",
        "kdet": kdet,
        "kdet_5mv": kdet_5mv,
        "square_law_pct": square_law,
        "kdet_default_tol": kdet_default,
        "default_tol_pct": (kdet_default / kdet - 1) * 100,
        "kdet_5mv_default_tol": kdet_5mv_default,
        "density_nv": values["density_v_rthz"] * 1e9,
        "noise_uv": noise * 1e6,
        "snr": abs(values["step_uv"][0]) * 1e-6 / noise,
        "sens_mv": sensitivity(noise, kdet) * 1e3,
        "sens_stage1_est_mv": sensitivity(math.hypot(noise, STAGE1_NOISE), kdet) * 1e3,
    }


def study(run_folder, jobs=MAX_JOBS):
    """Every detector at every corner, tight and default tolerances, at most `jobs` ngspice runs at once."""
    if not 1 <= jobs <= MAX_JOBS:
        raise DetectorError(f"{jobs} parallel runs asked, the machine allows 1 to {MAX_JOBS}")
    cases = [(detector, corner) for detector in DETECTORS for corner in CORNERS]
    work = [(detector, corner, tolerance) for detector, corner in cases for tolerance in ("tight", "default")]

    def one(item):
        detector, corner, tolerance = item
        name = f"{detector}_{corner}" if tolerance == "tight" else f"{detector}_{corner}_default"
        folder = Path(run_folder) / name
        log = run_deck(deck_text(detector, corner, TIGHT if tolerance == "tight" else DEFAULT), folder)
        return parse(log, detector, str(folder / "run.log"))

    results = dict(zip(work, pool_map(one, work, jobs, Path(run_folder).as_posix())))
    return [figures(detector, corner, results[detector, corner, "tight"], results[detector, corner, "default"],
                    f"{Path(run_folder).as_posix()}/{detector}_{corner}")
            for detector, corner in cases]


# CSV
def number(value):
    return value if isinstance(value, str) else f"{value:.6g}"


def write_csv(rows, path, run_folder):
    lines = [f"# Written by {COMMAND} --run {run_folder}, do not edit", ",".join(COLUMNS)]
    lines += [",".join(number(row[column]) for column in COLUMNS) for row in rows]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def read_csv(path=CSV_PATH):
    """{(detector, corner): row} from the CSV, or a DetectorError for anything missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise DetectorError(f"{path} is missing, so the detector study has not been run")
    text = path.read_text().splitlines()
    if not text or not text[0].startswith(f"# Written by {COMMAND}"):
        raise DetectorError(f"{path}: the first line does not name the command {COMMAND}")
    reader = csv.reader(text[1:])
    header = next(reader, None)
    if tuple(header or ()) != COLUMNS:
        raise DetectorError(f"{path}: columns {header} are not {list(COLUMNS)}")
    rows = {}
    for number_, fields in enumerate(reader, start=3):
        if len(fields) != len(COLUMNS):
            raise DetectorError(f"{path}:{number_}: {len(fields)} fields, not {len(COLUMNS)}")
        row = dict(zip(COLUMNS, fields))
        key = (row["detector"], row["corner"])
        if row["detector"] not in DETECTORS or row["corner"] not in CORNERS:
            raise DetectorError(f"{path}:{number_}: unknown detector or corner {key}")
        if key in rows:
            raise DetectorError(f"{path}:{number_}: second row for {key}")
        for column in COLUMNS[3:]:
            if row[column] == "" and row["detector"] in OPTIONAL.get(column, ()):
                row[column] = None
                continue
            try:
                row[column] = float(row[column])
            except ValueError:
                raise DetectorError(f"{path}:{number_}: {column} is no number: {row[column]!r}") from None
            if not math.isfinite(row[column]):
                raise DetectorError(f"{path}:{number_}: {column} is no finite number")
        rows[key] = row
    missing = [key for key in ((d, c) for d in DETECTORS for c in CORNERS) if key not in rows]
    if missing:
        raise DetectorError(f"{path}: no rows for {missing}")
    return rows


# Documentation table
def table(rows, path=CSV_PATH):
    """The list-table of the documentation, from the CSV rows."""
    lines = [f".. Generated by {COMMAND} from {relative(path)}. Do not edit.", "",
             ".. list-table:: Detector study at 300 nA into 1 pF, runs of sizing/decks",
             "   :header-rows: 1", "",
             "   * - figure"]
    order = [(detector, corner) for detector in DETECTORS for corner in CORNERS]
    lines += [f"     - {TITLES[detector]}, {corner}" for detector, corner in order]
    shown = [
        ("run", "run", "{}"),
        ("n (from op)", "n", "{:.3f}"),
        ("gate, DC (V)", "vgate_v", "{:.3f}"),
        ("output, DC (V)", "vout_v", "{:.3f}"),
        ("output conductance (uS)", "gout_us", "{:.3g}"),
        ("gain from the gate, peak (dB)", "gain_db", "{:.1f}"),
        ("output pole (kHz)", "f_high_khz", "{:.3g}"),
        ("servo corner (Hz)", "servo_hz", "{:.3g}"),
        ("kdet at 10 mV (1/V)", "kdet", "{:.3g}"),
        ("kdet at 5 mV (1/V)", "kdet_5mv", "{:.3g}"),
        ("square-law error (%)", "square_law_pct", "{:.2f}"),
        ("kdet at 10 mV, default tolerances (1/V)", "kdet_default_tol", "{:.3g}"),
        ("kdet at 5 mV, default tolerances (1/V)", "kdet_5mv_default_tol", "{:.3g}"),
        ("noise density at 100 kHz (nV/rtHz)", "density_nv", "{:.3g}"),
        ("noise, 10 Hz to 500 kHz (uV rms)", "noise_uv", "{:.3g}"),
        ("SNR at 10 mV (voltage ratio)", "snr", "{:.3g}"),
        ("gate amplitude for 12 dB (mV)", "sens_mv", "{:.3g}"),
        ("with the stage-1 estimate (mV)", "sens_stage1_est_mv", "{:.3g}"),
    ]
    for heading, column, style in shown:
        lines.append(f"   * - {heading}")
        for key in order:
            value = rows[key][column]
            lines.append("     - " + ("none" if value is None else
                                      f"``{value}``" if column == "run" else style.format(value)))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--run", default="build/detector", help="run folder for the decks and logs")
    parser.add_argument("--csv", default=str(CSV_PATH))
    parser.add_argument("--table", default=str(TABLE_PATH))
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--table-only", action="store_true", help="rewrite the table from the CSV alone")
    arguments = parser.parse_args(argv)
    cli.outputs(arguments.csv, arguments.table)
    if not arguments.table_only:
        rows = study(arguments.run, arguments.jobs)
        write_csv(rows, arguments.csv, arguments.run)
    Path(arguments.table).write_text(table(read_csv(arguments.csv), arguments.csv))
    print(f"wrote {arguments.table}" if arguments.table_only else f"wrote {arguments.csv} and {arguments.table}")
    return 0


if __name__ == "__main__":
    sys.exit(cli.run("sizing.detector", main))
