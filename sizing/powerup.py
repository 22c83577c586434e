"""Power-up timer, settle buffers and bypass switches: the release sequence at three corners."""

import json
import sys
from pathlib import Path

from bellow import cli
from bellow.errors import Refusal

from . import bias, command
from .chain_runs import ChainError, corners, echo, run_all
from .mim import capacitor

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
DECKS = HERE / "decks"
JSON_PATH = HERE / "data" / "powerup.json"
TABLE_PATH = ROOT / "doc" / "powerup_table.rst"
CHAIN_JSON = HERE / "wur_fe.json"
COMMAND = "python3 -m sizing.powerup"
CORNER_NAMES = ("tt", "ss_cold", "ff_hot")
STAGES = 4

# Timer: each stage is a MIM ramp charged from a narrow PMOS on vp, held at vss by an NMOS until the
# stage before it has fired, and read by a Schmitt inverter and a plain inverter. Stage 1 starts with
# the supply and carries twice the capacitance, so the settle buffers have time before the first release.
TIMER_SOURCE = {"w_um": 0.3, "l_um": 3.6}
TIMER_RESET = {"w_um": 0.15, "l_um": 1.0}
TIMER_UNITS = (2, 1, 1, 1)
SCHMITT_NMOS = {"w_um": 0.15, "l_um": 1.0}
SCHMITT_PMOS = {"w_um": 0.15, "l_um": 1.0}
FEEDBACK_NMOS = {"w_um": 0.15, "l_um": 1.0}
FEEDBACK_PMOS = {"w_um": 0.15, "l_um": 2.0}
STARVE_NMOS = {"w_um": 1.0, "l_um": 4.0}
LOGIC_NMOS = {"w_um": 0.15, "l_um": 1.0}
LOGIC_PMOS = {"w_um": 0.3, "l_um": 0.5}

# Settle buffers: five-transistor followers, a PMOS pair for vref and an NMOS pair for vbd, whose tail
# runs through a switch. The tails are short, wide copies of the bias mirror, so their current only
# roughly follows the ratio of sizes; the runs give the real value.
BUFFERS = {
    "pmos": {"pair": {"w_um": 2.0, "l_um": 4.0}, "load": {"w_um": 1.0, "l_um": 8.0},
             "tail": {"w_um": 2.0, "l_um": 1.0}, "tails": 6, "switch": {"w_um": 1.0, "l_um": 0.13}},
    "nmos": {"pair": {"w_um": 4.0, "l_um": 4.0}, "load": {"w_um": 1.0, "l_um": 4.0},
             "tail": {"w_um": 4.0, "l_um": 1.0}, "tails": 6, "switch": {"w_um": 0.3, "l_um": 4.0}},
}
SWITCH_NMOS = {"w_um": 0.15, "l_um": 0.13}
SWITCH_PMOS = {"w_um": 0.15, "l_um": 0.13}
# Each buffer samples its input through a switch of the first group and parks the pair's gate off
# once disabled, so the charge of the pair lands on that gate and not on vref or vbd.
SAMPLE_NMOS = {"w_um": 0.15, "l_um": 0.13}
SAMPLE_PMOS = {"w_um": 0.15, "l_um": 0.13}
PARK_PMOS = {"w_um": 0.15, "l_um": 0.13}
PARK_NMOS = {"w_um": 0.15, "l_um": 0.13}
# First inverter of the enable, skewed low (two PMOS in series against one wide NMOS)
ENABLE_PMOS = {"w_um": 0.15, "l_um": 1.0}
ENABLE_NMOS = {"w_um": 0.3, "l_um": 0.5}

# Bypasses: ends, kind and the timer stage that opens them. The buffered vbd and vref nodes are the
# buffer outputs.
BYPASSES = (
    {"name": "rg", "a": "vbdbuffered", "b": "gate", "kind": "complementary", "stage": 1},
    {"name": "feed", "a": "vrefbuffered", "b": "pos", "kind": "nmos", "stage": 1},
    {"name": "rf1", "a": "inn1", "b": "bb1", "kind": "nmos", "stage": 2},
    {"name": "rf2", "a": "inn2", "b": "bb2", "kind": "nmos", "stage": 3},
    {"name": "rth", "a": "bb2", "b": "vth", "kind": "nmos", "stage": 4},
)
# Loads: the caps of wur_fe.json on their own plates. rf and vdet are driven from outside this deck,
# so a plate on either sits on vss here.
LOADS = ("Cc", "Cfeed", "Cin1", "Cf1", "Cin2", "Cf2", "Cth")
LOAD_NETS = {"gate": "gate", "pos": "pos", "inn1": "inn1", "bb1": "bb1", "inn2": "inn2", "bb2": "bb2",
             "vth": "vth", "vss": "0", "rf": "0", "vdet": "0"}
# The hold line falls over about 1 us, because its Schmitt inverter is starved, and a plain inverter
# trips near 0.7 V while the NMOS switches still conduct. The enable therefore trips low (0.31 to 0.41 V
# over the corners), below vref, so that the feed and sample switches are off before the tails open.
# Disabled at the second release, the vref pair kicked vref by 40 mV while Rf1 opened.
BUFFER_OFF_STAGE = 1
SETTLED_NODES = {"gate": "vbd", "pos": "vref"}

# Power-up transient
RAMP_S = 1e-6
STEP_S = 10e-9
STOP_S = 45e-6
AFTER_WINDOW_S = 2e-6
BEFORE_WINDOW_S = 1e-6
SETTLE_TOLERANCE_V = 1e-3
KICK_WINDOW_S = 3e-6
RAMP_START_V = 0.05

# Limits the sizing holds itself to
LAST_RELEASE_S = (10e-6, 30e-6)
LEAST_SPACING_S = 2e-6
SETTLE_LIMIT_S = 5e-6
SETTLE_CORNER = "ss_cold"
STATIC_MOST_A = 5e-9
ROUNDING_S = 1e-12


class PowerupError(Refusal):
    """A power-up sizing that cannot be run or read, or that misses a limit it enforces."""


# Circuit pieces

def mos(name, model, d, g, s, b, part):
    return f"X{name} {d} {g} {s} {b} {model} w={part['w_um']:g}u l={part['l_um']:g}u ng=1"


def nmos(name, d, g, s, part, b="0"):
    return mos(name, "sg13_lv_nmos", d, g, s, b, part)


def pmos(name, d, g, s, part, b="vdd"):
    return mos(name, "sg13_lv_pmos", d, g, s, b, part)


def mim(name, plus, minus, unit, count):
    return [f"X{name}_{index} {plus} {minus} cap_cmim w={unit['w_um']:g}u l={unit['l_um']:g}u"
            for index in range(1, count + 1)]


def schmitt_lines(prefix, source, output, supply):
    """Six-transistor Schmitt inverter whose NMOS side is starved by a copy of the bias current.

    The ramp crosses the threshold over microseconds, and the unstarved cell drew several microamperes
    through its feedback device meanwhile. The PMOS side is not starved, so that the output follows vdd
    at power-up before the bias block runs.
    """
    return [
        pmos(f"{prefix}p1", f"{prefix}pm", source, supply, SCHMITT_PMOS, supply),
        pmos(f"{prefix}p2", output, source, f"{prefix}pm", SCHMITT_PMOS, supply),
        pmos(f"{prefix}p3", "0", output, f"{prefix}pm", FEEDBACK_PMOS, supply),
        nmos(f"{prefix}starven", f"{prefix}bottom", "vn", "0", STARVE_NMOS),
        nmos(f"{prefix}n1", f"{prefix}nm", source, f"{prefix}bottom", SCHMITT_NMOS),
        nmos(f"{prefix}n2", output, source, f"{prefix}nm", SCHMITT_NMOS),
        nmos(f"{prefix}n3", supply, output, f"{prefix}n3mid", FEEDBACK_NMOS),
        nmos(f"{prefix}n3b", f"{prefix}n3mid", output, f"{prefix}nm", FEEDBACK_NMOS),
    ]


def inverter_lines(prefix, source, output, supply):
    return [pmos(f"{prefix}p", output, source, supply, LOGIC_PMOS, supply),
            nmos(f"{prefix}n", output, source, f"{prefix}mid", LOGIC_NMOS),
            nmos(f"{prefix}nb", f"{prefix}mid", source, "0", LOGIC_NMOS)]


def timer_lines(prefix, unit, supply="vdd"):
    """Four ramp stages in a row; hold<k> is high while switch group k is closed, release<k> its complement."""
    lines = []
    for stage, count in enumerate(TIMER_UNITS, start=1):
        ramp, hold, release = f"{prefix}ramp{stage}", f"{prefix}hold{stage}", f"{prefix}release{stage}"
        lines.append(f"* timer stage {stage}")
        lines.append(pmos(f"{prefix}source{stage}", ramp, "vp", supply, TIMER_SOURCE, supply))
        if stage > 1:
            lines += [nmos(f"{prefix}reset{stage}", ramp, f"{prefix}hold{stage - 1}", f"{prefix}resetmid{stage}",
                           TIMER_RESET),
                      nmos(f"{prefix}resetb{stage}", f"{prefix}resetmid{stage}", f"{prefix}hold{stage - 1}", "0",
                           TIMER_RESET)]
        lines += mim(f"{prefix}ramp{stage}", ramp, "0", unit, count)
        lines += schmitt_lines(f"{prefix}schmitt{stage}", ramp, hold, supply)
        lines += inverter_lines(f"{prefix}inverter{stage}", hold, release, supply)
    return lines


def buffer_lines(prefix, input, output, enable, disable, kind="pmos", supply="vdd"):
    """Follower of input into output while enable is high; off, with its output floating, once it is low.

    disable is the enable's complement, which the NMOS buffer parks its pair's gate on.
    """
    part = BUFFERS[kind]
    gate = f"{prefix}in"
    hold, release = f"hold{BUFFER_OFF_STAGE}", f"release{BUFFER_OFF_STAGE}"

    # input sample and park
    lines = [nmos(f"{prefix}sample", input, hold, gate, SAMPLE_NMOS)]
    if kind == "nmos":
        # vbd sits above vdd/2 at ss_cold, so the NMOS alone does not pass it.
        lines.append(pmos(f"{prefix}samplep", input, release, gate, SAMPLE_PMOS, supply))
    if kind == "pmos":
        lines.append(pmos(f"{prefix}park", gate, enable, supply, PARK_PMOS, supply))
    else:
        lines.append(nmos(f"{prefix}park", gate, disable, "0", PARK_NMOS))

    if kind == "pmos":
        # The PMOS tail switch needs the low-active enable, so the buffer makes its own.
        lines += inverter_lines(f"{prefix}enable", enable, f"{prefix}off", supply)
        for index in range(1, part["tails"] + 1):
            lines.append(pmos(f"{prefix}tail{index}", f"{prefix}feed", "vp", supply, part["tail"], supply))
        lines += [
            pmos(f"{prefix}switch", f"{prefix}common", f"{prefix}off", f"{prefix}feed", part["switch"], supply),
            pmos(f"{prefix}a", f"{prefix}mirror", gate, f"{prefix}common", part["pair"], f"{prefix}common"),
            pmos(f"{prefix}b", output, output, f"{prefix}common", part["pair"], f"{prefix}common"),
            nmos(f"{prefix}m", f"{prefix}mirror", f"{prefix}mirror", "0", part["load"]),
            nmos(f"{prefix}o", output, f"{prefix}mirror", "0", part["load"]),
        ]
        return lines
    for index in range(1, part["tails"] + 1):
        lines.append(nmos(f"{prefix}tail{index}", f"{prefix}feed", "vn", "0", part["tail"]))
    lines += [
        nmos(f"{prefix}switch", f"{prefix}common", enable, f"{prefix}feed", part["switch"]),
        nmos(f"{prefix}a", f"{prefix}mirror", gate, f"{prefix}common", part["pair"]),
        nmos(f"{prefix}b", output, output, f"{prefix}common", part["pair"]),
        pmos(f"{prefix}m", f"{prefix}mirror", f"{prefix}mirror", supply, part["load"], supply),
        pmos(f"{prefix}o", output, f"{prefix}mirror", supply, part["load"], supply),
    ]
    return lines


def enable_lines(prefix, supply="vdd"):
    """The buffers' enable: the hold line of their stage through a skewed and a plain inverter."""
    hold = f"hold{BUFFER_OFF_STAGE}"
    return [pmos(f"{prefix}ap", f"{prefix}amid", hold, supply, ENABLE_PMOS, supply),
            pmos(f"{prefix}apb", f"{prefix}bar", hold, f"{prefix}amid", ENABLE_PMOS, supply),
            nmos(f"{prefix}an", f"{prefix}bar", hold, "0", ENABLE_NMOS),
            *inverter_lines(f"{prefix}b", f"{prefix}bar", "bufferenable", supply)]


def switch_lines(prefix, a, b, gate, gate_bar, kind):
    """Bypass from a to b, closed while gate is high; the complementary kind adds a PMOS on gate_bar."""
    if kind not in ("nmos", "complementary"):
        raise PowerupError(f"switch {prefix}: no kind {kind!r}")
    lines = [nmos(f"{prefix}n", a, gate, b, SWITCH_NMOS)]
    if kind == "complementary":
        lines.append(pmos(f"{prefix}p", a, gate_bar, b, SWITCH_PMOS))
    return lines


# Inputs

def read_caps(path=CHAIN_JSON):
    """The MIM units, of which the timer takes u40, and every load as wur_fe.json gives it."""
    try:
        chain = json.loads(Path(path).read_text())
        units = {name: {"w_um": float(unit["w_um"]), "l_um": float(unit["l_um"]), "c_tt_f": float(unit["c_tt_f"])}
                 for name, unit in chain["mim_units"].items()}
        units["u40"]
        caps = {name: capacitor(name, chain["caps"][name], units) for name in LOADS}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise PowerupError(f"{path} cannot be read for the MIM units and loads: {error}") from None
    for name, cap in caps.items():
        for net in cap["plates"]:
            if net not in LOAD_NETS:
                raise PowerupError(f"{path}: {name} has a plate on {net}, which the power-up deck does not hold")
    return {"units": units, "caps": caps}


# Deck

def measure_lines(corner):
    """Release times, glitches, settle times and supply currents, each from the stored vectors."""
    half = corner.vdd / 2
    lines = [
        f"meas tran t90 when v(vdd)={0.9 * corner.vdd:g} rise=1",
        echo("t90_s", "t90"),
    ]
    for stage in range(1, STAGES + 1):
        release, hold = f"v(release{stage})", f"v(hold{stage})"
        lines += [
            f"meas tran rise{stage} when {release}={half:g} rise=1 from=$&t90",
            echo(f"release{stage}_s", f"rise{stage}"),
            f"let after{stage} = time gt (rise{stage} + 100n)",
            f"let low{stage} = vecmin({release} + 10 * (1 - after{stage}))",
            f"let high{stage} = vecmax({hold} - 10 * (1 - after{stage}))",
            echo(f"release{stage}_low_after_v", f"low{stage}"),
            echo(f"hold{stage}_high_after_v", f"high{stage}"),
            f"let early{stage} = (time ge t90) * (time lt (rise{stage} - 100n))",
            f"let early_high{stage} = vecmax({release} * early{stage})",
            f"let early_low{stage} = vecmin({hold} + 10 * (1 - early{stage}))",
            echo(f"release{stage}_high_before_v", f"early_high{stage}"),
            echo(f"hold{stage}_low_before_v", f"early_low{stage}"),
        ]
    for stage in range(2, STAGES + 1):
        current = f"@n.xsource{stage}.nsg13_lv_pmos[ids]"
        lines += [
            f"meas tran threshold{stage} find v(ramp{stage}) at=$&rise{stage}",
            echo(f"threshold{stage}_v", f"threshold{stage}"),
            f"meas tran start{stage} when v(ramp{stage})={RAMP_START_V:g} rise=1 from=$&rise{stage - 1}",
            echo(f"start{stage}_s", f"start{stage}"),
            f"let charging{stage} = (time gt start{stage}) * (time lt rise{stage})",
            f"let source{stage} = abs(mean({current} * charging{stage}) / mean(charging{stage}))",
            echo(f"source{stage}_a", f"source{stage}"),
        ]
    # The buffers are disabled by the same hold line that opens the first switches, so the nodes are
    # judged up to the moment that line starts to fall.
    lines += [f"meas tran open1 when v(hold1)={0.9 * corner.vdd:g} fall=1 from=$&t90",
              "let held = (time gt t90) * (time lt open1)"]
    for node, source in SETTLED_NODES.items():
        lines += [
            f"let error_{node} = abs(v({node}) - v({source}))",
            f"let out_{node} = held * (error_{node} gt {SETTLE_TOLERANCE_V:g})",
            f"let settle_{node} = vecmax(time * out_{node})",
            echo(f"settle_{node}_s", f"settle_{node}"),
            f"let last_{node} = vecmax(error_{node} * (time gt (open1 - 100n)) * (time lt open1))",
            echo(f"error_{node}_at_release_v", f"last_{node}"),
        ]
    lines += [
        "let kick_from = open1 - 100n",
        f"let kick_to = open1 + {KICK_WINDOW_S:g}",
        "meas tran vref_held find v(vref) at=$&kick_from",
        "meas tran vref_low min v(vref) from=$&open1 to=$&kick_to",
        "meas tran vref_high max v(vref) from=$&open1 to=$&kick_to",
        "let kick = max(vref_held - vref_low, vref_high - vref_held)",
        echo("vref_kick_v", "kick"),
        "let supply = -i(Vdd)",
        "let timer = -i(Vtimer)",
        "let buffers = -i(Vbuffers)",
        "let before = (time gt (rise1 - {0:g})) * (time lt rise1)".format(BEFORE_WINDOW_S),
        "let last = (time gt (rise4 - {0:g})) * (time lt (rise4 - 100n))".format(BEFORE_WINDOW_S),
        f"let after = time gt {STOP_S - AFTER_WINDOW_S:g}",
    ]
    for window in ("before", "last", "after"):
        for current in ("supply", "timer", "buffers"):
            lines += [f"let {current}_{window} = mean({current} * {window}) / mean({window})",
                      echo(f"{current}_{window}_a", f"{current}_{window}")]
    return lines


def figure_names():
    names = ["t90_s"]
    for stage in range(1, STAGES + 1):
        names += [f"release{stage}_s", f"release{stage}_low_after_v", f"hold{stage}_high_after_v",
                  f"release{stage}_high_before_v", f"hold{stage}_low_before_v"]
    for stage in range(2, STAGES + 1):
        names += [f"threshold{stage}_v", f"start{stage}_s", f"source{stage}_a"]
    for node in SETTLED_NODES:
        names += [f"settle_{node}_s", f"error_{node}_at_release_v"]
    names.append("vref_kick_v")
    names += [f"{current}_{window}_a" for window in ("before", "last", "after")
              for current in ("supply", "timer", "buffers")]
    return tuple(names)


def deck(corner, inputs):
    unit = inputs["units"]["u40"]
    lines = [
        f"Power-up at {corner.name}: bias block, timer, settle buffers and bypasses from a "
        f"{RAMP_S * 1e6:g} us ramp of vdd",
        corner.libraries(),
        "* Ideal: the supply, and zero-volt sources that sense the timer's and the buffers' supply.",
        f"Vdd vdd 0 dc {corner.vdd:g} pwl(0 0 {RAMP_S:g} {corner.vdd:g})",
        "Vtimer vdd vddtimer 0",
        "Vbuffers vdd vddbuffers 0",
        "* bias block",
        *bias.circuit_lines(),
        *timer_lines("", unit, "vddtimer"),
        "* settle buffers, off at the first release",
        *enable_lines("late", "vddbuffers"),
        *buffer_lines("bufref", "vref", "vrefbuffered", "bufferenable", "latebar", "pmos", "vddbuffers"),
        *buffer_lines("bufbd", "vbd", "vbdbuffered", "bufferenable", "latebar", "nmos", "vddbuffers"),
        "* bypasses",
    ]
    for bypass in BYPASSES:
        stage = bypass["stage"]
        lines += switch_lines(f"sw{bypass['name']}", bypass["a"], bypass["b"], f"hold{stage}", f"release{stage}",
                              bypass["kind"])
    lines.append("* loads")
    for name in LOADS:
        cap = inputs["caps"][name]
        top, bottom = (LOAD_NETS[net] for net in cap["plates"])
        lines += mim(f"c{name.lower()}", top, bottom, cap, cap["units"])
    saved = " ".join(f"@n.xsource{stage}.nsg13_lv_pmos[ids]" for stage in range(2, STAGES + 1))
    lines += [".control", "set num_threads=1", f"save all {saved}",
              f"tran {STEP_S:g} {STOP_S:g} 0 {STEP_S:g} uic",
              *measure_lines(corner),
              ".endc", ".end", ""]
    return "\n".join(lines)


# Runs

def simulate(corner_set, run_folder, inputs, names=CORNER_NAMES, make_deck=None):
    make_deck = make_deck or deck
    jobs = [(Path(run_folder) / name, make_deck(corner_set[name], inputs), figure_names()) for name in names]
    try:
        return dict(zip(names, run_all(jobs)))
    except ChainError as error:
        raise PowerupError(str(error)) from None



# Checks

def check_last_release(name, seconds):
    low, high = LAST_RELEASE_S
    if not low - ROUNDING_S <= seconds <= high + ROUNDING_S:
        raise PowerupError(f"the last release at {name} falls {seconds * 1e6:.2f} us after vdd reached 90%, "
                           f"outside {low * 1e6:g} to {high * 1e6:g} us")


def check_order(name, releases):
    for stage in range(1, len(releases)):
        if releases[stage] <= releases[stage - 1]:
            raise PowerupError(f"release {stage + 1} at {name} ({releases[stage] * 1e6:.2f} us) does not follow "
                               f"release {stage} ({releases[stage - 1] * 1e6:.2f} us)")


def least_spacing(releases):
    return min(later - earlier for earlier, later in zip(releases, releases[1:]))


def check_spacing(name, releases):
    check_order(name, releases)
    spacing = least_spacing(releases)
    if spacing < LEAST_SPACING_S - ROUNDING_S:
        raise PowerupError(f"releases at {name} are {spacing * 1e6:.2f} us apart, "
                           f"under {LEAST_SPACING_S * 1e6:g} us")


def check_settle(name, node, seconds):
    if name == SETTLE_CORNER and seconds > SETTLE_LIMIT_S:
        raise PowerupError(f"{node} at {name} is within {SETTLE_TOLERANCE_V * 1e3:g} mV of its source only "
                           f"{seconds * 1e6:.2f} us after vdd reached 90%, over {SETTLE_LIMIT_S * 1e6:g} us")


def check_settled_at_release(name, node, volts):
    if volts > SETTLE_TOLERANCE_V:
        raise PowerupError(f"{node} at {name} is {volts * 1e3:.2f} mV from its source at the first release")


def check_glitch(name, stage, values, vdd):
    half = vdd / 2
    if values[f"release{stage}_low_after_v"] < half or values[f"hold{stage}_high_after_v"] > half:
        raise PowerupError(f"release {stage} at {name} crosses back after it fired")
    if values[f"release{stage}_high_before_v"] > half or values[f"hold{stage}_low_before_v"] < half:
        raise PowerupError(f"release {stage} at {name} fires early and crosses back")


def check_static(name, current, amperes):
    if amperes > STATIC_MOST_A:
        raise PowerupError(f"{current} supply at {name} is {amperes * 1e9:.2f} nA after the last release, "
                           f"over {STATIC_MOST_A * 1e9:g} nA")


def worst(per_corner, key, pick=max):
    """(corner, value) of the worst corner for key."""
    name = pick(per_corner, key=lambda corner: per_corner[corner][key])
    return name, per_corner[name][key]


# Evaluation

def evaluate(results, corner_set, misses=None):
    """Per corner: releases from vdd at 90%, spacing, settle times and supply; every limit checked.

    A miss raises, unless a misses list is given, which then collects it so that the best figures
    can still be written.
    """
    def check(function, *arguments):
        try:
            function(*arguments)
        except PowerupError as error:
            if misses is None:
                raise
            misses.append(str(error))

    figures = {}
    for name, values in results.items():
        start = values["t90_s"]
        releases = [values[f"release{stage}_s"] - start for stage in range(1, STAGES + 1)]
        check_order(name, releases)
        check(check_spacing, name, releases)
        check(check_last_release, name, releases[-1])
        glitches = []
        for stage in range(1, STAGES + 1):
            try:
                check_glitch(name, stage, values, corner_set[name].vdd)
            except PowerupError as error:
                glitches.append(stage)
                if misses is None:
                    raise
                misses.append(str(error))
        settle = {node: max(values[f"settle_{node}_s"] - start, 0.0) for node in SETTLED_NODES}
        for node in SETTLED_NODES:
            check(check_settle, name, node, settle[node])
            check(check_settled_at_release, name, node, values[f"error_{node}_at_release_v"])
        static = {"timer": -values["timer_after_a"], "buffers": -values["buffers_after_a"]}
        for current, amperes in static.items():
            check(check_static, name, current, amperes)
        figures[name] = {
            "release_us": [seconds * 1e6 for seconds in releases],
            "last_release_us": releases[-1] * 1e6,
            "least_spacing_us": least_spacing(releases) * 1e6,
            "settle_us": {node: seconds * 1e6 for node, seconds in settle.items()},
            "error_at_release_mv": {node: values[f"error_{node}_at_release_v"] * 1e3 for node in SETTLED_NODES},
            "supply_before_first_ua": values["supply_before_a"] * 1e6,
            "supply_before_last_ua": values["supply_last_a"] * 1e6,
            "supply_after_ua": values["supply_after_a"] * 1e6,
            "timer_before_last_na": -values["timer_last_a"] * 1e9,
            "buffers_before_first_na": -values["buffers_before_a"] * 1e9,
            "timer_after_na": static["timer"] * 1e9,
            "buffers_after_na": static["buffers"] * 1e9,
            "glitching_releases": glitches,
            "ramp_threshold_v": [values[f"threshold{stage}_v"] for stage in range(2, STAGES + 1)],
            "ramp_us": [(values[f"release{stage}_s"] - values[f"start{stage}_s"]) * 1e6
                        for stage in range(2, STAGES + 1)],
            "reset_delay_us": [(values[f"start{stage}_s"] - values[f"release{stage - 1}_s"]) * 1e6
                               for stage in range(2, STAGES + 1)],
            "ramp_current_na": [values[f"source{stage}_a"] * 1e9 for stage in range(2, STAGES + 1)],
        }
    return figures


def hand_stage_us(farad, volts, amperes):
    """Time for a current to charge a ramp by volts."""
    if amperes <= 0 or farad <= 0:
        raise PowerupError(f"no ramp time for {farad} F and {amperes} A")
    return farad * volts / amperes * 1e6


def sizes(inputs):
    unit = inputs["units"]["u40"]
    return {
        "timer": {"source_pmos": TIMER_SOURCE, "reset_nmos": TIMER_RESET, "ramp_units_u40": list(TIMER_UNITS),
                  "ramp_unit": {"w_um": unit["w_um"], "l_um": unit["l_um"], "c_tt_f": unit["c_tt_f"]},
                  "schmitt_nmos": SCHMITT_NMOS, "schmitt_pmos": SCHMITT_PMOS, "feedback_nmos": FEEDBACK_NMOS,
                  "feedback_pmos": FEEDBACK_PMOS, "starve_nmos": STARVE_NMOS, "logic_nmos": LOGIC_NMOS,
                  "logic_pmos": LOGIC_PMOS},
        "buffers": {"vref": {"pair": "pmos", **BUFFERS["pmos"]}, "vbd": {"pair": "nmos", **BUFFERS["nmos"]},
                    "off_at_release": BUFFER_OFF_STAGE, "sample_nmos": SAMPLE_NMOS, "sample_pmos": SAMPLE_PMOS,
                    "park_pmos": PARK_PMOS, "park_nmos": PARK_NMOS,
                    "enable_first": {"pmos_series": ENABLE_PMOS, "nmos": ENABLE_NMOS}},
        "switches": {"nmos": SWITCH_NMOS, "pmos": SWITCH_PMOS,
                     "bypasses": {bypass["name"]: {"kind": bypass["kind"], "release": bypass["stage"]}
                                  for bypass in BYPASSES}},
        "loads": {name: {key: list(value) if key == "plates" else value for key, value in cap.items()}
                  for name, cap in inputs["caps"].items()},
    }


def study(run_folder, decks=DECKS):
    try:
        corner_set = corners()
    except ChainError as error:
        raise PowerupError(str(error)) from None
    inputs = read_caps()
    for name in CORNER_NAMES:
        (Path(decks) / f"powerup_{name}.sp").write_text(deck(corner_set[name], inputs))
    results = simulate(corner_set, run_folder, inputs)
    misses = []
    figures = evaluate(results, corner_set, misses)
    return {
        "command": f"{COMMAND} --run {run_folder}",
        "note": "Generated, do not edit. Decks in sizing/decks/powerup_<corner>.sp, runs in the run folder named "
                "above. Times are from vdd at 90%. Supply currents are means over 1 us before the first and the "
                "last release and over the last 2 us of the run.",
        "sizes": sizes(inputs),
        "limits": {"last_release_us": [value * 1e6 for value in LAST_RELEASE_S],
                   "least_spacing_us": LEAST_SPACING_S * 1e6, "settle_us": SETTLE_LIMIT_S * 1e6,
                   "settle_corner": SETTLE_CORNER, "settle_tolerance_mv": SETTLE_TOLERANCE_V * 1e3,
                   "static_most_na": STATIC_MOST_A * 1e9},
        "worst": {"latest_last_release_us": worst(figures, "last_release_us"),
                  "earliest_last_release_us": worst(figures, "last_release_us", min),
                  "least_spacing_us": worst(figures, "least_spacing_us", min)},
        "corners": figures,
        "misses": misses,
        "runs": results,
    }


# Table

def table(data, source):
    corner = data["corners"]
    row = command.table_row
    text = command.table_head(data, source, f"Power-up sequence, runs {command.run_folder(data)}/<corner>, times "
                              "from vdd at 90%", CORNER_NAMES)
    for stage in range(STAGES):
        text += row(f"release {stage + 1} (us)", [corner[name]["release_us"][stage] for name in CORNER_NAMES],
                    "{:.2f}")
    text += row("least spacing (us)", [corner[name]["least_spacing_us"] for name in CORNER_NAMES], "{:.2f}")
    for node, source_node in SETTLED_NODES.items():
        text += row(f"``{node}`` within 1 mV of ``{source_node}`` (us)",
                    [corner[name]["settle_us"][node] for name in CORNER_NAMES], "{:.2f}")
    text += row("supply before the first release (uA)", [corner[name]["supply_before_first_ua"]
                                                         for name in CORNER_NAMES], "{:.3f}")
    text += row("supply before the last release (uA)", [corner[name]["supply_before_last_ua"]
                                                        for name in CORNER_NAMES], "{:.3f}")
    text += row("supply after the last release (uA)", [corner[name]["supply_after_ua"] for name in CORNER_NAMES],
                "{:.3f}")
    text += row("timer after the last release (nA)", [corner[name]["timer_after_na"] for name in CORNER_NAMES],
                "{:.2f}")
    text += row("buffers after the last release (nA)", [corner[name]["buffers_after_na"] for name in CORNER_NAMES],
                "{:.2f}")
    return text


def read_json(path):
    return command.read_json(path, PowerupError)


def main(argv=None):
    return command.study_main(argv, command=COMMAND, description=__doc__, run="build/powerup", json_path=JSON_PATH,
                              table_path=TABLE_PATH, study=study, table=table, read=read_json)


if __name__ == "__main__":
    sys.exit(cli.run("sizing.powerup", main))
