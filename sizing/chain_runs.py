"""ngspice decks of the signal chain: the bias resistor, the detector, each stage alone, and the noise check."""

import os
from pathlib import Path

from bellow.errors import Refusal
from bellow.report import ReportError, bench_values

from . import detector, tables
from .command import pool_map
from .tables import TableError, library, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "wur_fe.limits.toml"
BUILD = ROOT / "build" / "chain"
MOST_RUNS = 2

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

# The bias core's RB: 1350 squares of rppd as 27 straight 0.5/25 um segments in series
RB_SEGMENTS = 27
RB_SEGMENT_W_UM = 0.5
RB_SEGMENT_L_UM = 25.0
RB_TEST_V = 0.1

# Noise check band, the study's 10 points a decade
NOISE_BAND_HZ = (10.0, 500e3)
MID_BAND_HZ = 50e3


class ChainError(Refusal):
    """A chain sizing that cannot be made, run or read, or that misses a limit it enforces."""


class Corner(tables.Corner):
    @property
    def kelvin(self):
        return self.temp + ZERO_CELSIUS

    @property
    def thermal_voltage(self):
        return BOLTZMANN * self.kelvin / CHARGE

    def libraries(self):
        return (f".lib {library('cornerMOSlv.lib')} mos_{self.process}\n"
                f".lib {library('cornerRES.lib')} res_{self.res}\n"
                f".lib {library('cornerCAP.lib')} cap_{self.cap}\n"
                f".temp {self.temp:g}\n")


def corners(limits=LIMITS):
    """The corners of the front end's specification, by name; res and cap are typ where it names none."""
    found = tables.read_corners(limits, ChainError, Corner)
    for name in ("tt", "ss_cold", "ff_hot"):
        if name not in found:
            raise ChainError(f"{limits} has no corner {name}")
    return found


def run(folder, text, names):
    """One deck in its own folder: {name: value} of the printed figures, each exactly once."""
    try:
        log = run_ngspice(folder, text)
    except TableError as error:
        raise ChainError(str(error)) from None
    Path(folder, "run.log").write_text(log)
    try:
        return {name: values[0] for name, values in bench_values(log, names, 1, str(Path(folder) / "run.log")).items()}
    except ReportError as error:
        raise ChainError(str(error)) from None


def run_all(jobs, most=MOST_RUNS):
    """[(folder, text, names)] at most two at a time, results in order."""
    jobs = list(jobs)
    label = os.path.commonpath([Path(folder).as_posix() for folder, _, _ in jobs]) if jobs else "no runs"
    return pool_map(lambda job: run(*job), jobs, most, label)


def echo(name, expression):
    return f'echo "{name} = $&{expression}"'


def instance(name, device, d, g, s, b, part):
    return f"X{name} {d} {g} {s} {b} {device} w={part['w_um'] * part['fingers'] * part['units']:g}u " \
           f"l={part['l_um']:g}u ng={part['fingers'] * part['units']}"


def mim_lines(name, plus, minus, unit, count):
    """A capacitor of equal cap_cmim units, one instance each."""
    return [f"X{name}_{index} {plus} {minus} cap_cmim w={unit['w_um']:g}u l={unit['l_um']:g}u"
            for index in range(1, count + 1)]


# Bias resistor

def rb_deck(corner):
    lines = [f"RB of the bias core at {corner.name}: {RB_SEGMENTS} rppd segments of "
             f"{RB_SEGMENT_W_UM:g}/{RB_SEGMENT_L_UM:g} um in series", corner.libraries()]
    for index in range(RB_SEGMENTS):
        lines.append(f"X{index + 1} n{index} n{index + 1} 0 rppd w={RB_SEGMENT_W_UM:g}u l={RB_SEGMENT_L_UM:g}u")
    lines += [f"V1 n0 0 {RB_TEST_V:g}", f"V2 n{RB_SEGMENTS} 0 0", ".control", "set num_threads=1", "op",
              "let rb = v(n0) / i(V2)", echo("rb_ohm", "rb"), ".endc", ".end", ""]
    return "\n".join(lines)


# Detector: the follower of the detector study, with its sink servo, at a given current and load

def follower_lines(corner, design, out, load_line, current, sink_gate):
    """MD from the gate, driven from vbd with an AC source, into out with its load, and the sink on the
    study's servo, an ideal integrator of the sink current error that holds it at current."""
    md, sink = design["devices"]["MD"], design["devices"]["MS"]
    return [
        f"Vbd bias 0 {design['vbd_v']:g}",
        "Vrf gate bias dc 0 ac 1",
        instance("det", "sg13_lv_nmos", "vdd", "gate", out, "0", md),
        load_line,
        f"Vsense {out} sink 0",
        instance("sink", "sg13_lv_nmos", "sink", "sinkgate", "0", "0", sink),
        f"Bservo servo 0 i=1m*(i(Vsense)-{current:.6g})",
        "Cservo servo 0 100n",
        "Rservo servo 0 1e15 noisy=0",
        f"Bsink sinkgate 0 v=max(0, min(v(servo), {corner.vdd:g}))",
        f".nodeset v(servo)={sink_gate:.4g}",
    ]


def detector_ac_deck(corner, design, current, load, sink_gate):
    md = design["devices"]["MD"]
    lines = [
        f"Detector alone at {corner.name}: {md['w_um']:g}/{md['l_um']:g} um follower at {current * 1e9:.4g} nA "
        f"into {load * 1e15:.4g} fF, op and AC from the gate",
        corner.libraries(),
        "* The sink gate sits on an ideal integrator of the sink current error, as in the detector study.",
        f"Vdd vdd 0 {corner.vdd:g}",
        *follower_lines(corner, design, "out", f"Cload out 0 {load:.6g}", current, sink_gate),
        ".control", "set num_threads=1",
        "* The first op from the nodeset can land on the clamped servo; a second one from there does not.",
        "op", "op",
        echo("vdet_v", "v(out)"),
        echo("id_a", "@n.xdet.nsg13_lv_nmos[ids]"),
        echo("gm_s", "@n.xdet.nsg13_lv_nmos[gm]"),
        echo("gmb_s", "@n.xdet.nsg13_lv_nmos[gmb]"),
        echo("gds_s", "@n.xdet.nsg13_lv_nmos[gds]"),
        echo("gds_sink_s", "@n.xsink.nsg13_lv_nmos[gds]"),
        echo("gm_sink_s", "@n.xsink.nsg13_lv_nmos[gm]"),
        echo("ig_a", "@n.xdet.nsg13_lv_nmos[ige]"),
        "let cnode = @n.xdet.nsg13_lv_nmos[css] + @n.xdet.nsg13_lv_nmos[cgsol] + @n.xdet.nsg13_lv_nmos[cjs]"
        " + @n.xsink.nsg13_lv_nmos[cdd] + @n.xsink.nsg13_lv_nmos[cgdol] + @n.xsink.nsg13_lv_nmos[cjd]",
        echo("cnode_f", "cnode"),
        "let cgate = @n.xdet.nsg13_lv_nmos[cgg] + @n.xdet.nsg13_lv_nmos[cgsol] + @n.xdet.nsg13_lv_nmos[cgdol]",
        echo("cgate_f", "cgate"),
        "ac dec 40 1k 100meg",
        "meas ac gain_peak max vdb(out)",
        "let edge = gain_peak - 3",
        "meas ac f_high when vdb(out)=edge fall=1",
        echo("f_high_hz", "f_high"),
        ".endc", ".end", ""]
    return "\n".join(lines)


DETECTOR_AC = ("vdet_v", "id_a", "gm_s", "gmb_s", "gds_s", "gds_sink_s", "gm_sink_s", "ig_a", "cnode_f", "cgate_f",
               "f_high_hz")


def detector_kdet_deck(corner, current, load, design, sink_gate):
    """The detector study's follower deck at the chosen current, size and load, tight tolerances."""
    text = detector.deck_text("follower", corner.name, detector.TIGHT)
    md, sink = design["devices"]["MD"], design["devices"]["MS"]
    swaps = [
        (".param vbd=0.7 cload=1p ibias=300n", f".param vbd={design['vbd_v']:g} cload={load:.6g} ibias={current:.6g}"),
        ("Xdet vdd gate out 0 sg13_lv_nmos w=10u l=0.5u ng=1",
         instance("det", "sg13_lv_nmos", "vdd", "gate", "out", "0", md)),
        ("Xsink sink sinkgate 0 0 sg13_lv_nmos w=2u l=4u ng=1",
         instance("sink", "sg13_lv_nmos", "sink", "sinkgate", "0", "0", sink)),
        (".nodeset v(servo)=0.5", f".nodeset v(servo)={sink_gate:.4g}"),
        ("\nop\n", "\nop\nop\n"),
    ]
    for old, new in swaps:
        if text.count(old) != 1:
            raise ChainError(f"the detector study's follower deck no longer holds {old!r}")
        text = text.replace(old, new)
    return text


# The OTA: PMOS pair, NMOS mirror load (cascoded where the design says so), PMOS tail from an ideal
# reference current

def cascoded(design, stage):
    return f"M{stage}C" in design["devices"]


def ota_lines(design, stage, itail, vcn, out):
    """Device lines of one OTA between pos, inn and out; the cascode gate sits on an ideal vcn."""
    parts = design["devices"]
    pair, mirror, tail = parts[f"M{stage}P"], parts[f"M{stage}N"], parts[f"M{stage}T"]
    lines = [
        f"Ibias bias 0 {itail:.6g}",
        instance("ref", "sg13_lv_pmos", "bias", "bias", "vdd", "vdd", tail),
        instance("tail", "sg13_lv_pmos", "tail", "bias", "vdd", "vdd", tail),
        instance("a", "sg13_lv_pmos", "mir", "pos", "tail", "tail", pair),
        instance("b", "sg13_lv_pmos", out, "inn", "tail", "tail", pair),
    ]
    if cascoded(design, stage):
        cascode = parts[f"M{stage}C"]
        lines += [
            f"Vcn cn 0 {vcn:.6g}",
            instance("mc", "sg13_lv_nmos", "mir", "cn", "top", "0", cascode),
            instance("m", "sg13_lv_nmos", "top", "mir", "0", "0", mirror),
            instance("oc", "sg13_lv_nmos", out, "cn", "bottom", "0", cascode),
            instance("o", "sg13_lv_nmos", "bottom", "mir", "0", "0", mirror),
        ]
    else:
        lines += [
            instance("m", "sg13_lv_nmos", "mir", "mir", "0", "0", mirror),
            instance("o", "sg13_lv_nmos", out, "mir", "0", "0", mirror),
        ]
    return lines


def ota_figures(design, stage):
    """Echo lines of the OTA's small-signal values; the output device is xoc when cascoded, else xo."""
    pmos, nmos = "nsg13_lv_pmos", "nsg13_lv_nmos"
    top = "xoc" if cascoded(design, stage) else "xo"
    lines = [
        echo("gm_pair_s", f"@n.xb.{pmos}[gm]"),
        echo("gds_pair_s", f"@n.xb.{pmos}[gds]"),
        echo("gm_mirror_s", f"@n.xm.{nmos}[gm]"),
        f"let cgd = @n.xb.{pmos}[cgdol] + @n.xb.{pmos}[cgd]",
        echo("cgd_pair_f", "cgd"),
        f"let cgg = @n.xb.{pmos}[cgg] + @n.xb.{pmos}[cgsol] + @n.xb.{pmos}[cgdol]",
        echo("cgg_pair_f", "cgg"),
        f"let cout = @n.xb.{pmos}[cdd] + @n.xb.{pmos}[cjd] + @n.{top}.{nmos}[cdd] + @n.{top}.{nmos}[cjd]"
        f" + @n.{top}.{nmos}[cgdol]",
        echo("cout_f", "cout"),
        echo("ig_pair_a", f"@n.xb.{pmos}[ige]"),
    ]
    if cascoded(design, stage):
        # Output conductance of the cascoded output: gds_o gds_c / (gm_c + gmb_c + gds_c + gds_o)
        lines += [
            f"let gc = @n.xoc.{nmos}[gm] + @n.xoc.{nmos}[gmb] + @n.xoc.{nmos}[gds] + @n.xo.{nmos}[gds]",
            f"let gmir = @n.xo.{nmos}[gds] * @n.xoc.{nmos}[gds] / gc",
            echo("gds_mirror_s", "gmir"),
        ]
    else:
        lines.append(echo("gds_mirror_s", f"@n.xo.{nmos}[gds]"))
    return lines


# One OTA stage alone, closed loop, with its real load as capacitors

def stage_deck(corner, stage, design, itail, values):
    """The stage drawn from the model's sizes: op values, then AC from the source behind Cin.

    values holds the corner's Rf, feed resistance, cascode gate voltage, and the ideal part of the output load.
    """
    cin, cf = design["caps"][f"Cin{stage}"], design["caps"][f"Cf{stage}"]
    unit = design["mim_units"][cin["unit"]]
    lines = [
        f"Stage {stage} alone at {corner.name}: op values, then AC from vin through Cin{stage} to the output",
        corner.libraries(),
        "* Ideal: supply, vref, the tail reference current, Rf, the vref feed and the load other than MIM.",
        f"Vdd vdd 0 {corner.vdd:g}",
        f"Vref ref 0 {design['vref_v']:g}",
        f"Vin in 0 dc {design['vref_v']:g} ac 1",
        *mim_lines("cin", "in", "inn", unit, cin["units"]),
        *mim_lines("cf", "inn", "out", design["mim_units"][cf["unit"]], cf["units"]),
        f"Rf inn out {values['rf_ohm']:.6g}",
        f"Rfeed ref pos {values['feed_ohm']:.6g}",
        f"Cfeed pos 0 {design['feed_f']:.6g}",
        f"Cinn inn 0 {values['inn_load_f']:.6g}",
        f"Cout out 0 {values['out_load_f']:.6g}",
    ]
    for name, count in values.get("out_mim", {}).items():
        lines += mim_lines(f"load{name}", "out", "0", design["mim_units"][name], count)
    lines += [
        *ota_lines(design, stage, itail, values.get("vcn_v"), "out"),
        ".control", "set num_threads=1", "op",
        echo("vout_v", "v(out)"),
        echo("vtail_v", "v(tail)"),
        echo("vmirror_v", "v(mir)"),
        echo("vpos_v", "v(pos)"),
        echo("vbottom_v", "v(bottom)" if cascoded(design, stage) else "v(out)"),
        echo("itail_a", "@n.xtail.nsg13_lv_pmos[ids]"),
        *ota_figures(design, stage),
        "ac dec 40 10 100meg",
        "meas ac gain_peak max vdb(out)",
        "let edge = gain_peak - 3",
        "meas ac f_high when vdb(out)=edge fall=last",
        "meas ac f_low when vdb(out)=edge rise=1",
        "let gain_lin = mag(v(out))",
        f"meas ac mid find gain_lin at={MID_BAND_HZ:g}",
        echo("gain_mid", "mid"),
        echo("f_high_hz", "f_high"),
        echo("f_low_hz", "f_low"),
        ".endc", ".end", ""]
    return "\n".join(lines)


STAGE_OP = ("vout_v", "vtail_v", "vmirror_v", "vpos_v", "vbottom_v", "itail_a", "gm_pair_s", "gds_pair_s",
            "gds_mirror_s", "gm_mirror_s", "cgd_pair_f", "cgg_pair_f", "cout_f", "ig_pair_a")
STAGE_AC = ("gain_mid", "f_high_hz", "f_low_hz")


# Detector and stage 1 together, for the noise check

def noise_deck(corner, design, values):
    """.noise at bb1 of the detector and stage 1, and the AC gain from vdet to bb1 at mid-band.

    values holds the detector current and the stage-1 tail current at the corner, Rf1, the feed and
    the ideal parts of the loads.
    """
    cin, cf = design["caps"]["Cin1"], design["caps"]["Cf1"]
    low, high = NOISE_BAND_HZ
    lines = [
        f"Detector and stage 1 at {corner.name}: noise at bb1 from {low:g} Hz to {high:g} Hz, and the gain from vdet",
        corner.libraries(),
        "* Ideal and noiseless: supply, vbd, vref, the tail reference current and the sink servo.",
        "* Ideal with their thermal noise: Rf1 and the vref feed.",
        f"Vdd vdd 0 {corner.vdd:g}",
        *follower_lines(corner, design, "vdet", f"Cvdet vdet 0 {values['vdet_load_f']:.6g}", values["idet_a"],
                        values["sink_gate_v"]),
        f"Vref ref 0 {design['vref_v']:g}",
        *mim_lines("cin", "vdet", "inn", design["mim_units"][cin["unit"]], cin["units"]),
        *mim_lines("cf", "inn", "bb1", design["mim_units"][cf["unit"]], cf["units"]),
        f"Rf inn bb1 {values['rf_ohm']:.6g}",
        f"Rfeed ref pos {values['feed_ohm']:.6g}",
        f"Cfeed pos 0 {design['feed_f']:.6g}",
        f"Cinn inn 0 {values['inn_load_f']:.6g}",
        f"Cout bb1 0 {values['out_load_f']:.6g}",
    ]
    for name, count in values.get("out_mim", {}).items():
        lines += mim_lines(f"load{name}", "bb1", "0", design["mim_units"][name], count)
    lines += [
        *ota_lines(design, 1, values["itail_a"], values.get("vcn_v"), "bb1"),
        ".control", "set num_threads=1", "op", "op",
        echo("vdet_v", "v(vdet)"),
        echo("idet_a", "@n.xdet.nsg13_lv_nmos[ids]"),
        echo("vbb1_v", "v(bb1)"),
        f"ac lin 3 {MID_BAND_HZ * 0.99:g} {MID_BAND_HZ * 1.01:g}",
        "let gain = mag(v(bb1)) / mag(v(vdet))",
        "meas ac mid find gain at=" + f"{MID_BAND_HZ:g}",
        echo("gain_mid", "mid"),
        f"noise v(bb1) Vrf dec 20 {low:g} {high:g}",
        echo("noise_v", "onoise_total"),
        ".endc", ".end", ""]
    return "\n".join(lines)


NOISE = ("vdet_v", "idet_a", "vbb1_v", "gain_mid", "noise_v")
