"""Bias block sizing: weak-inversion beta multiplier over rppd RB, its start-up, and the vref and vbd replicas."""

import json
import math
import sys
from pathlib import Path

from bellow import cli
from bellow.errors import Refusal

from . import command
from .chain_runs import (BOLTZMANN, CHARGE, RB_SEGMENT_L_UM, RB_SEGMENT_W_UM, RB_SEGMENTS, ChainError, corners,
                         echo, run_all)

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
DECKS = HERE / "decks"
JSON_PATH = HERE / "data" / "bias.json"
CHAIN_JSON = HERE / "wur_fe.json"
TABLE_PATH = ROOT / "doc" / "bias_table.rst"
COMMAND = "python3 -m sizing.bias"
CORNER_NAMES = ("tt", "ss_cold", "ff_hot")

# Core: unit NMOS diode, K units with RB under their common source, 1:1 PMOS mirror of two units a side.
# Both NMOS sides are cascoded because the kit's lv NMOS gains 1.6 times in weak-inversion current from
# 0.12 V to 0.8 V of drain voltage, which took the uncascoded core to 1.5 times its hand value.
RATIO = 3
CORE_NMOS = {"w_um": 4.0, "l_um": 4.0}
CASCODE_NMOS = {"w_um": 2.0, "l_um": 1.0}
MIRROR_PMOS = {"w_um": 1.0, "l_um": 4.0}
MIRROR_UNITS_CORE = 2

# Replicas, one mirror unit (half the core current) each. Single long devices near their
# zero-temperature-coefficient current stay within tens of millivolts over the corners, where a
# stack of weak-inversion diodes moves by 0.2 to 0.4 V (sizing/probes/bias_diodes_<corner>.sp).
VREF_NMOS = {"w_um": 0.25, "l_um": 20.0, "segments": 2}
VBD_PMOS = {"w_um": 0.15, "l_um": 20.0, "segments": 1}

# Start-up: a PMOS from vdd into the diode node, gated by a node that a MIM unit holds at vss during
# power-up and a mirror unit pulls to vdd once the core runs
STARTUP_PMOS = {"w_um": 0.15, "l_um": 10.0}
# The front end hangs over a picofarad of mirror gates on vp, which the core alone pulled down at about
# 30 mV/us at ss_cold, so a second start-up device pulls vp down until the release device turns on.
STARTUP_VP_PMOS = {"w_um": 1.0, "l_um": 1.0}
RELEASE_PMOS = {"w_um": 1.0, "l_um": 4.0}
HOLD_MIM = {"w_um": 5.11, "l_um": 5.11}

# Power-up transient
RAMP_S = 1e-6
STEP_S = 5e-9
STOP_S = 20e-6
SETTLED_AT_S = 15e-6

# Limits the sizing holds itself to
STARTUP_LIMIT_S = 5e-6
SETTLED_TOLERANCE = 0.01
STARTUP_LEAKAGE_A = 100e-12
VREF_DESIGN_WINDOW_V = (0.3, 0.5)
VBD_WINDOW_V = (0.6, 0.8)
HAND_TOLERANCE = 0.2
PTAT_TOLERANCE = 0.1

FIGURES = ("core_a", "rb_v", "vn_v", "vp_v", "vc_v", "drain2_v", "vref_v", "vbd_v", "startup_a", "supply_a",
           "tran_final_a", "tran_settled_a", "tran_t90_s", "tran_startup_a", "tran_vref_v", "tran_vbd_v")


class BiasError(Refusal):
    """A bias sizing that cannot be run or read, or that misses a limit it enforces."""


# Hand values

def thermal_voltage(kelvin):
    return BOLTZMANN * kelvin / CHARGE


def hand_current(kelvin, rb_ohm, ratio=RATIO):
    """Weak-inversion beta multiplier with the K device's bulk on vss: I = U_T ln(K) / RB.

    With bulk at the source the law would carry the slope factor n; here the source term enters the
    bulk-referred channel current as exp(-Vs/U_T), so n drops out.
    """
    if rb_ohm <= 0 or ratio <= 1:
        raise BiasError(f"no beta multiplier with RB {rb_ohm} Ohm and ratio {ratio}")
    return thermal_voltage(kelvin) * math.log(ratio) / rb_ohm


def headroom_window(headroom_stages, vref_v):
    """Range of vref that keeps every tail and mirror load saturated, from the chain's headroom at vref_v.

    A shift of vref moves each stage's output and tail node with it, so the room below the output and
    the room across the tail trade one for one.
    """
    low = max(vref_v - stage["down_v"] for stage in headroom_stages)
    high = min(vref_v + stage["tail_v"] for stage in headroom_stages)
    return low, high


def vref_window(headroom_stages, vref_v):
    """The headroom window cut to the design range of vref."""
    low, high = headroom_window(headroom_stages, vref_v)
    return max(low, VREF_DESIGN_WINDOW_V[0]), min(high, VREF_DESIGN_WINDOW_V[1])


# Checks

def check_vref(name, vref, window):
    low, high = window
    if not low <= vref <= high:
        raise BiasError(f"vref {vref:.3f} V at {name} is outside {low:.3f} to {high:.3f} V")


def check_vbd(name, vbd):
    low, high = VBD_WINDOW_V
    if not low <= vbd <= high:
        raise BiasError(f"vbd {vbd:.3f} V at {name} is outside {low:.3f} to {high:.3f} V")


def check_startup(name, values):
    if not values["tran_t90_s"] > 0:
        raise BiasError(f"the core current at {name} never reached 90% of its final value")
    if values["tran_t90_s"] > STARTUP_LIMIT_S:
        raise BiasError(f"the core at {name} needs {values['tran_t90_s'] * 1e6:.2f} us to reach 90%, "
                        f"more than {STARTUP_LIMIT_S * 1e6:g} us")
    final, earlier = values["tran_final_a"], values["tran_settled_a"]
    if final <= 0 or abs(final - earlier) > SETTLED_TOLERANCE * final:
        raise BiasError(f"the core at {name} has not settled: {earlier:.4g} A at {SETTLED_AT_S * 1e6:g} us, "
                        f"{final:.4g} A at {STOP_S * 1e6:g} us")
    if abs(final - values["core_a"]) > SETTLED_TOLERANCE * values["core_a"]:
        raise BiasError(f"the core at {name} settled at {final:.4g} A, not at its operating point "
                        f"{values['core_a']:.4g} A")
    if abs(values["tran_startup_a"]) > STARTUP_LEAKAGE_A:
        raise BiasError(f"the start-up device at {name} still draws {abs(values['tran_startup_a']):.3g} A "
                        f"after the core settled")


def check_hand(name, current, hand):
    if abs(current / hand - 1) > HAND_TOLERANCE:
        raise BiasError(f"the core current at {name}, {current:.4g} A, is {current / hand:.2f} times "
                        f"the hand value U_T ln(K) / RB = {hand:.4g} A")


# Deck

def device(name, model, d, g, s, b, part):
    return f"X{name} {d} {g} {s} {b} {model} w={part['w_um']:g}u l={part['l_um']:g}u ng=1"


def string(name, model, d, g, s, b, part):
    """Equal segments in series on one gate: a long device out of lengths the models cover."""
    count = part["segments"]
    nodes = [d] + [f"{name}_{index}" for index in range(1, count)] + [s]
    return [device(f"{name}{index + 1}", model, nodes[index], g, nodes[index + 1], b, part)
            for index in range(count)]


def circuit_lines():
    """The bias block between vdd and 0; vp and vn are the PMOS and NMOS gate lines."""
    lines = ["* core"]
    for index in range(MIRROR_UNITS_CORE):
        lines.append(device(f"pa{index + 1}", "sg13_lv_pmos", "vp", "vp", "vdd", "vdd", MIRROR_PMOS))
        lines.append(device(f"pb{index + 1}", "sg13_lv_pmos", "sensed", "vp", "vdd", "vdd", MIRROR_PMOS))
    lines.append("Vcore sensed vc 0")
    lines.append(device("c1", "sg13_lv_nmos", "vc", "vc", "vn", "0", CASCODE_NMOS))
    lines.append(device("c2", "sg13_lv_nmos", "vp", "vc", "drain2", "0", CASCODE_NMOS))
    lines.append(device("n1", "sg13_lv_nmos", "vn", "vn", "0", "0", CORE_NMOS))
    for index in range(RATIO):
        lines.append(device(f"n2_{index + 1}", "sg13_lv_nmos", "drain2", "vn", "rbtop", "0", CORE_NMOS))
    for index in range(RB_SEGMENTS):
        upper = "rbtop" if index == 0 else f"rb{index}"
        lower = "0" if index == RB_SEGMENTS - 1 else f"rb{index + 1}"
        lines.append(f"Xrb{index + 1} {upper} {lower} 0 rppd w={RB_SEGMENT_W_UM:g}u l={RB_SEGMENT_L_UM:g}u")
    lines += [
        "* start-up",
        "Vstart vdd startsrc 0",
        device("start", "sg13_lv_pmos", "vn", "hold", "startsrc", "vdd", STARTUP_PMOS),
        device("startvp", "sg13_lv_pmos", "0", "hold", "vp", "vdd", STARTUP_VP_PMOS),
        device("release", "sg13_lv_pmos", "hold", "vp", "vdd", "vdd", RELEASE_PMOS),
        f"Xhold hold 0 cap_cmim w={HOLD_MIM['w_um']:g}u l={HOLD_MIM['l_um']:g}u",
        "* replicas",
        device("pref", "sg13_lv_pmos", "vref", "vp", "vdd", "vdd", MIRROR_PMOS),
        *string("nref", "sg13_lv_nmos", "vref", "vref", "0", "0", VREF_NMOS),
        device("pbd", "sg13_lv_pmos", "vbd", "vp", "vdd", "vdd", MIRROR_PMOS),
        *string("pdiode", "sg13_lv_pmos", "0", "0", "vbd", "vbd", VBD_PMOS),
    ]
    return lines


def deck(corner):
    """Operating point, then power-up from a ramp of vdd with every node at 0 V."""
    stop, step = STOP_S, STEP_S
    lines = [
        f"Bias block at {corner.name}: op, then power-up from a {RAMP_S * 1e6:g} us ramp of vdd",
        corner.libraries(),
        "* Ideal: the supply alone.",
        f"Vdd vdd 0 dc {corner.vdd:g} pwl(0 0 {RAMP_S:g} {corner.vdd:g})",
        *circuit_lines(),
        ".control", "set num_threads=1",
        "op",
        echo("core_a", "i(Vcore)"),
        echo("rb_v", "v(rbtop)"),
        echo("vn_v", "v(vn)"),
        echo("vp_v", "v(vp)"),
        echo("vc_v", "v(vc)"),
        echo("drain2_v", "v(drain2)"),
        echo("vref_v", "v(vref)"),
        echo("vbd_v", "v(vbd)"),
        echo("startup_a", "i(Vstart)"),
        "let supply = -i(Vdd)",
        echo("supply_a", "supply"),
        f"tran {step:g} {stop:g} 0 {step:g} uic",
        f"meas tran final find i(Vcore) at={stop:g}",
        f"meas tran settled find i(Vcore) at={SETTLED_AT_S:g}",
        "let level = 0.9 * final",
        "meas tran t90 when i(Vcore)=level rise=1",
        f"meas tran leak find i(Vstart) at={stop:g}",
        f"meas tran vref_end find v(vref) at={stop:g}",
        f"meas tran vbd_end find v(vbd) at={stop:g}",
        echo("tran_final_a", "final"),
        echo("tran_settled_a", "settled"),
        echo("tran_t90_s", "t90"),
        echo("tran_startup_a", "leak"),
        echo("tran_vref_v", "vref_end"),
        echo("tran_vbd_v", "vbd_end"),
        ".endc", ".end", ""]
    return "\n".join(lines)


# Runs

def simulate(corner_set, run_folder, names=CORNER_NAMES, make_deck=None):
    make_deck = make_deck or deck
    jobs = [(Path(run_folder) / name, make_deck(corner_set[name]), FIGURES) for name in names]
    try:
        return dict(zip(names, run_all(jobs)))
    except ChainError as error:
        raise BiasError(str(error)) from None


def read_chain(path=CHAIN_JSON):
    try:
        chain = json.loads(Path(path).read_text())
        return {"rb_ohm": {name: float(chain["rb_ohm"][name]) for name in CORNER_NAMES},
                "current_scale": {name: float(chain["current_scale"][name]) for name in CORNER_NAMES},
                "vref_v": float(chain["vref_v"]),
                "vbd_v": float(chain["vbd_v"]),
                "headroom": {name: [chain["figures"][name][f"headroom_stage{stage}"] for stage in (1, 2)]
                             for name in CORNER_NAMES}}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BiasError(f"{path} cannot be read for RB, the current scale and the headroom: {error}") from None


def evaluate(results, corner_set, chain):
    """Per corner: hand value, PTAT ratio against the chain's law, windows and start-up, every limit checked."""
    tt = results["tt"]["core_a"]
    figures = {}

    # currents first, against the hand value and the chain's law
    for name in CORNER_NAMES:
        values = results[name]
        rb = values["rb_v"] / values["core_a"]
        hand = hand_current(corner_set[name].kelvin, rb)
        check_hand(name, values["core_a"], hand)
        ratio = values["core_a"] / tt
        law = chain["current_scale"][name]
        if abs(ratio / law - 1) > PTAT_TOLERANCE:
            raise BiasError(f"I({name}) / I(tt) is {ratio:.3f}, the chain assumes {law:.3f}")
        figures[name] = {**values, "rb_ohm": rb, "hand_a": hand, "ratio_to_tt": ratio, "chain_scale": law}

    # levels and start-up
    for name in CORNER_NAMES:
        values = results[name]
        window = vref_window(chain["headroom"][name], chain["vref_v"])
        check_vref(name, values["vref_v"], window)
        check_vbd(name, values["vbd_v"])
        check_startup(name, values)
        figures[name].update({"vref_window_v": list(window),
                              "headroom_window_v": list(headroom_window(chain["headroom"][name], chain["vref_v"])), "t90_us": values["tran_t90_s"] * 1e6,
                              "startup_leak_a": abs(values["tran_startup_a"])})
    return figures


def sizes():
    return {
        "ratio_k": RATIO,
        "core_nmos": {"type": "sg13_lv_nmos", **CORE_NMOS, "units": 1 + RATIO,
                      "role": f"diode unit and {RATIO} units over RB"},
        "cascode_nmos": {"type": "sg13_lv_nmos", **CASCODE_NMOS, "units": 2,
                         "role": "diode-connected on the unit side, cascode on the K side"},
        "mirror_pmos": {"type": "sg13_lv_pmos", **MIRROR_PMOS,
                        "units": 2 * MIRROR_UNITS_CORE + 3,
                        "role": f"{MIRROR_UNITS_CORE} units a core side, one for each replica and the release"},
        "rb": {"type": "rppd", "segments": RB_SEGMENTS, "w_um": RB_SEGMENT_W_UM, "l_um": RB_SEGMENT_L_UM},
        "vref_nmos": {"type": "sg13_lv_nmos", **VREF_NMOS, "role": "vref diode, segments in series"},
        "vbd_pmos": {"type": "sg13_lv_pmos", **VBD_PMOS, "role": "vbd diode, n-well on its source"},
        "startup_pmos": {"type": "sg13_lv_pmos", **STARTUP_PMOS, "role": "start-up, vdd into the diode node"},
        "startup_vp_pmos": {"type": "sg13_lv_pmos", **STARTUP_VP_PMOS, "role": "start-up, pulls vp down"},
        "release_pmos": {"type": "sg13_lv_pmos", **RELEASE_PMOS, "role": "pulls the start-up gate to vdd"},
        "hold_mim": {"type": "cap_cmim", **HOLD_MIM, "role": "holds the start-up gate at vss during power-up"},
    }


def study(run_folder, decks=DECKS):
    corner_set = corners()
    chain = read_chain()
    for name in CORNER_NAMES:
        (Path(decks) / f"bias_{name}.sp").write_text(deck(corner_set[name]))
    results = simulate(corner_set, run_folder)
    figures = evaluate(results, corner_set, chain)
    spread = max(figures[name]["core_a"] for name in CORNER_NAMES) / min(figures[name]["core_a"]
                                                                          for name in CORNER_NAMES)
    return {
        "command": f"{COMMAND} --run {run_folder}",
        "note": "Generated, do not edit. Decks in sizing/decks/bias_<corner>.sp, runs in the run folder named above.",
        "sizes": sizes(),
        "limits": {"startup_s": STARTUP_LIMIT_S, "startup_leakage_a": STARTUP_LEAKAGE_A,
                   "vref_design_window_v": list(VREF_DESIGN_WINDOW_V), "vbd_window_v": list(VBD_WINDOW_V),
                   "hand_tolerance": HAND_TOLERANCE, "ptat_tolerance": PTAT_TOLERANCE},
        "chain": {"rb_ohm": chain["rb_ohm"], "current_scale": chain["current_scale"],
                  "vref_v": chain["vref_v"], "vbd_v": chain["vbd_v"]},
        "current_spread": spread,
        "corners": figures,
    }


# Table

def table(data, source):
    heads = "".join(f"     - {name}\n" for name in CORNER_NAMES)
    corner = data["corners"]

    def row(label, key, scale, form):
        return f"   * - {label}\n" + "".join(f"     - {form.format(corner[name][key] * scale)}\n"
                                           for name in CORNER_NAMES)

    return (f".. Generated by {data['command']} from {source}. Do not edit.\n\n"
            f".. list-table:: Bias block, runs {data['command'].split('--run ')[-1]}/<corner>\n"
            "   :header-rows: 1\n\n"
            "   * - figure\n" + heads +
            row("RB from its own current and voltage (kOhm)", "rb_ohm", 1e-3, "{:.1f}") +
            row("core current, each branch (nA)", "core_a", 1e9, "{:.1f}") +
            row("hand value U_T ln(K) / RB (nA)", "hand_a", 1e9, "{:.1f}") +
            row("core current over its tt value", "ratio_to_tt", 1, "{:.3f}") +
            row("the chain's PTAT/RB scale", "chain_scale", 1, "{:.3f}") +
            row("vref (V)", "vref_v", 1, "{:.3f}") +
            f"   * - vref window, 0.3 to 0.5 V within the chain's headroom (V)\n" +
            "".join(f"     - {corner[name]['vref_window_v'][0]:.3f} to {corner[name]['vref_window_v'][1]:.3f}\n"
                    for name in CORNER_NAMES) +
            row("vbd (V)", "vbd_v", 1, "{:.3f}") +
            row("block supply current at the corner's vdd (nA)", "supply_a", 1e9, "{:.1f}") +
            row("time to 90% of the core current (us)", "t90_us", 1, "{:.2f}") +
            row("start-up device current after settling, magnitude (pA)", "startup_leak_a", 1e12, "{:.2f}"))


def read_json(path):
    return command.read_json(path, BiasError)


def main(argv=None):
    return command.study_main(argv, command=COMMAND, description=__doc__, run="build/bias", json_path=JSON_PATH,
                              table_path=TABLE_PATH, study=study, table=table, read=read_json)


if __name__ == "__main__":
    sys.exit(cli.run("sizing.bias", main))
