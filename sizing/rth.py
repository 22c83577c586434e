"""Threshold resistor Rth: a Gm-C follower from bb2 to vth, its tail taken from the bias block."""

import json
import math
import sys
from pathlib import Path

from bellow import cli
from bellow.errors import Refusal

from . import bias, command
from .chain_runs import ChainError, corners, echo, mim_lines, run, run_all
from .tables import TableError, load_table, lookup

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
DECKS = HERE / "decks"
JSON_PATH = HERE / "data" / "rth.json"
TABLE_PATH = ROOT / "doc" / "rth_table.rst"
CHAIN_JSON = HERE / "wur_fe.json"
BIAS_JSON = HERE / "data" / "bias.json"
COMMAND = "python3 -m sizing.rth"
CORNER_NAMES = ("tt", "ss_cold", "ff_hot")

# Tail: mirror units of the bias block in series on vp, so the string carries about one unit's
# current over the count
TAIL_UNIT = bias.MIRROR_PMOS
TAIL_COUNT = 9

# Pair and load. The pair's n-well sits on vdd because a well on the tail node swings with the lower
# input and pumps its charge into the mirror on every falling edge. The pair is narrow and long, so
# that it works near moderate inversion and its tanh law does not saturate at +/-128 mV, where a
# weak-inversion pair left vth 14 mV low at ss_cold (sizing/probes/rth_gmc_ss_cold.sp). The load is
# a mirror of two stacked diodes a side, which holds its input drain near vth and cascodes its output.
# Both are strings of units so that their area keeps the mismatch offset near 2 mV sigma.
PAIR = {"w_um": 0.3, "l_um": 10.0, "series": 2}
MIRROR = {"w_um": 0.6, "l_um": 10.0, "series": 3}
MIRROR_STACK = 2
CTH_UNIT = "u40"
CTH_COUNT = 25

# Stimulus: Manchester chips, a bit of 1 is on then off
CHIP_S = 2e-6
PREAMBLE = "10" * 8
SYNC = "11100100"
ID = "10110011100011110000111000100101"
# Amplitude and centre offset of each case, in volts
CASES = {"a16": (0.016, 0.0), "a64": (0.064, 0.0), "a128": (0.128, 0.0), "a64_up30": (0.064, 0.030)}
EDGE_RISE = 2.2
STEP_S = 20e-9
MEASURED_FRAMES = 1
TEST_STEP_V = 1e-3
AC_HZ = 100e3

# Limits the sizing holds itself to
TAU_WINDOW_S = (10e-6, 40e-6)
OFFSET_MOST_PCT = 5.0
SETTLE_TAUS = 6
# At +/-128 mV the pair is near the ends of its tanh law and settles more slowly. At ss_cold the
# frame mean still moved 0.27 mV in the fourth frame and 0.06 mV in the fifth
# (sizing/probes/rth_settle_ss_cold.sp).
LEAST_SETTLE_FRAMES = 4
SYSTEMATIC_MOST_V = 0.05 * 0.016
HAND_RATIO_WINDOW = (0.7, 1.4)

# Mismatch run
SAMPLES = 20
FIRST_SEED = 1

FIGURES = ("itail_a", "gm_s", "ioffset_a", "cth_f", "bb2_load_f", "supply_a", "vtail_v", "vmirror_v", "input_cgg_f")


class RthError(Refusal):
    """An Rth sizing that cannot be made, run or read, or that misses a limit it enforces."""


# Circuit

def series(name, d, g, s, b, part, model="sg13_lv_pmos"):
    """Units in series on one gate, numbered from the source."""
    count = part["series"]
    nodes = [s] + [f"{name}_{index}" for index in range(1, count)] + [d]
    return [f"X{name}{index + 1} {nodes[index + 1]} {g} {nodes[index]} {b} {model} "
            f"w={part['w_um']:g}u l={part['l_um']:g}u ng=1" for index in range(count)]


def rth_lines(prefix, bb2, vth, vdd="vdd", vp="vp", units=None):
    """Rth between bb2 and vth: tail string on the bias block's vp, pair, stacked mirror and Cth.

    units is {name: {w_um, l_um}} of the MIM units; without it Cth is left out.
    """
    nodes = [vdd] + [f"{prefix}t{index}" for index in range(1, TAIL_COUNT)] + [f"{prefix}tail"]
    lines = [f"X{prefix}t{index + 1} {nodes[index + 1]} {vp} {nodes[index]} {vdd} sg13_lv_pmos "
             f"w={TAIL_UNIT['w_um']:g}u l={TAIL_UNIT['l_um']:g}u ng=1" for index in range(TAIL_COUNT)]
    lines += series(f"{prefix}in", f"{prefix}d{MIRROR_STACK}", bb2, f"{prefix}tail", vdd, PAIR)
    lines += series(f"{prefix}fb", vth, vth, f"{prefix}tail", vdd, PAIR)
    for level in range(MIRROR_STACK, 0, -1):
        below = "0" if level == 1 else f"{prefix}d{level - 1}"
        out_below = "0" if level == 1 else f"{prefix}o{level - 1}"
        out_above = vth if level == MIRROR_STACK else f"{prefix}o{level}"
        diode = f"{prefix}d{level}"
        lines += series(f"{prefix}m{level}_", diode, diode, below, "0", MIRROR, "sg13_lv_nmos")
        lines += series(f"{prefix}o{level}_", out_above, diode, out_below, "0", MIRROR, "sg13_lv_nmos")
    if units is not None:
        lines += mim_lines(f"{prefix}cth", vth, "0", units[CTH_UNIT], CTH_COUNT)
    return lines


def manchester(bits):
    """Chip levels, 1 for on, 0 for off."""
    if not bits or set(bits) - {"0", "1"}:
        raise RthError(f"bits {bits!r} are not a string of 0 and 1")
    return [chip for bit in bits for chip in ((1, 0) if bit == "1" else (0, 1))]


def frame_chips():
    return manchester(PREAMBLE + SYNC + ID)


def frame_s():
    return len(frame_chips()) * CHIP_S


def frame_count(tau_most_s=TAU_WINDOW_S[1]):
    """Frames to settle for six of the longest allowed time constants, or the large-signal least, then
    the measured frames."""
    return max(math.ceil(SETTLE_TAUS * tau_most_s / frame_s()), LEAST_SETTLE_FRAMES) + MEASURED_FRAMES


def pwl_points(chips, low, high, edge_s, start_s=0.0):
    """(time, level) corners of linear edges that start at each chip boundary where the level changes."""
    if not 0 < edge_s < CHIP_S:
        raise RthError(f"edge of {edge_s:g} s does not fit a {CHIP_S:g} s chip")
    levels = [high if chip else low for chip in chips]
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            boundary = start_s + index * CHIP_S
            points += [(boundary, levels[index - 1]), (boundary + edge_s, levels[index])]
    return points


def edge_s(f3db_hz):
    """10-90 % rise of a single pole at the chain's -3 dB frequency."""
    return EDGE_RISE / (2 * math.pi * f3db_hz)


# Measurement

def window_mean(times, values, start, stop):
    """Trapezoidal mean of a sampled waveform over [start, stop], which the samples must cover."""
    if len(times) != len(values) or len(times) < 2:
        raise RthError("a waveform needs at least two samples and one value per time")
    slack = 1e-9 * (stop - start)
    if stop <= start or times[0] > start + slack or times[-1] < stop - slack:
        raise RthError(f"the samples from {times[0]:g} to {times[-1]:g} s do not cover {start:g} to {stop:g} s")
    area = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        span = times[index] - times[index - 1]
        slope = (values[index] - values[index - 1]) / span
        at_left = values[index - 1] + slope * (left - times[index - 1])
        at_right = values[index - 1] + slope * (right - times[index - 1])
        area += (at_left + at_right) / 2 * (right - left)
    return area / (stop - start)


def read_waves(path, names):
    """{name: [values]} and the times from a wrdata file with a single time column and vector names."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise RthError(f"{path} cannot be read: {error}") from None
    expected = ["time"] + [f"v({name})" for name in names]
    if not lines or lines[0] != expected:
        raise RthError(f"{path}: header is not {' '.join(expected)}")
    try:
        rows = [[float(value) for value in row] for row in lines[1:]]
    except ValueError as error:
        raise RthError(f"{path}: {error}") from None
    if len(rows) < 2 or any(len(row) != len(expected) for row in rows):
        raise RthError(f"{path}: rows missing or of the wrong length")
    times = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise RthError(f"{path}: time does not increase")
    return times, {name: [row[index + 1] for row in rows] for index, name in enumerate(names)}


def offset_figures(times, values, midpoint, half_swing, frames):
    """Settled mean of vth less the midpoint over the last frame, and its drift from the frame before."""
    length = frame_s()
    last = window_mean(times, values, (frames - 1) * length, frames * length)
    before = window_mean(times, values, (frames - 2) * length, (frames - 1) * length)
    offset = last - midpoint
    return {"offset_mv": offset * 1e3, "offset_pct": 100 * abs(offset) / half_swing,
            "drift_mv": (last - before) * 1e3}


def worst(cases):
    """The case with the largest offset in % of its half swing, and that figure."""
    if not cases:
        raise RthError("no cases to pick the worst offset from")
    name = max(cases, key=lambda case: cases[case]["offset_pct"])
    return name, cases[name]["offset_pct"]


# Checks

def check_tau(corner, tau_s):
    low, high = TAU_WINDOW_S
    if not low <= tau_s <= high:
        raise RthError(f"{corner}: time constant {tau_s * 1e6:.4g} us outside {low * 1e6:g} to {high * 1e6:g} us")


def check_offset(corner, case, pct):
    if not pct <= OFFSET_MOST_PCT:
        raise RthError(f"{corner}, {case}: vth settles {pct:.3g} % of the half swing from the midpoint, "
                       f"over {OFFSET_MOST_PCT:g} %")


def check_systematic(corner, volts):
    if not abs(volts) <= SYSTEMATIC_MOST_V:
        raise RthError(f"{corner}: systematic offset {abs(volts) * 1e3:.3g} mV over {SYSTEMATIC_MOST_V * 1e3:g} mV")


def check_hand(corner, what, value, hand):
    low, high = HAND_RATIO_WINDOW
    if hand <= 0 or not low <= value / hand <= high:
        raise RthError(f"{corner}: {what} {value:.4g} is {value / hand if hand > 0 else float('nan'):.3g} "
                       f"times its hand value {hand:.4g}")


# Hand values

def hand_tau_s(farad, itail, gm_over_id):
    """Gm-C time constant, C over the gm of one pair device at half the tail: 2 C / (gm/Id Itail).

    In weak inversion gm/Id is 1/(n U_T), which gives the familiar 2 n U_T C / Itail.
    """
    if itail <= 0 or farad <= 0 or gm_over_id <= 0:
        raise RthError(f"no hand time constant for {farad:g} F, {itail:g} A and gm/Id {gm_over_id:g}/V")
    return 2 * farad / (gm_over_id * itail)


def table_gm_over_id(model, part, corner, itail):
    """gm/Id of one side of the pair or mirror at half the tail, from the device table (source on bulk).

    The table's device of the unit length at the same current per square stands in for the series string.
    """
    try:
        table = load_table(model, corner)
        squares = part["l_um"] * part["series"] / part["w_um"]
        return lookup(table, part["l_um"], "id_per_square_a", itail / 2 * squares, "gm_over_id_per_v")
    except TableError as error:
        raise RthError(f"{model} gm/Id at {corner}: {error}") from None


def hand_tail_a(unit_a, count=TAIL_COUNT):
    """A series string of count units on one gate carries about one unit's current over count."""
    return unit_a / count


def pelgrom_sigma_v(gm_over_id_pair, gm_over_id_mirror, parameters):
    """Input offset sigma from the kit's threshold and current-factor mismatch of the pair and the
    bottom mirror level; the upper level is a cascode and is left out.

    parameters: {"nmos"|"pmos": {"delvto": V um, "factuo": um}}.
    """
    def share(kind, part, gm_over_id):
        root_area = math.sqrt(part["w_um"] * part["l_um"] * part["series"])
        return math.hypot(parameters[kind]["delvto"] / root_area * gm_over_id,
                          parameters[kind]["factuo"] / root_area)

    pair = share("pmos", PAIR, gm_over_id_pair)
    mirror = share("nmos", MIRROR, gm_over_id_mirror)
    return math.sqrt(2) * math.hypot(pair, mirror) / gm_over_id_pair


# Inputs

def read_inputs(chain_path=CHAIN_JSON, bias_path=BIAS_JSON):
    try:
        chain = json.loads(Path(chain_path).read_text())
        bias_data = json.loads(Path(bias_path).read_text())
        units = {name: {"w_um": float(unit["w_um"]), "l_um": float(unit["l_um"]), "c_tt_f": float(unit["c_tt_f"])}
                 for name, unit in chain["mim_units"].items()}
        units[CTH_UNIT]
        per_corner = {name: {"f3db_hz": float(chain["figures"][name]["f3db_hz"]),
                             "vref_v": float(bias_data["corners"][name]["vref_v"]),
                             "core_a": float(bias_data["corners"][name]["core_a"])} for name in CORNER_NAMES}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RthError(f"{chain_path} or {bias_path} cannot be read for MIM units, f3db and vref: {error}") from None
    return {"units": units, "corners": per_corner}


# Deck

def deck(corner, inputs, transient=True):
    """op and AC of two copies with 1 mV either way, then the Manchester frames of every case."""
    values = inputs["corners"][corner.name]
    vref, edge = values["vref_v"], edge_s(values["f3db_hz"])
    frames = frame_count()
    stop = frames * frame_s()
    chips = frame_chips() * frames
    units = inputs["units"]
    lines = [
        f"Rth at {corner.name}: Gm-C follower, {TAIL_COUNT}-unit tail on vp, {CTH_COUNT} x {CTH_UNIT} Cth, "
        f"{frames} Manchester frames with {edge * 1e9:.0f} ns edges",
        corner.libraries(),
        "* Ideal: the supply, the bb2 stimuli and the 1 mV test levels.",
        "* The frames start from the operating point with vth held at vref, as the Rth bypass leaves it",
        "* after the bias block has started, so the bias block's start-up is not part of this run.",
        f"Vdd vdd 0 dc {corner.vdd:g}",
        *bias.circuit_lines(),
        "* small signal: bb2 1 mV either side of vth, vth held at vref",
        f"Vhi hi 0 dc {vref + TEST_STEP_V:.6f} ac 1",
        f"Vlo lo 0 dc {vref - TEST_STEP_V:.6f}",
        f"Vheld1 held1 0 dc {vref:.6f}",
        f"Vheld2 held2 0 dc {vref:.6f}",
        "Vsupply vdd supply 0",
        *rth_lines("p", "hi", "held1", vdd="supply"),
        *rth_lines("n", "lo", "held2"),
        "* Cth alone, for its value at this corner",
        "Vcap captop 0 dc 0 ac 1",
        *mim_lines("cap", "captop", "0", units[CTH_UNIT], CTH_COUNT),
    ]
    for name, (amplitude, centre) in (CASES.items() if transient else ()):
        middle = vref + centre
        points = pwl_points(chips, middle - amplitude, middle + amplitude, edge)
        body = " ".join(f"{time:.6g} {level:.6f}" for time, level in points)
        lines += [f"* case {name}: +/-{amplitude * 1e3:g} mV about {middle:.4f} V",
                  f"Vb{name} b{name} 0 pwl({body})",
                  *rth_lines(f"r{name}", f"b{name}", f"v{name}", units=units),
                  f".ic v(v{name})={vref:.6f}"]
    pair = "nsg13_lv_pmos"
    waves = " ".join(f"v(v{name})" for name in CASES)
    lines += [
        ".control", "set num_threads=1", "option gmin=1e-15",
        "op",
        f"let itail = @n.xpin1.{pair}[ids] + @n.xpfb1.{pair}[ids]",
        echo("itail_a", "itail"),
        f"let gm = (i(Vheld1) - i(Vheld2)) / {2 * TEST_STEP_V:g}",
        echo("gm_s", "gm"),
        "let ioffset = (i(Vheld1) + i(Vheld2)) / 2",
        echo("ioffset_a", "ioffset"),
        echo("supply_a", "i(Vsupply)"),
        echo("vtail_v", "v(ptail)"),
        echo("vmirror_v", f"v(pd{MIRROR_STACK})"),
        "let cgg = " + " + ".join(f"@n.xpin{index + 1}.{pair}[cgg]" for index in range(PAIR["series"])),
        echo("input_cgg_f", "cgg"),
        f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
        f"let cth = abs(imag(i(Vcap))) / {2 * math.pi * AC_HZ:.8g}",
        echo("cth_f", "cth"),
        f"let load = abs(imag(i(Vhi))) / {2 * math.pi * AC_HZ:.8g}",
        echo("bb2_load_f", "load")]
    if transient:
        lines += [f"tran {STEP_S:g} {stop:.6g} 0 {STEP_S:g}", "set wr_singlescale", "set wr_vecnames",
                  f"wrdata vth.txt {waves}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def mismatch_deck(seed, inputs):
    """One mismatch sample at tt: the follower settled in op with bb2 held at vref."""
    corner = corners()["tt"]
    vref = inputs["corners"]["tt"]["vref_v"]
    libraries = corner.libraries().replace("mos_tt\n", "mos_tt_mismatch\n")
    lines = [f"Rth offset at tt, mismatch sample of seed {seed}", libraries, f".option seed={seed}",
             "* Ideal: the supply and bb2.",
             f"Vdd vdd 0 dc {corner.vdd:g}", *bias.circuit_lines(),
             f"Vbb2 bb2 0 dc {vref:.6f}", *rth_lines("m", "bb2", "vth"),
             ".control", "set num_threads=1", "option gmin=1e-15", "op",
             f"let offset = v(vth) - {vref:.6f}", echo("offset_v", "offset"), ".endc", ".end", ""]
    return "\n".join(lines)


# Runs

def simulate(corner_set, run_folder, inputs, names=CORNER_NAMES):
    jobs = [(Path(run_folder) / name, deck(corner_set[name], inputs), FIGURES) for name in names]
    try:
        values = run_all(jobs)
    except ChainError as error:
        raise RthError(str(error)) from None
    out = {}
    for name, figures in zip(names, values):
        times, waves = read_waves(Path(run_folder) / name / "vth.txt", [f"v{case}" for case in CASES])
        out[name] = {"op": figures, "times": times, "waves": waves}
    return out


def small_signal(corner, folder, inputs):
    """The op and AC figures alone, without the frames."""
    try:
        return run(folder, deck(corner, inputs, transient=False), FIGURES)
    except ChainError as error:
        raise RthError(str(error)) from None


def mismatch(run_folder, inputs, samples=SAMPLES):
    jobs = [(Path(run_folder) / "mismatch" / f"seed{seed}", mismatch_deck(seed, inputs), ("offset_v",))
            for seed in range(FIRST_SEED, FIRST_SEED + samples)]
    try:
        return [values["offset_v"] for values in run_all(jobs)]
    except ChainError as error:
        raise RthError(str(error)) from None


def sigma(values):
    if len(values) < 2:
        raise RthError(f"{len(values)} mismatch samples give no sigma")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def evaluate(results, corner_set, inputs):
    """Figures per corner, and every limit the sizing enforces as a list of misses."""
    figures, misses = {}, []
    frames = frame_count()
    for name, result in results.items():
        values, corner = result["op"], corner_set[name]
        vref = inputs["corners"][name]["vref_v"]
        if values["gm_s"] <= 0 or values["cth_f"] <= 0 or values["itail_a"] <= 0:
            raise RthError(f"{name}: gm, Cth and tail current must be positive, not {values}")
        tau = values["cth_f"] / values["gm_s"]
        hand = hand_tau_s(values["cth_f"], values["itail_a"], table_gm_over_id("sg13_lv_pmos", PAIR, name,
                                                                               values["itail_a"]))
        tail_hand = hand_tail_a(inputs["corners"][name]["core_a"] / bias.MIRROR_UNITS_CORE)
        systematic = values["ioffset_a"] / values["gm_s"]
        cases = {}
        for case, (amplitude, centre) in CASES.items():
            cases[case] = offset_figures(result["times"], result["waves"][f"v{case}"], vref + centre, amplitude,
                                         frames)
        worst_case, worst_pct = worst(cases)
        checks = [lambda: check_tau(name, tau), lambda: check_systematic(name, systematic),
                  lambda: check_hand(name, "time constant", tau, hand),
                  lambda: check_hand(name, "tail current", values["itail_a"], tail_hand)]
        checks += [lambda case=case: check_offset(name, case, cases[case]["offset_pct"]) for case in cases]
        for check in checks:
            try:
                check()
            except RthError as error:
                misses.append(str(error))
        figures[name] = {
            "tau_us": tau * 1e6, "hand_tau_us": hand * 1e6, "itail_a": values["itail_a"], "hand_itail_a": tail_hand,
            "systematic_mv": systematic * 1e3, "cases": cases, "vth_offset_pct": worst_pct, "worst_case": worst_case,
            "supply_a": values["supply_a"], "bb2_load_f": values["bb2_load_f"], "input_cgg_f": values["input_cgg_f"],
            "cth_f": values["cth_f"], "edge_ns": edge_s(inputs["corners"][name]["f3db_hz"]) * 1e9, "vref_v": vref,
            "vtail_v": values["vtail_v"], "vmirror_v": values["vmirror_v"],
            "gm_over_id_pair": values["gm_s"] / (values["itail_a"] / 2),
            "gm_over_id_mirror": table_gm_over_id("sg13_lv_nmos", MIRROR, name, values["itail_a"])}
    return figures, misses


def sizes(inputs):
    return {"form": "Gm-C follower: PMOS pair, n-well on vdd, mirror of stacked NMOS diodes, unity feedback into Cth",
            "tail": {"device": "sg13_lv_pmos", **TAIL_UNIT, "count": TAIL_COUNT, "gate": "vp", "connection": "series"},
            "pair": {"device": "sg13_lv_pmos", **PAIR, "bulk": "vdd"},
            "mirror": {"device": "sg13_lv_nmos", **MIRROR, "stack": MIRROR_STACK},
            "cth": {"unit": CTH_UNIT, "count": CTH_COUNT,
                    "c_tt_f": CTH_COUNT * inputs["units"][CTH_UNIT]["c_tt_f"]}}


def study(run_folder, decks=DECKS, samples=SAMPLES):
    try:
        corner_set = corners()
    except ChainError as error:
        raise RthError(str(error)) from None
    inputs = read_inputs()
    for name in CORNER_NAMES:
        (Path(decks) / f"rth_{name}.sp").write_text(deck(corner_set[name], inputs))
    figures, misses = evaluate(simulate(corner_set, run_folder, inputs), corner_set, inputs)
    offsets = mismatch(run_folder, inputs, samples)
    tt = figures["tt"]
    parameters = slicer_parameters()
    hand_sigma = pelgrom_sigma_v(tt["gm_over_id_pair"], tt["gm_over_id_mirror"], parameters)
    run_sigma = sigma(offsets)
    try:
        check_hand("tt", "mismatch offset sigma", run_sigma, hand_sigma)
    except RthError as error:
        misses.append(str(error))
    return {
        "command": f"{COMMAND} --run {run_folder}",
        "note": "Generated, do not edit. Decks in sizing/decks/rth_<corner>.sp, runs in the run folder named above, "
                "one folder per corner and one per mismatch seed under mismatch/. Offsets are the mean of vth over "
                "the last frame less the bb2 midpoint, in mV and in % of the half swing.",
        "sizes": sizes(inputs),
        "stimulus": {"chip_s": CHIP_S, "preamble": PREAMBLE, "sync": SYNC, "id": ID, "frames": frame_count(),
                     "measured_frames": MEASURED_FRAMES, "step_s": STEP_S,
                     "cases": {name: {"half_swing_v": amplitude, "centre_v": centre}
                               for name, (amplitude, centre) in CASES.items()}},
        "limits": {"tau_us": [limit * 1e6 for limit in TAU_WINDOW_S], "offset_most_pct": OFFSET_MOST_PCT,
                   "systematic_most_mv": SYSTEMATIC_MOST_V * 1e3},
        "corners": figures,
        "mismatch": {"corner": "tt", "samples": len(offsets), "first_seed": FIRST_SEED,
                     "offsets_mv": [value * 1e3 for value in offsets], "sigma_mv": run_sigma * 1e3,
                     "hand_sigma_mv": hand_sigma * 1e3},
        "misses": misses,
    }


def slicer_parameters():
    from .slicer import SlicerError, mismatch_parameters
    try:
        return mismatch_parameters()
    except SlicerError as error:
        raise RthError(str(error)) from None


# Table

def table(data, source):
    figures = [data["corners"][name] for name in CORNER_NAMES]
    row = command.table_row
    text = command.table_head(data, source, f"Threshold resistor, runs {command.run_folder(data)}/<corner>",
                              CORNER_NAMES)
    text += row("time constant (us)", [figure["tau_us"] for figure in figures], "{:.1f}")
    text += row("hand value from the table gm/Id (us)", [figure["hand_tau_us"] for figure in figures], "{:.1f}")
    text += row("tail current (nA)", [figure["itail_a"] * 1e9 for figure in figures], "{:.2f}")
    text += row("systematic offset (mV)", [figure["systematic_mv"] for figure in figures], "{:.3f}")
    for case, values in data["stimulus"]["cases"].items():
        label = f"+/-{values['half_swing_v'] * 1e3:g} mV"
        if values["centre_v"]:
            label += f", {values['centre_v'] * 1e3:+g} mV centre"
        text += row(f"offset at {label} (mV)", [figure["cases"][case]["offset_mv"] for figure in figures], "{:.2f}")
        text += row(f"offset at {label} (%)", [figure["cases"][case]["offset_pct"] for figure in figures], "{:.2f}")
    text += row("worst offset (% of half swing)", [figure["vth_offset_pct"] for figure in figures], "{:.2f}")
    text += row("largest drift from the frame before (mV)",
                [max(abs(case["drift_mv"]) for case in figure["cases"].values()) for figure in figures], "{:.3f}")
    text += row("supply current (nA)", [figure["supply_a"] * 1e9 for figure in figures], "{:.2f}")
    text += row("load on bb2 (fF)", [figure["bb2_load_f"] * 1e15 for figure in figures], "{:.1f}")
    text += row("bb2 edge, 10-90 % (ns)", [figure["edge_ns"] for figure in figures], "{:.0f}")
    mismatch_data = data["mismatch"]
    text += (f"\n.. list-table:: Threshold offset from mismatch at tt, runs "
             f"{command.run_folder(data)}/mismatch/seed<n>\n"
             "   :header-rows: 1\n\n"
             "   * - samples\n     - seeds\n     - sigma (mV)\n     - Pelgrom hand value (mV)\n"
             f"   * - {mismatch_data['samples']}\n"
             f"     - {mismatch_data['first_seed']} to {mismatch_data['first_seed'] + mismatch_data['samples'] - 1}\n"
             f"     - {mismatch_data['sigma_mv']:.2f}\n     - {mismatch_data['hand_sigma_mv']:.2f}\n")
    return text


def read_json(path):
    return command.read_json(path, RthError)


def main(argv=None):
    return command.study_main(argv, command=COMMAND, description=__doc__, run="build/rth", json_path=JSON_PATH,
                              table_path=TABLE_PATH, study=study, table=table, read=read_json)


if __name__ == "__main__":
    sys.exit(cli.run("sizing.rth", main))
