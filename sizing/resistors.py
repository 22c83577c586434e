"""Controlled resistors Rg, Rf1, Rf2 and the vref feed: replica-biased MOS strings at three corners."""

import json
import math
import sys
from pathlib import Path

from bellow import cli
from bellow.errors import Refusal
from bellow.structures.mos_string import MosString, MosStringError

from . import bias, command, distribution, mim
from .chain_runs import ChainError, corners, echo, instance, run_all

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
DECKS = HERE / "decks"
JSON_PATH = HERE / "data" / "resistors.json"
TABLE_PATH = ROOT / "doc" / "resistors_table.rst"
CHAIN_JSON = HERE / "wur_fe.json"
BIAS_JSON = HERE / "data" / "bias.json"
COMMAND = "python3 -m sizing.resistors"
CORNER_NAMES = ("tt", "ss_cold", "ff_hot")

# Every element and every replica unit is one 0.15/10 um device, so the copy holds without
# relying on the models' width and length scaling.
ELEMENT = {"w_um": 0.15, "l_um": 10.0}
MOST_ELEMENT_L_UM = 10.0
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# Per resistor: its branches (elements in series, replica units in parallel, replica current at tt),
# the potential it works at, its capacitor and the devices whose gates sit on its node. Every string
# is PMOS. The high-pass strings are as long as the chain's Rf targets need (rf_target_tt_ohm). An NMOS half of a feed needed 64 elements to stay above the leakage floor at ff_hot, and
# their gate current (37 pA into the node at tt) ramped the feed node after release, which stage 1
# turned into tens of millivolts at bb1 (power-up transient, doc/sizing.rst).
RESISTORS = {
    "Rg": {"branches": {"pmos": {"count": 4, "units": 4, "replica_tt_a": 0.5e-9}},
           "potential": "vbd", "capacitor": "Cc", "neighbours": ("MD",)},
    "Rf1": {"branches": {"pmos": {"count": 12, "units": 8, "replica_tt_a": 0.9e-9}},
            "potential": "vref", "capacitor": "Cf1", "neighbours": ("M1P",)},
    "Rf2": {"branches": {"pmos": {"count": 30, "units": 8, "replica_tt_a": 0.5e-9}},
            "potential": "vref", "capacitor": "Cf2", "neighbours": ("M2P",)},
    "Rfeed": {"branches": {"pmos": {"count": 4, "units": 8, "replica_tt_a": 1.0e-9}},
              "potential": "vref", "capacitor": "Cfeed", "neighbours": ("M1P", "M2P")},
}
HIGH_PASS = ("Rf1", "Rf2")
FEEDS = ("Rfeed",)

# Limits the sizing holds itself to
HIGH_PASS_HZ = (1e3, 5e3)
FEED_MOST_TT_OHM = 1e9
FEED_MOST_SHIFT_V = 0.025
REPLICA_LEAST_V = 0.1
# Far below every string's own corner, so that the AC current is the conductance alone
AC_TEST_HZ = 0.01
NEIGHBOUR_LOAD = {"MD": "MS", "M1P": "M1N", "M2P": "M2N"}
# The feeds pass tens of picoamperes, which the default gmin of 1e-12 S would swamp.
GMIN_S = 1e-18


class ResistorError(Refusal):
    """A controlled resistor that cannot be run or read, or that misses a limit it enforces."""


# Hand values

def thermal_voltage(kelvin):
    return 1.380649e-23 * kelvin / 1.602176634e-19


def hand_ohm(kelvin, count, units, replica_a):
    """count elements, each U_T over its share of the replica current."""
    if replica_a <= 0 or units < 1 or count < 1:
        raise ResistorError(f"no hand value for {count} element(s), {units} unit(s) and {replica_a} A")
    return count * thermal_voltage(kelvin) * units / replica_a


def parallel(values):
    return 1 / sum(1 / value for value in values)


def corner_hz(ohm, farad):
    return 1 / (2 * math.pi * ohm * farad)


# Checks

def check_high_pass(name, corner, hz):
    low, high = HIGH_PASS_HZ
    if not low <= hz <= high:
        raise ResistorError(f"{name} at {corner}: high-pass corner {hz:.4g} Hz outside {low:g} to {high:g} Hz")


def check_feed_value(name, ohm):
    if ohm > FEED_MOST_TT_OHM:
        raise ResistorError(f"{name} at tt: {ohm:.4g} Ohm over {FEED_MOST_TT_OHM:g} Ohm")


def check_shift(name, corner, volts):
    if abs(volts) > FEED_MOST_SHIFT_V:
        raise ResistorError(f"{name} at {corner}: gate current shifts the node by {abs(volts) * 1e3:.2f} mV, "
                            f"over {FEED_MOST_SHIFT_V * 1e3:g} mV")


def check_replica(name, corner, volts):
    if volts < REPLICA_LEAST_V:
        raise ResistorError(f"{name} at {corner}: replica gate-source voltage {volts * 1e3:.1f} mV, "
                            f"under {REPLICA_LEAST_V * 1e3:g} mV (leakage floor)")


def check_element(part):
    if part["l_um"] > MOST_ELEMENT_L_UM:
        raise ResistorError(f"element length {part['l_um']:g} um over {MOST_ELEMENT_L_UM:g} um")


# Inputs

def read_inputs(chain_path=CHAIN_JSON, bias_path=BIAS_JSON):
    """Capacitors and devices from the chain, currents and potentials from the bias block's runs."""
    try:
        chain = json.loads(Path(chain_path).read_text())
        bias = json.loads(Path(bias_path).read_text())
        farads = {spec["capacitor"]: mim.capacitor(spec["capacitor"], chain["caps"][spec["capacitor"]],
                                                   chain["mim_units"])["c_tt_f"] for spec in RESISTORS.values()}
        devices = {name: dict(chain["devices"][name]) for name in ("MD", "MS", "M1P", "M1N", "M2P", "M2N")}
        for part in devices.values():
            float(part["current_tt_a"])
            float(part["w_um"]), float(part["l_um"]), int(part["fingers"]), int(part["units"])
        per_corner = {name: {"core_a": float(bias["corners"][name]["core_a"]),
                             "vref": float(bias["corners"][name]["vref_v"]),
                             "vbd": float(bias["corners"][name]["vbd_v"]),
                             "scale": float(bias["chain"]["current_scale"][name])} for name in CORNER_NAMES}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ResistorError(f"{chain_path} or {bias_path} cannot be read for caps, devices and bias: {error}") \
            from None
    return {"farads": farads, "devices": devices, "corners": per_corner}


# Deck

def element(name, kind, d, g, s, b):
    return f"X{name} {d} {g} {s} {b} {MODELS[kind]} w={ELEMENT['w_um']:g}u l={ELEMENT['l_um']:g}u ng=1"


def string_lines(name, kind, a, b, potential, count):
    """count elements in series from a to b, the gate on the kind's replica gate line."""
    nodes = [a] + [f"{name}_{index}" for index in range(1, count)] + [b]
    bulk = potential if kind == "pmos" else "0"
    return [element(f"{name}{index + 1}", kind, nodes[index], f"g{kind}", nodes[index + 1], bulk)
            for index in range(count)]


def copy_of(branch, bias_tt):
    """(parallel, series) nano units for the branch's replica current at tt."""
    line = distribution.nano_current(bias_tt["core_a"] / 2)
    return distribution.best_copy(branch["replica_tt_a"], line)


def replica_lines(kind, units, copy, potential):
    """Diode-connected units with their source on the potential, fed a copy off the nano lines."""
    parallel, series = copy
    if kind == "nmos":
        lines = distribution.source_lines(f"cp{kind}", f"i{kind}", parallel, series)
        lines.append(f"Vrep{kind} i{kind} g{kind} 0")
        return lines + [element(f"rep{kind}{index + 1}", kind, f"g{kind}", f"g{kind}", potential, "0")
                         for index in range(units)]
    lines = distribution.sink_lines(f"cp{kind}", f"i{kind}", parallel, series)
    lines.append(f"Vrep{kind} g{kind} i{kind} 0")
    return lines + [element(f"rep{kind}{index + 1}", kind, f"g{kind}", f"g{kind}", potential, potential)
                     for index in range(units)]


def units_for(current, unit_a):
    return max(1, round(current / unit_a))


def neighbour_lines(name, part, gate, current, load, unit_a):
    """The device the resistor biases, on PMOS units of the bias block: a stage input with its mirror
    diode as drain load, or the detector follower with a sink copied through a diode of its own size."""
    count = units_for(current, unit_a)
    if part["type"] == "sg13_lv_nmos":
        return [*distribution.copy_lines(f"{name}_feed", "pmos", "vp", "vdd", f"{name}_diode", count, 1,
                                         distribution.PMOS_UNIT),
                instance(f"{name}_diode", "sg13_lv_nmos", f"{name}_diode", f"{name}_diode", "0", "0", load),
                instance(f"{name}_sink", "sg13_lv_nmos", f"src{name}", f"{name}_diode", "0", "0", load),
                instance(name, "sg13_lv_nmos", "vdd", gate, f"src{name}", "0", part)]
    return [*distribution.copy_lines(f"{name}_tail", "pmos", "vp", "vdd", f"tail{name}", count, 1,
                                     distribution.PMOS_UNIT),
            instance(name, "sg13_lv_pmos", f"{name}_drain", gate, f"tail{name}", f"tail{name}", part),
            instance(f"{name}_load", "sg13_lv_nmos", f"{name}_drain", f"{name}_drain", "0", "0", load)]


def figure_names(spec):
    return ("r_ohm", "shift_v", "own_shift_v", "ig_a", "potential_v", "nano_a") \
        + tuple(f"vgs_{kind}_v" for kind in spec["branches"]) + tuple(f"irep_{kind}_a" for kind in spec["branches"])


def neighbours_on(node, prefix, spec, inputs, corner):
    """Every device whose gate sits on the resistor's node, each with its own tail or sink."""
    unit_a = inputs["corners"][corner.name]["core_a"] / 2
    lines = []
    for device in spec["neighbours"]:
        part, load = inputs["devices"][device], inputs["devices"][NEIGHBOUR_LOAD[device]]
        current = part["current_tt_a"] * inputs["corners"][corner.name]["scale"]
        lines += neighbour_lines(f"{prefix}{device.lower()}", part, node, current, load, unit_a)
    return lines


def deck(corner, name, spec, inputs):
    bias_tt = inputs["corners"]["tt"]
    branches = spec["branches"]
    copies = {kind: copy_of(branch, bias_tt) for kind, branch in branches.items()}
    summary = ", ".join(f"{kind} {branch['count']} elements from {branch['units']} units on {copies[kind][0]}/"
                        f"{copies[kind][1]} of a nano line" for kind, branch in branches.items())
    lines = [
        f"{name} at {corner.name} on {spec['potential']}: {summary}",
        corner.libraries(),
        "* Ideal: the supply, and the AC test source in series with one string.",
        f"Vdd vdd 0 dc {corner.vdd:g}",
        *bias.circuit_lines(),
        *distribution.nano_lines(),
        f"Vpot {spec['potential']} pot 0",
        "* replicas"]
    for kind, branch in branches.items():
        lines += replica_lines(kind, branch["units"], copies[kind], "pot")
    lines.append("* small-signal value, both ends at the potential")
    for kind, branch in branches.items():
        lines += string_lines(f"h{kind}", kind, "pot", "hi", "pot", branch["count"])
    lines.append("Vtest hi pot dc 0 ac 1")
    lines.append("* the node it biases")
    for kind, branch in branches.items():
        lines += string_lines(f"s{kind}", kind, "pot", "node", "pot", branch["count"])
    lines += neighbours_on("node", "nb", spec, inputs, corner)
    lines.append("* the same strings with nothing on their node, for their own share of the shift")
    for kind, branch in branches.items():
        lines += string_lines(f"b{kind}", kind, "pot", "bare", "pot", branch["count"])
    lines.append("* the same devices at the potential, for their gate current")
    lines += ["Vgate gate pot dc 0", *neighbours_on("gate", "ng", spec, inputs, corner)]
    lines += [".control", "set num_threads=1", f"option gmin={GMIN_S:g}", "op",
              "let shift = v(node) - v(pot)",
              echo("shift_v", "shift"),
              "let own_shift = v(bare) - v(pot)",
              echo("own_shift_v", "own_shift"),
              "let gate_current = -i(Vgate)",
              echo("ig_a", "gate_current"),
              echo("potential_v", "v(pot)"),
              f"let nano = {distribution.NANO_SUPPLY}",
              echo("nano_a", "nano")]
    for kind in branches:
        expression = "v(gnmos) - v(pot)" if kind == "nmos" else "v(pot) - v(gpmos)"
        lines += [f"let vgs_{kind} = {expression}", echo(f"vgs_{kind}_v", f"vgs_{kind}"),
                  f"let irep_{kind} = abs(i(Vrep{kind}))", echo(f"irep_{kind}_a", f"irep_{kind}")]
    lines += [f"ac lin 1 {AC_TEST_HZ:g} {AC_TEST_HZ:g}",
              "let conductance = -real(i(Vtest))",
              "let resistance = 1 / conductance",
              echo("r_ohm", "resistance"),
              ".endc", ".end", ""]
    return "\n".join(lines)


# Runs

def simulate(corner_set, run_folder, inputs, names=tuple(RESISTORS), corner_names=CORNER_NAMES, make_deck=None):
    """{resistor: {corner: figures}}, two runs at a time."""
    make_deck = make_deck or deck
    keys = [(name, corner) for name in names for corner in corner_names]
    jobs = [(Path(run_folder) / f"{name}_{corner}", make_deck(corner_set[corner], name, RESISTORS[name], inputs),
             figure_names(RESISTORS[name])) for name, corner in keys]
    try:
        values = run_all(jobs)
    except ChainError as error:
        raise ResistorError(str(error)) from None
    results = {name: {} for name in names}
    for (name, corner), figures in zip(keys, values):
        results[name][corner] = figures
    return results


def evaluate(results, corner_set, inputs):
    """Per resistor and corner: value, hand value, corner frequency, shift, replica; every limit checked."""
    out = {}
    for name, per_corner in results.items():
        spec = RESISTORS[name]
        check_element(ELEMENT)
        farad = inputs["farads"][spec["capacitor"]]
        figures = {}
        for corner, values in per_corner.items():
            if values["r_ohm"] <= 0:
                raise ResistorError(f"{name} at {corner}: resistance {values['r_ohm']:.4g} Ohm is not positive")
            kelvin = corner_set[corner].kelvin
            replicas = {kind: values[f"irep_{kind}_a"] for kind in spec["branches"]}
            hand = parallel([hand_ohm(kelvin, branch["count"], branch["units"], replicas[kind])
                             for kind, branch in spec["branches"].items()])
            hz = corner_hz(values["r_ohm"], farad)
            figure = {"r_ohm": values["r_ohm"], "hand_ohm": hand, "corner_hz": hz, "shift_v": values["shift_v"],
                      "own_shift_v": values["own_shift_v"],
                      "ig_a": values["ig_a"], "replica_a": replicas, "potential_v": values["potential_v"],
                      "nano_a": values["nano_a"]}
            for kind in spec["branches"]:
                figure[f"vgs_{kind}_v"] = values[f"vgs_{kind}_v"]
                check_replica(name, corner, values[f"vgs_{kind}_v"])
            if name in HIGH_PASS:
                check_high_pass(name, corner, hz)
            if name in FEEDS:
                check_shift(name, corner, values["shift_v"])
                if corner == "tt":
                    check_feed_value(name, values["r_ohm"])
            figures[corner] = figure
        out[name] = figures
    return out


def drawn(kind, count):
    """The string as the layout draws it, which refuses what the models or the rules cannot hold."""
    try:
        return MosString(MODELS[kind], ELEMENT["w_um"], ELEMENT["l_um"], count)
    except MosStringError as error:
        raise ResistorError(f"{kind} string of {count}: {error}") from None


def sizes(inputs):
    out = {}
    for name, spec in RESISTORS.items():
        branches = {}
        for kind, branch in spec["branches"].items():
            string, unit = drawn(kind, branch["count"]), drawn(kind, 1)
            parallel, series = copy_of(branch, inputs["corners"]["tt"])
            branches[kind] = {"device": MODELS[kind], **branch, "copy_parallel": parallel, "copy_series": series,
                              "string_cell": string.name,
                              "replica_unit_cell": unit.name,
                              "gate_area_um2": string.device_area_um2 + branch["units"] * unit.device_area_um2}
        out[name] = {"element_w_um": ELEMENT["w_um"], "element_l_um": ELEMENT["l_um"], "branches": branches,
                     "potential": spec["potential"], "capacitor": spec["capacitor"],
                     "neighbours": list(spec["neighbours"])}
    return out


def replica_supply(data):
    """Replica current drawn at each corner, every kind of every resistor, and the two nano lines."""
    return {corner: sum(sum(data["corners"][name][corner]["replica_a"].values()) for name in RESISTORS)
            + data["corners"][next(iter(RESISTORS))][corner]["nano_a"] for corner in CORNER_NAMES}


def study(run_folder, decks=DECKS):
    try:
        corner_set = corners()
    except ChainError as error:
        raise ResistorError(str(error)) from None
    inputs = read_inputs()
    for name, spec in RESISTORS.items():
        for corner in CORNER_NAMES:
            (Path(decks) / f"resistor_{name}_{corner}.sp").write_text(deck(corner_set[corner], name, spec, inputs))
    figures = evaluate(simulate(corner_set, run_folder, inputs), corner_set, inputs)
    data = {
        "command": f"{COMMAND} --run {run_folder}",
        "note": "Generated, do not edit. Decks in sizing/decks/resistor_<name>_<corner>.sp, runs in the run folder "
                "named above, one folder per resistor and corner. replica_a is the simulated current of each "
                "branch's replica, copied off the nano lines (sizing.distribution).",
        "sizes": sizes(inputs),
        "limits": {"high_pass_hz": list(HIGH_PASS_HZ), "feed_most_tt_ohm": FEED_MOST_TT_OHM,
                   "feed_most_shift_v": FEED_MOST_SHIFT_V, "replica_least_vgs_v": REPLICA_LEAST_V,
                   "element_most_l_um": MOST_ELEMENT_L_UM},
        "capacitors_f": {spec["capacitor"]: inputs["farads"][spec["capacitor"]] for spec in RESISTORS.values()},
        "corners": figures,
    }
    data["replica_supply_a"] = replica_supply(data)
    return data


# Table

def table(data, source):
    row = command.table_row
    caption = f"Controlled resistors, runs {command.run_folder(data)}/<resistor>_<corner>"
    text = command.table_head(data, source, caption, CORNER_NAMES)
    for name, spec in RESISTORS.items():
        figures = [data["corners"][name][corner] for corner in CORNER_NAMES]
        text += row(f"{name}, value (GOhm)", [figure["r_ohm"] / 1e9 for figure in figures], "{:.3f}")
        text += row(f"{name}, hand value (GOhm)", [figure["hand_ohm"] / 1e9 for figure in figures], "{:.3f}")
        text += row(f"{name}, corner with {spec['capacitor']} (Hz)", [figure["corner_hz"] for figure in figures],
                    "{:.0f}")
        text += row(f"{name}, node shift (mV)", [figure["shift_v"] * 1e3 for figure in figures], "{:.2f}")
        text += row(f"{name}, shift with nothing on the node (mV)", [figure["own_shift_v"] * 1e3 for figure in figures],
                    "{:.2f}")
        gates = " and ".join(spec["neighbours"]) + (" gates" if len(spec["neighbours"]) > 1 else " gate")
        text += row(f"{name}, current into the {gates} (pA)",
                    [figure["ig_a"] * 1e12 for figure in figures], "{:.2f}")
        for kind in spec["branches"]:
            text += row(f"{name}, {kind} replica current (nA)",
                        [figure["replica_a"][kind] * 1e9 for figure in figures], "{:.3f}")
            text += row(f"{name}, {kind} replica gate-source (mV)",
                        [figure[f"vgs_{kind}_v"] * 1e3 for figure in figures], "{:.0f}")
    return text


def read_json(path):
    return command.read_json(path, ResistorError)


def main(argv=None):
    return command.study_main(argv, command=COMMAND, description=__doc__, run="build/resistors", json_path=JSON_PATH,
                              table_path=TABLE_PATH, study=study, table=table, read=read_json)


if __name__ == "__main__":
    sys.exit(cli.run("sizing.resistors", main))
