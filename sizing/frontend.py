"""The whole front end as one netlist of kit devices, from the sizing files, and its power-up transient."""

import json
import re
import sys
from pathlib import Path

from bellow import cli
from bellow.errors import Refusal

from . import command, distribution, resistors
from .bias import MIRROR_PMOS
from .chain_runs import ChainError, corners, echo, instance, mim_lines, run_all
from .mim import capacitor

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
DECKS = HERE / "decks"
CHAIN_JSON = HERE / "wur_fe.json"
BIAS_JSON = HERE / "data" / "bias.json"
JSON_PATH = HERE / "data" / "frontend.json"
TABLE_PATH = ROOT / "doc" / "frontend_table.rst"
COMMAND = "python3 -m sizing.frontend"
NETLIST = ROOT / "build" / "xschem" / "wur_fe.spice"
DUT = "xdut"
PORT_NETS = {"vdd": "vdd", "vss": "0", "rf": "rf", "dout": "dout"}
CORNER_NAMES = ("tt", "ss_cold", "ff_hot")

# The caps of wur_fe.json that the netlist places by name, and the nets their plates may sit on.
# The timer ramps and the slicer's bias caps come with their blocks' own lines.
CAPS = ("Cc", "Cin1", "Cf1", "Cin2", "Cf2", "Cfeed", "Cth")
CAP_NETS = {"rf": "rf", "gate": "gate", "vdet": "vdet", "inn1": "inn1", "bb1": "bb1", "inn2": "inn2", "bb2": "bb2",
            "pos": "pos", "vth": "vth", "vss": "0"}

# The detector sink is copied from one PMOS unit through a diode of the sink's own size. Diode and
# copies are two sink devices in series, because a single one read 1.2 times its share at vdet (tt).
SINK_DIODE_UNITS = 1
SINK_SERIES = 2

# Slicer lines, 10 nA a unit of its 0.5/1 um devices: vbn from five PMOS units in series on vp, vbp
# from four branches of two nano units in series, which keeps its drain error small at vbp.
SLICER_SOURCE_SERIES = 5
SLICER_SINK = (4, 2)


class FrontEndError(Refusal):
    """A sizing file that cannot give the netlist."""


def read_chain(path=CHAIN_JSON):
    try:
        result = json.loads(Path(path).read_text())
        chain = {"devices": result["devices"], "mim_units": result["mim_units"],
                 "currents_tt_a": result["currents_tt_a"]}
        chain["caps"] = {name: capacitor(name, result["caps"][name], chain["mim_units"]) for name in CAPS}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise FrontEndError(f"{path} gives no devices, caps and currents: {error}") from None
    for name, cap in chain["caps"].items():
        for net in cap["plates"]:
            if net not in CAP_NETS:
                raise FrontEndError(f"{path}: {name} has a plate on {net}, which is no net of the front end")
    return chain


def unit_count(current_a, unit_a):
    count = round(current_a / unit_a)
    if count < 1:
        raise FrontEndError(f"{current_a:.4g} A is less than half a PMOS unit of {unit_a:.4g} A")
    return count


def pmos_units(name, drain, count):
    """count PMOS units of the bias block on vp, one instance each."""
    return distribution.copy_lines(name, "pmos", "vp", "vdd", drain, count, 1, MIRROR_PMOS)


def subckt(name, ports, lines):
    return [f".subckt {name} {' '.join(ports)}", *lines, f".ends {name}", ""]


def resistor(name):
    """A controlled resistor from a to b with its replica on the potential, fed off the nano lines."""
    spec = resistors.RESISTORS[name]
    bias_tt = resistors.read_inputs()["corners"]["tt"]
    lines = []
    for kind, branch in spec["branches"].items():
        lines += resistors.replica_lines(kind, branch["units"], resistors.copy_of(branch, bias_tt), "pot")
        lines += resistors.string_lines(f"r{kind}", kind, "a", "b", "pot", branch["count"])
    return subckt(f"fe_{name.lower()}", ("a", "b", "pot", "vnn", "vpp", "vdd"), lines)


def ota(stage, chain, unit_a):
    """PMOS pair with NMOS mirror load, its tail a whole number of PMOS units."""
    parts = chain["devices"]
    pair, mirror = parts[f"M{stage}P"], parts[f"M{stage}N"]
    count = unit_count(chain["currents_tt_a"][f"stage{stage}_tail"], unit_a)
    lines = [
        *pmos_units("tail", "tail", count),
        instance("a", "sg13_lv_pmos", "mir", "pos", "tail", "tail", pair),
        instance("b", "sg13_lv_pmos", "out", "inn", "tail", "tail", pair),
        instance("m", "sg13_lv_nmos", "mir", "mir", "0", "0", mirror),
        instance("o", "sg13_lv_nmos", "out", "mir", "0", "0", mirror),
    ]
    return subckt(f"fe_ota{stage}", ("pos", "inn", "out", "vp", "vdd"), lines)


def detector(chain, unit_a):
    """The follower MD, its sink copied from PMOS units through a diode of the sink's size."""
    md, sink = chain["devices"]["MD"], chain["devices"]["MS"]
    copies = unit_count(chain["currents_tt_a"]["detector"], unit_a)

    def stacked(name, drain):
        nodes = [drain, f"{name}_mid", "0"]
        return [instance(f"{name}_{index + 1}", "sg13_lv_nmos", nodes[index], "diode", nodes[index + 1], "0", sink)
                for index in range(SINK_SERIES)]

    lines = [*pmos_units("feed", "diode", SINK_DIODE_UNITS), *stacked("diode", "diode")]
    for index in range(copies):
        lines += stacked(f"sink{index + 1}", "vdet")
    lines.append(instance("det", "sg13_lv_nmos", "vdd", "gate", "vdet", "0", md))
    return subckt("fe_detector", ("gate", "vdet", "vp", "vdd"), lines)


def slicer_feed_lines():
    """The currents of the slicer's two bias diodes, off the nano lines and vp."""
    parallel, series = SLICER_SINK
    return [*distribution.sink_lines("sink", "vbp", parallel, series),
            *distribution.copy_lines("source", "pmos", "vp", "vdd", "vbn", 1, SLICER_SOURCE_SERIES, MIRROR_PMOS)]


def capacitor_lines(chain, name):
    """units cap_cmim instances of the cap's own size, the top plate on the first pin."""
    cap = chain["caps"][name]
    top, bottom = (CAP_NETS[net] for net in cap["plates"])
    return mim_lines(name.lower(), top, bottom, cap, cap["units"])


# The power-up transient

RAMP_S = 1e-6
STEP_S = 10e-9
MOST_STEP_S = 50e-9
DRIFT_S = 230e-6
STOP_S = 270e-6
STEP_BEFORE_S = 100e-9
STEP_AFTER_S = 2e-6
SUPPLY_WINDOW_S = 20e-6
SLOPE_WINDOW_S = 20e-6
WATCHED = ("gate", "vdet", "pos", "inn1", "bb1", "inn2", "bb2", "vth", "vref", "vbd")
# With the default reltol, ngspice lost the step on vp after the last release (at ff_hot near 91 us
# with either method, at tt near 141 us with gear), and the release times moved by 0.4 us with it.
# With the trapezoidal rule the ss_cold run stopped 1.2 us after the first release ("timestep too
# small", node vp, review case FE2); gear and trap at reltol 1e-3 agreed there within 0.04 us.
OPTIONS = f"option gmin={resistors.GMIN_S:g} reltol=1e-4 method=gear"

# Limits the sequence is held to
LAST_RELEASE_US = (10.0, 30.0)
LEAST_SPACING_US = 2.0
# The settle buffers are disabled at the first release, while both stages still follow pos, so a step
# there is charge that the buffers leave on vref or pos and that decays only with Rfeed Cfeed.
FIRST_STEP_MOST_MV = 5.0


def probe(net):
    """An inner net of the block under test, as ngspice names it."""
    return f"v({DUT}.{net})"


def measure_lines(corner, stages):
    """Release times, the step that each release puts on bb1 and bb2, the drift of bb2 against vth over
    DRIFT_S after the last release, the levels and slopes at its end and the supply over its last
    SUPPLY_WINDOW_S."""
    half = corner.vdd / 2
    lines = [f"meas tran t90 when v(vdd)={0.9 * corner.vdd:g} rise=1", echo("t90_s", "t90")]
    for stage in range(1, stages + 1):
        lines += [f"meas tran rise{stage} when {probe(f'release{stage}')}={half:g} rise=1 from=$&t90",
                  f"let release{stage}_us = (rise{stage} - t90) * 1e6",
                  echo(f"release{stage}_us", f"release{stage}_us"),
                  f"let at_before{stage} = rise{stage} - {STEP_BEFORE_S:g}",
                  f"let at_after{stage} = rise{stage} + {STEP_AFTER_S:g}"]
        for node in ("bb1", "bb2"):
            lines += [f"meas tran {node}_b{stage} find {probe(node)} at=$&at_before{stage}",
                      f"meas tran {node}_a{stage} find {probe(node)} at=$&at_after{stage}",
                      f"let {node}_step{stage} = 1000 * ({node}_a{stage} - {node}_b{stage})",
                      echo(f"{node}_step{stage}_mv", f"{node}_step{stage}")]
    last = f"rise{stages}"
    lines += [f"let drift_end = {last} + {DRIFT_S:g}", f"let apart = {probe('bb2')} - {probe('vth')}",
              f"meas tran drift_high max apart from=$&{last} to=$&drift_end",
              f"meas tran drift_low min apart from=$&{last} to=$&drift_end",
              f"meas tran drift_final find apart at=$&drift_end",
              "let drift_high_mv = 1000 * drift_high", "let drift_low_mv = 1000 * drift_low",
              "let drift_final_mv = 1000 * drift_final",
              echo("drift_high_mv", "drift_high_mv"), echo("drift_low_mv", "drift_low_mv"),
              echo("drift_final_mv", "drift_final_mv"),
              f"let slope_from = drift_end - {SLOPE_WINDOW_S:g}"]
    for node in WATCHED:
        lines += [f"meas tran end_{node} find {probe(node)} at=$&drift_end", echo(f"{node}_end_v", f"end_{node}")]
    for node in ("inn1", "vdet"):
        lines += [f"meas tran early_{node} find {probe(node)} at=$&slope_from",
                  f"let slope_{node} = (end_{node} - early_{node}) / {SLOPE_WINDOW_S:g}",
                  echo(f"{node}_slope_v_per_s", f"slope_{node}")]
    lines += [f"let supply_from = drift_end - {SUPPLY_WINDOW_S:g}",
              "meas tran supply avg i(Vdd) from=$&supply_from to=$&drift_end",
              "let idd_a = -supply", echo("idd_a", "idd_a")]
    return lines


def figure_names(stages):
    names = ["t90_s"]
    for stage in range(1, stages + 1):
        names += [f"release{stage}_us", f"bb1_step{stage}_mv", f"bb2_step{stage}_mv"]
    names += ["drift_high_mv", "drift_low_mv", "drift_final_mv", *[f"{node}_end_v" for node in WATCHED],
              "inn1_slope_v_per_s", "vdet_slope_v_per_s", "idd_a"]
    return tuple(names)


def unit_current(path=BIAS_JSON):
    """The PMOS unit's current at tt: half the core current of the bias block's run."""
    try:
        return float(json.loads(Path(path).read_text())["corners"]["tt"]["core_a"]) / 2
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FrontEndError(f"{path} gives no core current at tt: {error}") from None


def read_netlist(path=None):
    """The netlist of wur_fe.sch and the port order of its subcircuit."""
    path = path or NETLIST
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FrontEndError(f"{path} cannot be read ({error.strerror}); make netlist writes it") from None
    match = re.search(r"^\.subckt wur_fe ([^\n]*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise FrontEndError(f"{path} holds no .subckt wur_fe")
    ports = match.group(1).split()
    if sorted(ports) != sorted(PORT_NETS):
        raise FrontEndError(f"{path}: wur_fe has ports {' '.join(ports)}, not {' '.join(PORT_NETS)}")
    lines = [line for line in text.splitlines() if line.strip().lower() != ".end"]
    return {"text": "\n".join(lines), "ports": ports}


def powerup_deck(corner, netlist):
    from . import powerup

    lines = [
        f"Front end at {corner.name}: power-up from a {RAMP_S * 1e6:g} us ramp of vdd with rf silent",
        corner.libraries(),
        "* Ideal: the supply ramp and the silent rf input.",
        f"Vdd vdd 0 dc {corner.vdd:g} pwl(0 0 {RAMP_S:g} {corner.vdd:g})",
        "Vrf rf 0 dc 0",
        f"{DUT} {' '.join(PORT_NETS[port] for port in netlist['ports'])} wur_fe",
        netlist["text"],
        ".control", "set num_threads=1", OPTIONS,
        f"tran {STEP_S:g} {STOP_S:g} 0 {MOST_STEP_S:g} uic",
        *measure_lines(corner, powerup.STAGES),
        ".endc", ".end", ""]
    return "\n".join(lines)


# Runs and limits

def simulate(corner_set, run_folder, netlist, names=CORNER_NAMES, make_deck=None):
    from . import powerup

    make_deck = make_deck or powerup_deck
    jobs = [(Path(run_folder) / name, make_deck(corner_set[name], netlist), figure_names(powerup.STAGES))
            for name in names]
    try:
        return dict(zip(names, run_all(jobs)))
    except ChainError as error:
        raise FrontEndError(str(error)) from None


def check_releases(name, releases):
    """Releases in order, the last inside its window, each at least the least spacing after the one before."""
    for earlier, later in zip(releases, releases[1:]):
        if later - earlier < LEAST_SPACING_US:
            raise FrontEndError(f"{name}: releases at {earlier:.2f} and {later:.2f} us are less than "
                                f"{LEAST_SPACING_US:g} us apart")
    low, high = LAST_RELEASE_US
    if not low <= releases[-1] <= high:
        raise FrontEndError(f"{name}: the last release at {releases[-1]:.2f} us lies outside {low:g} to {high:g} us")


def check_first_step(name, steps):
    """steps: {node: mV} at the first release."""
    for node, millivolts in steps.items():
        if abs(millivolts) > FIRST_STEP_MOST_MV:
            raise FrontEndError(f"{name}: the first release steps {node} by {millivolts:.2f} mV, "
                                f"over {FIRST_STEP_MOST_MV:g} mV")


def evaluate(results, misses=None):
    """Per corner: releases, steps, drift, levels and supply, with the release limits checked.

    A miss raises, unless a misses list is given, which then collects it so that the figures can
    still be written."""
    from . import powerup

    out = {}
    for name, values in results.items():
        releases = [values[f"release{stage}_us"] for stage in range(1, powerup.STAGES + 1)]
        first = {node: values[f"{node}_step1_mv"] for node in ("bb1", "bb2")}
        for check, argument in ((check_releases, releases), (check_first_step, first)):
            try:
                check(name, argument)
            except FrontEndError as error:
                if misses is None:
                    raise
                misses.append(str(error))
        out[name] = {
            "release_us": releases,
            "least_spacing_us": min(later - earlier for earlier, later in zip(releases, releases[1:])),
            "bb1_step_mv": [values[f"bb1_step{stage}_mv"] for stage in range(1, powerup.STAGES + 1)],
            "bb2_step_mv": [values[f"bb2_step{stage}_mv"] for stage in range(1, powerup.STAGES + 1)],
            "drift_high_mv": values["drift_high_mv"],
            "drift_low_mv": values["drift_low_mv"],
            "drift_worst_mv": max(abs(values["drift_high_mv"]), abs(values["drift_low_mv"])),
            "drift_final_mv": values["drift_final_mv"],
            "end_v": {node: values[f"{node}_end_v"] for node in WATCHED},
            "slope_v_per_s": {node: values[f"{node}_slope_v_per_s"] for node in ("inn1", "vdet")},
            "idd_a": values["idd_a"],
        }
    return out


def worst(corners_figures, key, pick=max):
    """(corner, value) of the corner whose figure pick chooses."""
    return pick(((name, figures[key]) for name, figures in corners_figures.items()), key=lambda item: item[1])


def sizes(chain, unit_a):
    return {
        "pmos_unit_tt_a": unit_a,
        "tail_units": {f"stage{stage}": unit_count(chain["currents_tt_a"][f"stage{stage}_tail"], unit_a)
                       for stage in (1, 2)},
        "detector_sink": {"copies": unit_count(chain["currents_tt_a"]["detector"], unit_a),
                          "series": SINK_SERIES, "diode_feed_units": SINK_DIODE_UNITS},
        "slicer_lines": {"vbn_source_series": SLICER_SOURCE_SERIES, "vbp_sink": list(SLICER_SINK)},
        "capacitors": {name: {"w_um": cap["w_um"], "l_um": cap["l_um"], "units": cap["units"],
                              "plates": list(cap["plates"])} for name, cap in chain["caps"].items()},
    }


def study(run_folder, decks=DECKS):
    try:
        corner_set = corners()
    except ChainError as error:
        raise FrontEndError(str(error)) from None
    chain, unit_a, netlist = read_chain(), unit_current(), read_netlist()
    for name in CORNER_NAMES:
        (Path(decks) / f"frontend_powerup_{name}.sp").write_text(powerup_deck(corner_set[name], netlist))
    misses = []
    figures = evaluate(simulate(corner_set, run_folder, netlist), misses)
    return {
        "command": f"{COMMAND} --run {run_folder}",
        "note": "Generated, do not edit. Decks in sizing/decks/frontend_powerup_<corner>.sp, runs in the run "
                "folder named above. Times are from vdd at 90%, steps from 100 ns before to 2 us after each "
                "release, drift is bb2 less vth over the 230 us after the last release.",
        "sizes": sizes(chain, unit_a),
        "limits": {"last_release_us": list(LAST_RELEASE_US), "least_spacing_us": LEAST_SPACING_US,
                   "first_step_most_mv": FIRST_STEP_MOST_MV},
        "corners": figures,
        "worst": {"last_release_us": {"late": worst({n: {"v": f["release_us"][-1]} for n, f in figures.items()}, "v"),
                                      "early": worst({n: {"v": f["release_us"][-1]} for n, f in figures.items()}, "v",
                                                     min)},
                  "drift_mv": worst(figures, "drift_worst_mv"),
                  "idd_a": worst(figures, "idd_a")},
        "misses": misses,
    }


# Table

def table(data, source):
    from . import powerup

    corner_rows = [data["corners"][name] for name in CORNER_NAMES]
    row = command.table_row
    text = command.table_head(data, source, f"Power-up of the front end, runs {command.run_folder(data)}/<corner>",
                              CORNER_NAMES)
    for stage in range(1, powerup.STAGES + 1):
        text += row(f"release {stage} (us)", [figures["release_us"][stage - 1] for figures in corner_rows], "{:.2f}")
    text += row("least spacing (us)", [figures["least_spacing_us"] for figures in corner_rows], "{:.2f}")
    for stage in range(1, powerup.STAGES + 1):
        text += row(f"step on bb1 at release {stage} (mV)",
                    [figures["bb1_step_mv"][stage - 1] for figures in corner_rows], "{:.1f}")
        text += row(f"step on bb2 at release {stage} (mV)",
                    [figures["bb2_step_mv"][stage - 1] for figures in corner_rows], "{:.1f}")
    text += row("bb2 less vth, highest after the last release (mV)",
                [figures["drift_high_mv"] for figures in corner_rows], "{:.1f}")
    text += row("bb2 less vth, lowest after the last release (mV)",
                [figures["drift_low_mv"] for figures in corner_rows], "{:.1f}")
    text += row("bb2 less vth, 230 us after the last release (mV)",
                [figures["drift_final_mv"] for figures in corner_rows], "{:.2f}")
    for node in ("gate", "pos", "bb1", "bb2", "vth", "vref"):
        text += row(f"{node} at the end (V)", [figures["end_v"][node] for figures in corner_rows], "{:.4f}")
    text += row("supply current at the end (uA)", [figures["idd_a"] * 1e6 for figures in corner_rows], "{:.3f}")
    return text


def read_json(path=JSON_PATH):
    try:
        data = json.loads(Path(path).read_text())
        for name in CORNER_NAMES:
            figures = data["corners"][name]
            for key in ("release_us", "drift_worst_mv", "idd_a"):
                figures[key]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FrontEndError(f"{path} cannot be read for releases, drift and supply: {error}") from None
    return data


def main(argv=None):
    return command.study_main(argv, command=COMMAND, description=__doc__, run="build/frontend", json_path=JSON_PATH,
                              table_path=TABLE_PATH, study=study, table=table, read=read_json)


if __name__ == "__main__":
    sys.exit(cli.run("sizing.frontend", main))
