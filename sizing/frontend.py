"""The whole front end as one netlist of kit devices, from the sizing files, for the power-up transient."""

import json
from pathlib import Path

from . import bias, distribution, resistors, slicer
from .bias import MIRROR_PMOS, device
from .chain_runs import echo, instance, mim_lines

HERE = Path(__file__).resolve().parent
CHAIN_JSON = HERE / "wur_fe.json"

# Units of 40 fF for the capacitors that the chain gives only as a value
FILTER_UNIT = "u40"
FILTER_CAPS = ("Cc", "Cfeed1", "Cfeed2")

# The detector sink is copied from one PMOS unit through a diode of the sink's own size
SINK_DIODE_UNITS = 1

# Slicer lines: 10 nA a unit of its 0.5/1 um devices, from two nano units in parallel
SLICER_LINE = (2, 1)


class FrontEndError(ValueError):
    """A sizing file that cannot give the netlist."""


def read_chain(path=CHAIN_JSON):
    try:
        result = json.loads(Path(path).read_text())
        return {"devices": result["devices"], "caps": result["caps"], "mim_units": result["mim_units"],
                "currents_tt_a": result["currents_tt_a"]}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FrontEndError(f"{path} gives no devices, caps and currents: {error}") from None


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


def bias_block():
    return subckt("fe_bias", ("vdd", "vp", "vn", "vref", "vbd", "vnn", "vpp"),
                  [*bias.circuit_lines(), *distribution.nano_lines()])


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
    lines = [
        *pmos_units("feed", "diode", SINK_DIODE_UNITS),
        instance("diode", "sg13_lv_nmos", "diode", "diode", "0", "0", sink),
        *[instance(f"sink{index + 1}", "sg13_lv_nmos", "vdet", "diode", "0", "0", sink) for index in range(copies)],
        instance("det", "sg13_lv_nmos", "vdd", "gate", "vdet", "0", md),
    ]
    return subckt("fe_detector", ("gate", "vdet", "vp", "vdd"), lines)


def slicer_lines():
    """The slicer's own netlist, and its two bias diodes fed off the nano lines."""
    text = slicer.netlist_text()
    lines = [line for line in text.splitlines() if not line.startswith("*")]
    parallel, series = SLICER_LINE
    feed = subckt("fe_slicer_bias", ("vbp", "vbn", "vnn", "vpp", "vdd"), [
        *distribution.sink_lines("sink", "vbp", parallel, series),
        *distribution.source_lines("source", "vbn", parallel, series),
        "Xdiodes vbp vbn vdd 0 slicer_bias",
    ])
    return lines + [""] + feed


def capacitor_units(chain, name):
    """(unit, count) of a capacitor: the chain's own units, or 40 fF units for a given value."""
    cap = chain["caps"][name]
    if "unit" in cap:
        return chain["mim_units"][cap["unit"]], int(cap["units"])
    unit = chain["mim_units"][FILTER_UNIT]
    return unit, max(1, round(cap["c_tt_f"] / unit["c_tt_f"]))


def core_lines(chain, unit_a):
    """Instances of every block between the nets of the front end; Rth and the power-up parts go elsewhere."""
    lines = [
        "Xbias vdd vp vn vref vbd vnn vpp fe_bias",
        "* detector and its gate bias",
        "Xdet gate vdet vp vdd fe_detector",
        "Xrg vbd gate vbd vnn vpp vdd fe_rg",
        *mim_lines("cc", "rf", "gate", *capacitor_units(chain, "Cc")),
        "* stage 1",
        *mim_lines("cin1", "vdet", "inn1", *capacitor_units(chain, "Cin1")),
        *mim_lines("cf1", "inn1", "bb1", *capacitor_units(chain, "Cf1")),
        "Xrf1 inn1 bb1 vref vnn vpp vdd fe_rf1",
        "Xfeed1 vref pos1 vref vnn vpp vdd fe_rfeed1",
        *mim_lines("cfeed1", "pos1", "0", *capacitor_units(chain, "Cfeed1")),
        "Xota1 pos1 inn1 bb1 vp vdd fe_ota1",
        "* stage 2",
        *mim_lines("cin2", "bb1", "inn2", *capacitor_units(chain, "Cin2")),
        *mim_lines("cf2", "inn2", "bb2", *capacitor_units(chain, "Cf2")),
        "Xrf2 inn2 bb2 vref vnn vpp vdd fe_rf2",
        "Xfeed2 vref pos2 vref vnn vpp vdd fe_rfeed2",
        *mim_lines("cfeed2", "pos2", "0", *capacitor_units(chain, "Cfeed2")),
        "Xota2 pos2 inn2 bb2 vp vdd fe_ota2",
        "* slicer",
        "Xslicebias vbp vbn vnn vpp vdd fe_slicer_bias",
        "Xslicer bb2 vth dout vbp vbn vdd 0 slicer",
    ]
    return lines


def library(chain, unit_a):
    """Every subcircuit the core lines place."""
    lines = [*bias_block(), *detector(chain, unit_a), *ota(1, chain, unit_a), *ota(2, chain, unit_a)]
    for name in resistors.RESISTORS:
        lines += resistor(name)
    return lines + slicer_lines()


# The power-up transient

RAMP_S = 1e-6
STEP_S = 10e-9
MOST_STEP_S = 50e-9
DRIFT_S = 230e-6
STOP_S = 270e-6
STEP_BEFORE_S = 100e-9
STEP_AFTER_S = 2e-6
SUPPLY_WINDOW_S = 20e-6
WATCHED = ("gate", "pos1", "pos2", "inn1", "bb1", "inn2", "bb2", "vth", "vref", "vbd")


def powerup_lines(chain):
    """Timer, settle buffers, bypass switches and Rth with Cth, on the nets of the core lines."""
    from . import powerup, rth

    units = chain["mim_units"]
    lines = ["* Rth with Cth", *rth.rth_lines("th", "bb2", "vth", units=units),
             "* power-up timer", *powerup.timer_lines("", units["u40"]),
             "* settle buffers, off at the second release",
             *powerup.buffer_lines("bufref", "vref", "vrefbuffered", f"hold{powerup.BUFFER_OFF_STAGE}", "pmos"),
             *powerup.buffer_lines("bufbd", "vbd", "vbdbuffered", f"hold{powerup.BUFFER_OFF_STAGE}", "nmos"),
             "* bypasses"]
    for bypass in powerup.BYPASSES:
        stage = bypass["stage"]
        lines += powerup.switch_lines(f"sw{bypass['name']}", bypass["a"], bypass["b"], f"hold{stage}",
                                      f"release{stage}", bypass["kind"])
    return lines


def measure_lines(corner, stages):
    """Release times, the step that each release puts on bb1 and bb2, the drift of bb2 against vth over
    DRIFT_S after the last release, the levels at its end and the supply over its last SUPPLY_WINDOW_S."""
    half = corner.vdd / 2
    lines = [f"meas tran t90 when v(vdd)={0.9 * corner.vdd:g} rise=1", echo("t90_s", "t90")]
    for stage in range(1, stages + 1):
        lines += [f"meas tran rise{stage} when v(release{stage})={half:g} rise=1 from=$&t90",
                  f"let release{stage}_us = (rise{stage} - t90) * 1e6", echo(f"release{stage}_us", f"release{stage}_us")]
        for node in ("bb1", "bb2"):
            lines += [f"let at_before{stage} = rise{stage} - {STEP_BEFORE_S:g}",
                      f"meas tran {node}_b{stage} find v({node}) at=$&at_before{stage}",
                      f"let at_after{stage} = rise{stage} + {STEP_AFTER_S:g}",
                      f"meas tran {node}_a{stage} find v({node}) at=$&at_after{stage}",
                      f"let {node}_step{stage} = 1000 * ({node}_a{stage} - {node}_b{stage})",
                      echo(f"{node}_step{stage}_mv", f"{node}_step{stage}")]
    last = f"rise{stages}"
    lines += [f"let drift_end = {last} + {DRIFT_S:g}",
              f"meas tran drift_high max v(bb2,vth) from=$&{last} to=$&drift_end",
              f"meas tran drift_low min v(bb2,vth) from=$&{last} to=$&drift_end",
              "let drift_high_mv = 1000 * drift_high", "let drift_low_mv = 1000 * drift_low",
              echo("drift_high_mv", "drift_high_mv"), echo("drift_low_mv", "drift_low_mv"),
              f"meas tran drift_final find v(bb2,vth) at=$&drift_end",
              "let drift_final_mv = 1000 * drift_final", echo("drift_final_mv", "drift_final_mv")]
    for node in WATCHED:
        lines += [f"meas tran end_{node} find v({node}) at=$&drift_end", echo(f"{node}_end_v", f"end_{node}")]
    lines += [f"let supply_from = drift_end - {SUPPLY_WINDOW_S:g}",
              "meas tran supply avg i(Vdd) from=$&supply_from to=$&drift_end",
              "let idd_a = -supply", echo("idd_a", "idd_a")]
    return lines


def figure_names(stages):
    names = ["t90_s"]
    for stage in range(1, stages + 1):
        names += [f"release{stage}_us", f"bb1_step{stage}_mv", f"bb2_step{stage}_mv"]
    names += ["drift_high_mv", "drift_low_mv", "drift_final_mv", *[f"{node}_end_v" for node in WATCHED], "idd_a"]
    return tuple(names)


def powerup_deck(corner, chain, unit_a):
    from . import powerup

    lines = [
        f"Front end at {corner.name}: power-up from a {RAMP_S * 1e6:g} us ramp of vdd with rf silent",
        corner.libraries(),
        "* Ideal: the supply ramp and the silent rf input.",
        f"Vdd vdd 0 dc {corner.vdd:g} pwl(0 0 {RAMP_S:g} {corner.vdd:g})",
        "Vrf rf 0 dc 0",
        *library(chain, unit_a),
        *core_lines(chain, unit_a),
        *powerup_lines(chain),
        ".control", "set num_threads=1", f"option gmin={resistors.GMIN_S:g}",
        f"tran {STEP_S:g} {STOP_S:g} 0 {MOST_STEP_S:g} uic",
        *measure_lines(corner, powerup.STAGES),
        ".endc", ".end", ""]
    return "\n".join(lines)
