"""The whole front end as one netlist of kit devices, from the sizing files, for the power-up transient."""

import json
from pathlib import Path

from . import bias, distribution, resistors, slicer
from .bias import MIRROR_PMOS, device
from .chain_runs import instance, mim_lines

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
