"""Signal chain sizing: bias law, detector, two capacitive-feedback stages, noise, threshold and supply."""

import argparse
import copy
import functools
import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy import integrate, optimize, signal

from bellow import cli

from . import bias, detector, mim, resistors, slicer
from .command import pool_map, rounded, write_json
from .chain_runs import (BOLTZMANN, BUILD, DETECTOR_AC, MOST_RUNS, NOISE, NOISE_BAND_HZ, STAGE_AC, STAGE_OP,
                         ChainError, corners, detector_ac_deck, detector_kdet_deck, noise_deck, rb_deck, run, run_all,
                         stage_deck)
from .tables import DATA, DEVICES as TABLE_DEVICES, TableError, load_table, lookup

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
JSON_PATH = HERE / "wur_fe.json"
TABLE_PATH = ROOT / "doc" / "chain_tables.rst"
PLOT_PATH = ROOT / "doc" / "img" / "chain_sweep.png"
COMMAND = "python3 -m sizing.chain"
CORNER_NAMES = ("tt", "ss_cold", "ff_hot")

# Limits the sizing enforces
F3DB_FLOOR_HZ = 550e3
CHAIN_GAIN_FLOOR = 82.0
TAU_WINDOW_S = (10e-6, 40e-6)
FHP_WINDOW_HZ = (1e3, 5e3)
SENSITIVITY_LIMIT_V = 10e-3
IDD_LIMIT_A = 5e-6

# Our margins and the stretch row, reported with any shortfall
SENSITIVITY_MARGIN_V = 8e-3
IDD_MARGIN_A = 3.5e-6
IDD_STRETCH_A = 2e-6
MARGIN_FLOOR = 0.5

# Design targets. Three equal poles at 1.22 MHz set the bandwidth that every split of the poles
# keeps at ss_cold, and the chain's gain floor is that of the first sizing (20.5 x 4.0).
POLE_TARGET_HZ = 1.22e6
# Stage 2 takes the higher corner, because with its small Cf an equal corner needs an Rf2 of about
# 18 GOhm, and a 43-element string found a second operating point at ss_cold, 0.3 V off, on the
# gate current of the input pair
FHP_STAGE_TT_HZ = {1: 1.2e3, 2: 1.85e3}
TAU_TH_TT_S = 20e-6
SNR = 10 ** (12 / 20)
BAND_HZ = NOISE_BAND_HZ
FULL_BAND_HZ = (10.0, 100e6)



@functools.cache
def slicer_figures(path=slicer.JSON_PATH):
    """The slicer's own sizing: its largest input capacitance on bb2 over the corners and states, its
    supply current at each corner (both output states equally long, as Manchester data gives), the
    larger of its hand and mismatch offset sigma, and its trip point shift at each corner."""
    data = slicer.read_json(path)
    rows = data["corners"]
    return {
        "input_f": max(max(row["cin_inp_low_ff"], row["cin_inp_high_ff"]) for row in rows.values()) * 1e-15,
        "current_a": {name: (row["idd_low_na"] + row["idd_high_na"]) / 2 * 1e-9 for name, row in rows.items()},
        "sigma_v": max(data["offset"]["hand"]["sigma_mv"], data["offset"]["mismatch"]["sigma_mv"]) * 1e-3,
        "shift_v": {name: abs(row["offset_mv"]) * 1e-3 for name, row in rows.items()},
    }



@functools.cache
def bias_supply_a(path=bias.JSON_PATH):
    """Supply current of the bias core with its vref and vbd replicas at each corner, from its own sizing."""
    try:
        data = json.loads(Path(path).read_text())
        return {name: float(row["supply_a"]) for name, row in data["corners"].items()}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ChainError(f"{path} gives no bias supply current per corner: {error}") from None


# Supply of the blocks sized after the chain, from the plan's budget at tt, for the options of case Z1
# only (estimates)
PLAN_ESTIMATES_A = {
    "controlled-resistor replicas": 0.05e-6,
    "Rth drive and power-up timer": 0.03e-6,
}
DATA_FOLDER = HERE / "data"

SIZED_RESISTORS = ("Rg", "Rf1", "Rf2", "Rfeed")


@functools.cache
def resistor_figures(path=resistors.JSON_PATH):
    """Small-signal value of every sized controlled resistor and the supply of their replicas, per corner."""
    try:
        data = json.loads(Path(path).read_text())
        ohm = {corner: {name: float(data["corners"][name][corner]["r_ohm"]) for name in SIZED_RESISTORS}
               for corner in CORNER_NAMES}
        shift = {corner: {name: float(data["corners"][name][corner]["shift_v"]) for name in SIZED_RESISTORS}
                 for corner in CORNER_NAMES}
        supply = {corner: float(data["replica_supply_a"][corner]) for corner in CORNER_NAMES}
        capacitors = {name: float(value) for name, value in data["capacitors_f"].items()}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise ChainError(f"{path} gives no resistor value, replica supply or capacitor per corner: {error}") from None
    for corner, row in ohm.items():
        for name, value in row.items():
            if not value > 0:
                raise ChainError(f"{path}: {name} at {corner} reads {value} Ohm")
    return {"ohm": ohm, "shift_v": shift, "supply_a": supply, "capacitors_f": capacitors}

# Node capacitance that no layout gives yet (estimates)
WIRING_F = 15e-15
RF_END_F = 5e-15
RTH_NODE_F = 15e-15

# Detector gate bias and coupling, not sized here (estimates)
RG_TT_OHM = 1e9

# Cc and Cfeed are single plates, each the smallest that keeps its resistor's noise from raising
# the rest of the noise at vdet by more than CAP_NOISE_RISE at any corner
CAP_NOISE_RISE = 0.05
PLATE_STEP_UM = 0.5
PLATE_RANGE_UM = (2.0, 60.0)

# The sweep of the gain split and the stage loads at the equal poles, then of the stage-1 pole at
# the best split with the detector and stage 2 raised to keep the bandwidth
SWEEP_STAGE1_GAINS = (7.5, 10.0, 12.5, 15.0, 17.5, 20.5, 25.0)
SWEEP_CF2_UNITS_UM = (1.8, 2.55, 3.6)
SWEEP_STAGE1_POLES_HZ = (0.7e6, 0.8e6, 0.9e6, 1.0e6, 1.1e6, 1.22e6)
MOST_FINAL_TRIES = 3
STALE_RF_RATIO = 0.15

# Decode margin terms: a noise peak of three sigma, and the Rth mean error that its sizing must hold
NOISE_PEAK_SIGMAS = 3.0
RTH_MEAN_ERROR = 0.05
RELEASE_STEP_V_AT_100F = 1.0e-3

# Kit: cap_cmim area and edge capacitance (cornerCAP.lib, capacitors_mod.lib) and the mismatch of
# the MOS threshold per square root of gate area (sg13g2_moslv_mismatch.lib)
MIM_AREA_F_PER_UM2 = {"typ": 1.5e-15, "wcs": 1.1 * 1.5e-15, "bcs": 0.9 * 1.5e-15}
MIM_EDGE_F_PER_UM = 40e-18
MISMATCH_VT_V_UM = {"sg13_lv_nmos": 0.0039, "sg13_lv_pmos": 0.0022}
MISMATCH_BETA_UM = {"sg13_lv_nmos": 0.005, "sg13_lv_pmos": 0.0033}

# Mirror loads sit at vref on the reference side at tt, and tails at a gm/Id that keeps them saturated
# in the headroom that ss_cold leaves; their widths follow the tail current
MIRROR_VGS_AT_TT_V = {1: 0.3, 2: 0.4}
TAIL_GM_OVER_ID = 15.0
CASCODE_GM_OVER_ID = 20.0
CASCODE_BOTTOM_VDS_V = 0.2
WIDTH_STEP_UM = 0.05
FINGER_W_RANGE_UM = (0.15, 10.0)

# The chosen sizes; the current, the input capacitors' unit counts and the mirror and tail widths are computed
DESIGN = {
    "vref_v": 0.4,
    "vbd_v": 0.7,
    "feed_tt_ohm": 1e9,
    "feed_f": 1e-12,
    "cc_f": 2.1e-12,
    "cth_f": 1e-12,
    "targets": {"gain": {1: 20.5, 2: 4.0},
                "pole_hz": {"detector": POLE_TARGET_HZ, 1: POLE_TARGET_HZ, 2: POLE_TARGET_HZ}},
    "mim_units": {
        "u40": {"w_um": 5.11, "l_um": 5.11},
        "stage2": {"w_um": 2.55, "l_um": 2.55},
    },
    "devices": {
        "MD": {"type": "sg13_lv_nmos", "w_um": 10.0, "l_um": 0.5, "fingers": 1, "units": 1},
        "MS": {"type": "sg13_lv_nmos", "w_um": 2.5, "l_um": 5.0, "fingers": 1, "units": 1},
        "M1P": {"type": "sg13_lv_pmos", "w_um": 5.0, "l_um": 0.5, "fingers": 2, "units": 2},
        "M1N": {"type": "sg13_lv_nmos", "w_um": 1.0, "l_um": 10.0, "fingers": 2, "units": 1},
        "M1T": {"type": "sg13_lv_pmos", "w_um": 2.0, "l_um": 2.0, "fingers": 2, "units": 1},
        "M2P": {"type": "sg13_lv_pmos", "w_um": 2.0, "l_um": 0.5, "fingers": 2, "units": 1},
        "M2N": {"type": "sg13_lv_nmos", "w_um": 0.5, "l_um": 10.0, "fingers": 2, "units": 1},
        "M2T": {"type": "sg13_lv_pmos", "w_um": 1.0, "l_um": 2.0, "fingers": 2, "units": 1},
    },
    "caps": {
        "Cf1": {"unit": "u40", "units": 1},
        "Cin1": {"unit": "u40", "units": None},
        "Cf2": {"unit": "stage2", "units": 1},
        "Cin2": {"unit": "stage2", "units": None},
    },
}


# Device tables

def device_tables(folder=DATA):
    """Every device table at every corner, each checked line by line."""
    found = {}
    for device in TABLE_DEVICES:
        for corner in CORNER_NAMES:
            try:
                found[device, corner] = load_table(device, corner, folder)
            except TableError as error:
                raise ChainError(f"device table: {error}") from None
    return found


def width(part):
    return part["w_um"] * part["fingers"] * part["units"]


def operating_point(tables, part, corner, current):
    """Table values of a device carrying current at its corner, scaled from the 1 um wide sweep."""
    table = tables[part["type"], corner]
    total = width(part)
    density = current * part["l_um"] / total

    def at(column):
        try:
            return lookup(table, part["l_um"], "id_per_square_a", density, column)
        except TableError as error:
            raise ChainError(f"{part['type']} {total:g}/{part['l_um']:g} um at {current * 1e9:.4g} nA, "
                             f"{corner}: {error}") from None

    sweep = table.sweep(part["l_um"])
    peak = float(np.max(sweep["gm_over_id_per_v"]))
    gm_over_id = at("gm_over_id_per_v")
    flicker = at("sid_flicker_1khz_a2_per_hz")
    return {
        "density_a": density,
        "gm_s": gm_over_id * current,
        "gm_over_id": gm_over_id,
        "inversion": gm_over_id / peak,
        "vgs_v": at("vgs_v"),
        "v0_v": at("v0_v"),
        "cgg_f": at("cgg_f") * total,
        "ig_a": at("ig_a") * total,
        "white_a2": (at("sid_total_1khz_a2_per_hz") - flicker) * total,
        "flicker_1khz_a2": flicker * total,
    }


# Capacitors and the bias law

def mim_unit_f(unit, corner):
    """cap_cmim of one unit at a corner: area part from the corner's section, edge part fixed."""
    return (MIM_AREA_F_PER_UM2[corner.cap] * unit["w_um"] * unit["l_um"]
            + MIM_EDGE_F_PER_UM * 2 * (unit["w_um"] + unit["l_um"]))


def cap_f(design, name, corner):
    cap = design["caps"][name]
    return cap["units"] * mim_unit_f(design["mim_units"][cap["unit"]], corner)


def current_scale(rb_ohm, corner_set):
    """I(corner) / I(tt) of a PTAT reference over RB: (T / T_tt) (RB_tt / RB)."""
    tt = corner_set["tt"]
    return {name: (corner_set[name].kelvin / tt.kelvin) * (rb_ohm["tt"] / rb_ohm[name]) for name in CORNER_NAMES}


def resistance_scale(rb_ohm):
    """A controlled resistor is about U_T over a PTAT copy of the reference, so it follows RB."""
    return {name: rb_ohm[name] / rb_ohm["tt"] for name in CORNER_NAMES}


# Stage model

def stage_loads(design, stage):
    """Ideal and MIM parts of a stage's load: at its inverting input and at its output."""
    if stage == 1:
        out_ideal = WIRING_F + RF_END_F
        out_mim = {design["caps"]["Cin2"]["unit"]: design["caps"]["Cin2"]["units"]}
    else:
        out_ideal = WIRING_F + RF_END_F + RTH_NODE_F + slicer_figures()["input_f"]
        out_mim = {}
    return {"inn_load_f": WIRING_F + RF_END_F, "out_load_f": out_ideal, "out_mim": out_mim}


def stage_model(design, stage, corner, tables, itail, op, rf_ohm):
    """Gain, poles and input capacitance of one closed-loop stage from the tables and its op values.

    The overlap capacitance from the inverting input to the output (cgd_pair_f) lies across Cf, so it is
    part of the feedback capacitance.
    """
    parts = design["devices"]
    pair = operating_point(tables, parts[f"M{stage}P"], corner.name, itail / 2)
    loads = stage_loads(design, stage)
    cin = cap_f(design, f"Cin{stage}", corner)
    cf = cap_f(design, f"Cf{stage}", corner) + op["cgd_pair_f"]
    inn = cin + cf + (op["cgg_pair_f"] - op["cgd_pair_f"]) + loads["inn_load_f"]
    beta = cf / inn
    go = op["gds_pair_s"] + op["gds_mirror_s"]
    gm = pair["gm_s"]
    a0 = gm / go
    loss = a0 * beta / (1 + a0 * beta)
    out_mim = sum(count * mim_unit_f(design["mim_units"][name], corner) for name, count in loads["out_mim"].items())
    load = out_mim + loads["out_load_f"] + op["cout_f"] + cf * (1 - beta)
    return {
        "gain": cin / cf * loss,
        "beta": beta,
        "a0": a0,
        "gm_s": gm,
        "go_s": go,
        "cf_eff_f": cf,
        "cin_f": cin,
        "inn_f": inn,
        "load_f": load,
        "pole_hz": (beta * gm + go) / (2 * math.pi * load),
        "hp_hz": 1 / (2 * math.pi * rf_ohm * cf),
        "rf_ohm": rf_ohm,
        "pair": pair,
    }


def set_widths(design, stage, itail, tables):
    """Mirror and tail widths for a tail current, from the density targets at tt."""
    parts = design["devices"]
    mirror, tail = parts[f"M{stage}N"], parts[f"M{stage}T"]
    try:
        mirror_density = lookup(tables["sg13_lv_nmos", "tt"], mirror["l_um"], "vgs_v", MIRROR_VGS_AT_TT_V[stage],
                                "id_per_square_a")
        tail_density = lookup(tables["sg13_lv_pmos", "tt"], tail["l_um"], "gm_over_id_per_v", TAIL_GM_OVER_ID,
                              "id_per_square_a")
        sized = [(mirror, itail / 2, mirror_density), (tail, itail, tail_density)]
        if f"M{stage}C" in parts:
            cascode = parts[f"M{stage}C"]
            sized.append((cascode, itail / 2, lookup(tables["sg13_lv_nmos", "tt"], cascode["l_um"], "gm_over_id_per_v",
                                                     CASCODE_GM_OVER_ID, "id_per_square_a")))
    except TableError as error:
        raise ChainError(f"stage {stage} mirror, cascode or tail: {error}") from None
    for part, current, density in sized:
        # Fingers double until each fits the model's width range
        while True:
            wanted = current * part["l_um"] / density / (part["fingers"] * part["units"])
            part["w_um"] = round(max(FINGER_W_RANGE_UM[0], math.ceil(wanted / WIDTH_STEP_UM) * WIDTH_STEP_UM), 3)
            if part["w_um"] <= FINGER_W_RANGE_UM[1]:
                break
            part["fingers"] *= 2


def cascode_gate_v(design, stage, corner, itail, tables):
    """The cascode's gate: its own Vgs at the corner over the bottom device's drain target."""
    if f"M{stage}C" not in design["devices"]:
        return None
    return operating_point(tables, design["devices"][f"M{stage}C"], corner, itail / 2)["vgs_v"] + CASCODE_BOTTOM_VDS_V


def stage_values(design, stage, corner, tables, itail, rf_ohm, feed_ohm):
    return {"rf_ohm": rf_ohm, "feed_ohm": feed_ohm, "vcn_v": cascode_gate_v(design, stage, corner, itail, tables),
            **stage_loads(design, stage)}


def stage_ops(design, stage, corner_set, tables, scale, rscale, itail_tt, rf_tt, run_folder, label):
    jobs = []
    for name in CORNER_NAMES:
        values = stage_values(design, stage, name, tables, itail_tt * scale[name], rf_tt * rscale[name],
                              design["feed_tt_ohm"] * rscale[name])
        jobs.append((Path(run_folder) / f"{label}_{name}", stage_deck(corner_set[name], stage, design,
                                                                      itail_tt * scale[name], values),
                     STAGE_OP + STAGE_AC))
    return dict(zip(CORNER_NAMES, run_all(jobs)))


# Cin takes whole pairs of units: with one Cf unit at the centre of a point-symmetric array, only an
# even count of Cin units can sit around it (doc/floorplan.rst).
CIN_UNIT_STEP = 2


def size_stage(design, stage, corner_set, tables, scale, rscale, run_folder, label=None):
    """Input capacitor units for the gain target and the tail current for the pole target at ss_cold.

    The tail current and the op values depend on each other, so the op is run again until the current
    moves by less than half a percent.
    """
    label = label or f"stage{stage}"
    unit = design["mim_units"][design["caps"][f"Cin{stage}"]["unit"]]
    design["caps"][f"Cin{stage}"]["units"] = design["caps"][f"Cin{stage}"]["units"] or CIN_UNIT_STEP
    itail_tt = 2e-6 if stage == 1 else 0.25e-6
    rf_tt = 1e9
    for _ in range(10):
        set_widths(design, stage, itail_tt, tables)
        ops = stage_ops(design, stage, corner_set, tables, scale, rscale, itail_tt, rf_tt, run_folder, label)

        def model(name, current_tt, units=None):
            trial = design
            if units is not None:
                trial = copy.deepcopy(design)
                trial["caps"][f"Cin{stage}"]["units"] = units
            return stage_model(trial, stage, corner_set[name], tables, current_tt * scale[name], ops[name],
                               rf_tt * rscale[name])

        units = CIN_UNIT_STEP
        gain_target, pole_target = design["targets"]["gain"][stage], design["targets"]["pole_hz"][stage]
        while min(model(name, itail_tt, units)["gain"] for name in CORNER_NAMES) < gain_target:
            units += CIN_UNIT_STEP
            if units > 200:
                raise ChainError(f"stage {stage} cannot reach a gain of {gain_target} with {unit} units")
        design["caps"][f"Cin{stage}"]["units"] = units

        # Output conductance and capacitance per op; gm from the tables at each trial current
        def pole_error(current_tt):
            name = "ss_cold"
            op = dict(ops[name])
            ratio = current_tt / itail_tt
            op["gds_pair_s"] *= ratio
            op["gds_mirror_s"] *= ratio
            figures = stage_model(design, stage, corner_set[name], tables, current_tt * scale[name], op,
                                  rf_tt * rscale[name])
            return figures["pole_hz"] - pole_target

        try:
            found = optimize.brentq(pole_error, itail_tt / 6, itail_tt * 6, xtol=1e-12)
        except ValueError:
            raise ChainError(f"stage {stage}: no tail current within a factor of 6 of {itail_tt:.3g} A "
                             f"puts its pole at {pole_target:g} Hz") from None
        # Half a step at a time, because the op values follow the current
        found = math.sqrt(found * itail_tt)
        tt = stage_model(design, stage, corner_set["tt"], tables, found, ops["tt"], rf_tt)
        rf_new = 1 / (2 * math.pi * FHP_STAGE_TT_HZ[stage] * tt["cf_eff_f"])
        settled = abs(found / itail_tt - 1) < 0.005 and abs(rf_new / rf_tt - 1) < 0.01
        itail_tt, rf_tt = found, rf_new
        if settled:
            break
    else:
        raise ChainError(f"stage {stage}: the tail current did not settle in 10 op runs")
    itail_tt = math.ceil(itail_tt / 5e-9) * 5e-9
    set_widths(design, stage, itail_tt, tables)
    ops = stage_ops(design, stage, corner_set, tables, scale, rscale, itail_tt, rf_tt, run_folder, label)
    return itail_tt, rf_tt, ops


# Detector

def detector_load_f(design, corner):
    """The capacitance at vdet other than the devices' own: Cin1 and wiring."""
    return cap_f(design, "Cin1", corner) + WIRING_F


def detector_model(design, corner, tables, current, op):
    md = operating_point(tables, design["devices"]["MD"], corner.name, current)
    gout = op["gm_s"] + op["gmb_s"] + op["gds_s"] + op["gds_sink_s"]
    node = detector_load_f(design, corner) + op["cnode_f"]
    return {"gout_s": gout, "gm_s": op["gm_s"], "node_f": node, "pole_hz": gout / (2 * math.pi * node),
            "gain": op["gm_s"] / gout, "md": md, "cgate_f": op["cgate_f"], "ig_a": op["ig_a"]}


def sink_gate_v(design, corner, current, tables):
    """Start value of the sink servo, because its clamped integrator also has a solution at the rail."""
    return operating_point(tables, design["devices"]["MS"], corner, current)["vgs_v"]


def check_current(values, current, where):
    if abs(values["id_a"] / current - 1) > 0.01:
        raise ChainError(f"{where}: the detector carries {values['id_a']:.4g} A, not {current:.4g} A, "
                         "so the sink servo found its other operating point")
    return values


def detector_ops(design, corner_set, tables, scale, current_tt, run_folder, label="detector"):
    jobs = []
    for name in CORNER_NAMES:
        current = current_tt * scale[name]
        deck = detector_ac_deck(corner_set[name], design, current, detector_load_f(design, corner_set[name]),
                                sink_gate_v(design, name, current, tables))
        jobs.append((Path(run_folder) / f"{label}_{name}", deck, DETECTOR_AC))
    found = dict(zip(CORNER_NAMES, run_all(jobs)))
    return {name: check_current(values, current_tt * scale[name], f"{run_folder}/{label}_{name}")
            for name, values in found.items()}


def size_detector(design, corner_set, tables, scale, run_folder, label="detector"):
    """Detector current for its pole at ss_cold, starting from the study's output conductance per current."""
    study = detector.read_csv()["follower", "ss_cold"]
    ss = corner_set["ss_cold"]
    target = design["targets"]["pole_hz"]["detector"]
    guess = 2 * math.pi * target * (detector_load_f(design, ss) + 10e-15) / (study["gout_us"] / study["id_na"]
                                                                                      * 1e3) / scale["ss_cold"]
    current_tt = guess
    for _ in range(6):
        ops = detector_ops(design, corner_set, tables, scale, current_tt, run_folder, label)
        figures = detector_model(design, ss, tables, current_tt * scale["ss_cold"], ops["ss_cold"])
        found = current_tt * target / figures["pole_hz"]
        settled = abs(found / current_tt - 1) < 0.01
        current_tt = found
        if settled:
            break
    else:
        raise ChainError("the detector current did not settle in 6 op runs")
    current_tt = math.ceil(current_tt / 5e-9) * 5e-9
    return current_tt, detector_ops(design, corner_set, tables, scale, current_tt, run_folder, label)


def kdet_runs(design, corner_set, tables, scale, current_tt, run_folder):
    """kdet at 10 and 5 mV from the detector study's deck at the chosen current, size and load."""
    jobs = []
    for name in CORNER_NAMES:
        corner = corner_set[name]
        current = current_tt * scale[name]
        deck = detector_kdet_deck(corner, current, detector_load_f(design, corner), design,
                                  sink_gate_v(design, name, current, tables))
        jobs.append((name, deck))

    def one(job):
        name, deck = job
        folder = Path(run_folder) / f"kdet_{name}"
        try:
            log = detector.run_deck(deck, folder)
            values = detector.parse(log, "follower", str(folder / "run.log"))
        except detector.DetectorError as error:
            raise ChainError(str(error)) from None
        check_current(values, current_tt * scale[name], str(folder))
        kdet = [abs(step) * 1e-6 / amplitude ** 2 for step, amplitude in zip(values["step_uv"], detector.AMPLITUDES)]
        if abs(kdet[1] / kdet[0] - 1) * 100 > detector.SQUARE_LAW_PCT:
            raise ChainError(f"{folder}: kdet {kdet[0]:.4g} at 10 mV and {kdet[1]:.4g} at 5 mV break the square law")
        return name, {"kdet": kdet[0], "kdet_5mv": kdet[1], "run": f"build/chain/kdet_{name}",
                      "f_high_hz": values["f_high_hz"], "vdet_v": values["vout_v"]}

    return dict(pool_map(one, jobs, MOST_RUNS, f"{Path(run_folder).as_posix()}/kdet"))


# Noise

def _loss(stage):
    return stage["a0"] * stage["beta"] / (1 + stage["a0"] * stage["beta"])


def signal_gain(stage, f):
    """From the stage's input capacitor to its output."""
    highpass = (1j * f / stage["hp_hz"]) / (1 + 1j * f / stage["hp_hz"])
    return -stage["cin_f"] / stage["cf_eff_f"] * _loss(stage) * highpass / (1 + 1j * f / stage["pole_hz"])


def noise_gain(stage, f):
    """From the stage's non-inverting input to its output."""
    highpass = (1j * f / stage["hp_hz"]) / (1 + 1j * f / stage["hp_hz"])
    grounded = stage["inn_f"] - stage["cf_eff_f"]
    return (1 + grounded / stage["cf_eff_f"] * highpass) * _loss(stage) / (1 + 1j * f / stage["pole_hz"])


def feed_to_bb2(one, two, f):
    """The feed node drives both non-inverting inputs, so its two paths to bb2 add as phasors."""
    return noise_gain(one, f) * signal_gain(two, f) + noise_gain(two, f)


def psd_functions(design, corner, tables, chain):
    """Every noise term as (density at its source in V²/Hz or A²/Hz, transfer to bb2), at one corner."""
    kt = BOLTZMANN * corner.kelvin
    det, one, two = chain["detector"], chain["stage1"], chain["stage2"]
    idet = chain["idet_a"]
    md = det["md"]
    sink = operating_point(tables, design["devices"]["MS"], corner.name, idet)
    pair1 = one["pair"]
    mirror1 = operating_point(tables, design["devices"]["M1N"], corner.name, chain["itail1_a"] / 2)
    pair2 = two["pair"]
    mirror2 = operating_point(tables, design["devices"]["M2N"], corner.name, chain["itail2_a"] / 2)
    feed_ohm = chain["feed_ohm"]
    feed_pole = 1 / (2 * math.pi * feed_ohm * design["feed_f"] * chain["cap_factor"])
    rg_ohm = chain["rg_ohm"]
    gate_pole = 1 / (2 * math.pi * rg_ohm * (design["cc_f"] * chain["cap_factor"] + det["cgate_f"]))

    def lp(f, pole):
        return 1 / (1 + 1j * f / pole)

    def transimpedance(stage, f):
        return stage["rf_ohm"] / (1 + 1j * f * 2 * math.pi * stage["rf_ohm"] * stage["cf_eff_f"]) * _loss(stage) \
            * lp(f, stage["pole_hz"])

    def vdet_to_bb2(f):
        return signal_gain(one, f) * signal_gain(two, f)

    def ota(pair, mirror, f):
        current = 2 * (pair["white_a2"] + pair["flicker_1khz_a2"] * 1e3 / f
                       + mirror["white_a2"] + mirror["flicker_1khz_a2"] * 1e3 / f)
        return current / pair["gm_s"] ** 2

    gout = det["gout_s"]
    terms = {
        "detector and sink, white": (
            lambda f: (md["white_a2"] + sink["white_a2"]) / gout ** 2,
            lambda f: lp(f, det["pole_hz"]) * vdet_to_bb2(f)),
        "detector and sink, flicker": (
            lambda f: (md["flicker_1khz_a2"] + sink["flicker_1khz_a2"]) * 1e3 / f / gout ** 2,
            lambda f: lp(f, det["pole_hz"]) * vdet_to_bb2(f)),
        "Rg at the gate": (
            lambda f: 4 * kt * rg_ohm * abs(lp(f, gate_pole)) ** 2,
            lambda f: det["gain"] * lp(f, det["pole_hz"]) * vdet_to_bb2(f)),
        "stage 1, white": (
            lambda f: 2 * (pair1["white_a2"] + mirror1["white_a2"]) / pair1["gm_s"] ** 2,
            lambda f: noise_gain(one, f) * signal_gain(two, f)),
        "stage 1, flicker": (
            lambda f: ota(pair1, mirror1, f) - 2 * (pair1["white_a2"] + mirror1["white_a2"]) / pair1["gm_s"] ** 2,
            lambda f: noise_gain(one, f) * signal_gain(two, f)),
        "Rf1": (
            lambda f: 4 * kt / one["rf_ohm"],
            lambda f: transimpedance(one, f) * signal_gain(two, f)),
        "vref feed": (
            lambda f: 4 * kt * feed_ohm * abs(lp(f, feed_pole)) ** 2,
            lambda f: feed_to_bb2(one, two, f)),
        "stage 2": (
            lambda f: ota(pair2, mirror2, f),
            lambda f: noise_gain(two, f)),
        "Rf2": (
            lambda f: 4 * kt / two["rf_ohm"],
            lambda f: transimpedance(two, f)),
    }
    # Paths of the stage-1 terms to bb1 alone, for the check against a run of detector and stage 1
    to_bb1 = {"vref feed": lambda f: noise_gain(one, f)}
    return terms, to_bb1


def integrate_term(density, transfer, band):
    """∫ density |transfer|² df over the band, on a logarithmic variable."""
    low, high = band

    def integrand(u):
        f = math.exp(u)
        return density(f) * abs(transfer(f)) ** 2 * f

    edges = np.linspace(math.log(low), math.log(high), 9)
    total = 0.0
    for start, stop in zip(edges[:-1], edges[1:]):
        part, _ = integrate.quad(integrand, start, stop, limit=200, epsrel=1e-6)
        total += part
    return total


def noise_model(design, corner, tables, chain, band=BAND_HZ, until="bb2", threshold_s=None):
    """Every term's rms referred to vdet by the mid-band gain, and their sum, in V.

    With threshold_s, the noise is that of bb2 less vth, which follows bb2 with that time constant.
    """
    terms, to_bb1 = psd_functions(design, corner, tables, chain)
    if threshold_s:
        corner_hz = 1 / (2 * math.pi * threshold_s)
        terms = {name: (density, (lambda transfer: lambda f: transfer(f) * (1j * f / corner_hz)
                                  / (1 + 1j * f / corner_hz))(transfer))
                 for name, (density, transfer) in terms.items()}
    one, two = chain["stage1"], chain["stage2"]
    if until == "bb1":
        gain = one["gain"]
        chosen = {}
        for name in ("detector and sink, white", "detector and sink, flicker", "stage 1, white", "stage 1, flicker",
                     "Rf1", "vref feed"):
            density, transfer = terms[name]
            if name in to_bb1:
                chosen[name] = (density, to_bb1[name])
                continue
            # Stage 2's signal gain divided out again, so the term ends at bb1
            chosen[name] = (density, (lambda transfer: lambda f: transfer(f) / signal_gain(two, f))(transfer))
        terms = chosen
    else:
        gain = one["gain"] * two["gain"]
    referred = {name: math.sqrt(integrate_term(density, transfer, band)) / gain
                for name, (density, transfer) in terms.items()}
    referred["total"] = math.sqrt(sum(value ** 2 for value in referred.values()))
    return referred


def sensitivity_v(noise_v, kdet):
    """Gate amplitude whose step at vdet is 12 dB over the noise referred there."""
    return math.sqrt(SNR * noise_v / kdet)


# Chain response

def chain_response(chain, f):
    det, one, two = chain["detector"], chain["stage1"], chain["stage2"]
    return det["gain"] / (1 + 1j * f / det["pole_hz"]) * signal_gain(one, f) * signal_gain(two, f)


def band_edges(chain):
    """The chain's -3 dB frequencies below and above mid-band."""
    mid = math.sqrt(chain["stage1"]["hp_hz"] * chain["stage1"]["pole_hz"])
    peak = optimize.minimize_scalar(lambda u: -abs(chain_response(chain, math.exp(u))),
                                    bounds=(math.log(mid / 30), math.log(mid * 30)), method="bounded")
    top = abs(chain_response(chain, math.exp(peak.x)))

    def drop(u):
        return abs(chain_response(chain, math.exp(u))) - top / math.sqrt(2)

    low = math.exp(optimize.brentq(drop, math.log(1.0), peak.x))
    high = math.exp(optimize.brentq(drop, peak.x, math.log(1e9)))
    return low, high


def eye_opening(chain, bits=200, seed=7, points=50):
    """Least chip-centre level over the half swing of Manchester data through the chain's poles and corners."""
    det, one, two = chain["detector"], chain["stage1"], chain["stage2"]
    poles = [-2 * math.pi * value for value in (det["pole_hz"], one["pole_hz"], two["pole_hz"], one["hp_hz"],
                                                two["hp_hz"])]
    system = signal.ZerosPolesGain([0.0, 0.0], poles, 1.0)
    mid = math.sqrt(one["hp_hz"] * one["pole_hz"])
    scale = 1 / abs(signal.freqresp(system, [2 * math.pi * mid])[1][0])
    data = np.random.default_rng(seed).integers(0, 2, bits)
    chips = np.array([[1, -1] if bit else [-1, 1] for bit in data]).ravel()
    chip_s = 2e-6
    time = np.arange(len(chips) * points) * chip_s / points
    level = np.repeat(chips, points).astype(float)
    _, out, _ = signal.lsim(system, level * scale, time)
    centres = np.arange(len(chips)) * points + points // 2
    settled = centres[time[centres] > 40e-6]
    return float(np.min(out[settled] * level[settled]))


# Offsets

def pair_offset_sigma_v(design, stage, corner, tables, itail):
    """Input offset sigma of an OTA from the kit's threshold and current-factor mismatch."""
    parts = design["devices"]
    pair = operating_point(tables, parts[f"M{stage}P"], corner, itail / 2)
    mirror = operating_point(tables, parts[f"M{stage}N"], corner, itail / 2)

    def device(part, point):
        area = width(part) * part["l_um"]
        vt = MISMATCH_VT_V_UM[part["type"]] / math.sqrt(area)
        beta = MISMATCH_BETA_UM[part["type"]] / math.sqrt(area)
        return math.hypot(vt * point["gm_over_id"], beta)

    pair_current = device(parts[f"M{stage}P"], pair)
    mirror_current = device(parts[f"M{stage}N"], mirror)
    return math.sqrt(2) * math.hypot(pair_current, mirror_current) / pair["gm_over_id"]


# Limits

def check_limits(corners_figures):
    """Refuse a sizing that misses a limit it enforces: {corner: figures}."""
    problems = []
    for name, figures in corners_figures.items():
        gain = figures["stage1_gain"] * figures["stage2_gain"]
        if gain < CHAIN_GAIN_FLOOR:
            problems.append(f"{name}: chain gain {gain:.4g} is below {CHAIN_GAIN_FLOOR:g}")
        if figures["f3db_hz"] < F3DB_FLOOR_HZ:
            problems.append(f"{name}: -3 dB frequency {figures['f3db_hz']:.4g} Hz is below {F3DB_FLOOR_HZ:g} Hz")
        low, high = FHP_WINDOW_HZ
        if not low <= figures["fhp_hz"] <= high:
            problems.append(f"{name}: high-pass corner {figures['fhp_hz']:.4g} Hz lies outside {low:g} to {high:g} Hz")
        low, high = TAU_WINDOW_S
        if not low <= figures["tau_th_s"] <= high:
            problems.append(f"{name}: threshold time constant {figures['tau_th_s'] * 1e6:.4g} us lies outside "
                            f"{low * 1e6:g} to {high * 1e6:g} us")
        if figures["sensitivity_v"] > SENSITIVITY_LIMIT_V:
            problems.append(f"{name}: sensitivity {figures['sensitivity_v'] * 1e3:.4g} mV is above "
                            f"{SENSITIVITY_LIMIT_V * 1e3:g} mV")
        if figures["idd_a"] > IDD_LIMIT_A:
            problems.append(f"{name}: supply current {figures['idd_a'] * 1e6:.4g} uA is above {IDD_LIMIT_A * 1e6:g} uA")
    if problems:
        raise ChainError("; ".join(problems))


# The whole chain at every corner

def size_chain(design, corner_set, tables, rb_ohm, run_folder, label=""):
    """Every current and unit count of a design, and the model of each block at every corner."""
    scale, rscale = current_scale(rb_ohm, corner_set), resistance_scale(rb_ohm)
    itail2, rf2, ops2 = size_stage(design, 2, corner_set, tables, scale, rscale, run_folder, f"{label}stage2")
    itail1, rf1, ops1 = size_stage(design, 1, corner_set, tables, scale, rscale, run_folder, f"{label}stage1")
    idet, detector_values = size_detector(design, corner_set, tables, scale, run_folder, f"{label}detector")
    blocks = {}
    for name in CORNER_NAMES:
        corner = corner_set[name]
        blocks[name] = {
            "idet_a": idet * scale[name],
            "itail1_a": itail1 * scale[name],
            "itail2_a": itail2 * scale[name],
            "detector": detector_model(design, corner, tables, idet * scale[name], detector_values[name]),
            "stage1": stage_model(design, 1, corner, tables, itail1 * scale[name], ops1[name], rf1 * rscale[name]),
            "stage2": stage_model(design, 2, corner, tables, itail2 * scale[name], ops2[name], rf2 * rscale[name]),
            "feed_ohm": design["feed_tt_ohm"] * rscale[name],
            "rg_ohm": RG_TT_OHM * rscale[name],
            "cap_factor": MIM_AREA_F_PER_UM2[corner.cap] / MIM_AREA_F_PER_UM2["typ"],
            "ops": {"stage1": ops1[name], "stage2": ops2[name], "detector": detector_values[name]},
        }
    return {"scale": scale, "rscale": rscale, "idet_a": idet, "itail1_a": itail1, "itail2_a": itail2,
            "rf1_ohm": rf1, "rf2_ohm": rf2, "rf1_target_ohm": rf1, "rf2_target_ohm": rf2, "blocks": blocks,
            "label": label}


# Gain split, stage loads and poles

def split_poles(stage1_hz, equal_hz=POLE_TARGET_HZ):
    """The detector and stage-2 pole that, with stage 1 at stage1_hz, keep the -3 dB frequency of three
    equal poles at equal_hz."""
    edge = equal_hz * math.sqrt(2 ** (1 / 3) - 1)
    if not stage1_hz > edge:
        raise ChainError(f"a stage-1 pole of {stage1_hz:g} Hz lies at or below the band edge of {edge:.4g} Hz")
    first = 1 + (edge / stage1_hz) ** 2
    return edge / math.sqrt(math.sqrt(2 / first) - 1)


def point_design(base, stage1_gain, unit_um, stage1_pole_hz=POLE_TARGET_HZ):
    """base with a stage-1 gain target, the chain's floor left to stage 2, a stage-2 unit and a pole split."""
    design = copy.deepcopy(base)
    design["mim_units"]["stage2"] = {"w_um": unit_um, "l_um": unit_um}
    other = split_poles(stage1_pole_hz)
    design["targets"] = {"gain": {1: stage1_gain, 2: CHAIN_GAIN_FLOOR / stage1_gain},
                         "pole_hz": {"detector": other, 1: stage1_pole_hz, 2: other}}
    design["caps"]["Cin1"]["units"] = design["caps"]["Cin2"]["units"] = None
    return design


def plate_f(w_um, corner):
    return mim_unit_f({"w_um": w_um, "l_um": w_um}, corner)


PLATES = {"Cc": ("cc_f", "Rg at the gate"), "Cfeed": ("feed_f", "vref feed")}


def noise_rise(design, sized, corner_set, tables, term):
    """The largest over the corners of a term's rms over the rms of all other terms, at vdet."""
    worst = 0.0
    for name in CORNER_NAMES:
        noise = noise_model(design, corner_set[name], tables, sized["blocks"][name])
        rest = math.sqrt(max(noise["total"] ** 2 - noise[term] ** 2, 0.0))
        if not rest > 0:
            raise ChainError(f"{name}: {term} is the only noise term")
        worst = max(worst, noise[term] / rest)
    return worst


def size_plates(design, sized, corner_set, tables):
    """Cc and Cfeed, each the smallest square plate whose resistor raises the other noise by at most
    CAP_NOISE_RISE at every corner; each sizing moves the other's rest, so both run until neither moves."""
    allowed = math.sqrt((1 + CAP_NOISE_RISE) ** 2 - 1)
    tt = corner_set["tt"]
    low_um, high_um = PLATE_RANGE_UM
    steps = [low_um + index * PLATE_STEP_UM for index in range(int(round((high_um - low_um) / PLATE_STEP_UM)) + 1)]
    plates = design.setdefault("plates_um", {})
    for _ in range(6):
        before = dict(plates)
        for cap, (key, term) in PLATES.items():
            def fits(w_um):
                trial = {**design, key: plate_f(w_um, tt)}
                return noise_rise(trial, sized, corner_set, tables, term) <= allowed

            if not fits(steps[-1]):
                raise ChainError(f"{cap}: even a plate of {steps[-1]:g} um leaves {term} above "
                                 f"{CAP_NOISE_RISE:.0%} of the other noise")
            low, high = 0, len(steps) - 1
            while low < high:
                middle = (low + high) // 2
                if fits(steps[middle]):
                    high = middle
                else:
                    low = middle + 1
            plates[cap] = steps[low]
            design[key] = plate_f(steps[low], tt)
        if plates == before:
            return plates
    raise ChainError(f"Cc and Cfeed did not settle in 6 rounds: {plates}")


def size_point(design, corner_set, tables, rb_ohm, run_folder, label, kdet):
    """Size a design with the Rf targets, the other resistors as sized and its plates, and evaluate it."""
    sized = size_chain(design, corner_set, tables, rb_ohm, run_folder, label)
    use_sized_resistors(design, sized, corner_set, tables, resistor_figures())
    size_plates(design, sized, corner_set, tables)
    return sized, evaluate(design, sized, corner_set, tables, kdet)


def sweep_row(design, sized, figures):
    targets = design["targets"]
    return {
        "stage1_gain_target": targets["gain"][1],
        "stage2_gain_target": targets["gain"][2],
        "stage2_unit_um": design["mim_units"]["stage2"]["w_um"],
        "poles_ss_cold_mhz": {"detector": targets["pole_hz"]["detector"] / 1e6, "stage1": targets["pole_hz"][1] / 1e6,
                              "stage2": targets["pole_hz"][2] / 1e6},
        "idet_na": sized["idet_a"] * 1e9,
        "itail1_ua": sized["itail1_a"] * 1e6,
        "itail2_ua": sized["itail2_a"] * 1e6,
        "cin1_units": design["caps"]["Cin1"]["units"],
        "cin2_units": design["caps"]["Cin2"]["units"],
        "plates_um": dict(design["plates_um"]),
        "idd_ua": {name: figures[name]["idd_a"] * 1e6 for name in CORNER_NAMES},
        "sens_mv": {name: figures[name]["sensitivity_v"] * 1e3 for name in CORNER_NAMES},
        "f3db_khz": {name: figures[name]["f3db_hz"] / 1e3 for name in CORNER_NAMES},
        "gain": {name: figures[name]["stage1_gain"] * figures[name]["stage2_gain"] for name in CORNER_NAMES},
    }


def meets_margins(row):
    """Our sensitivity and bandwidth margins and the gain floor, at every corner."""
    return all(row["sens_mv"][name] <= SENSITIVITY_MARGIN_V * 1e3 and row["f3db_khz"][name] >= F3DB_FLOOR_HZ / 1e3
               and row["gain"][name] >= CHAIN_GAIN_FLOOR for name in CORNER_NAMES)


def ranked_points(rows):
    """Indices of the rows that meet our margins, least ff_hot supply first, the earlier row on a tie."""
    eligible = [index for index, row in enumerate(rows) if meets_margins(row)]
    if not eligible:
        raise ChainError(f"no point of the {len(rows)} meets {SENSITIVITY_MARGIN_V * 1e3:g} mV and "
                         f"{F3DB_FLOOR_HZ / 1e3:g} kHz at every corner")
    return sorted(eligible, key=lambda index: rows[index]["idd_ua"]["ff_hot"])


def best_point(rows):
    return ranked_points(rows)[0]


def sweep_chain(base, corner_set, tables, rb_ohm, run_folder, kdet):
    """The gain split and stage-2 unit at the equal poles, then the stage-1 pole at the best of them."""
    splits = []
    for gain in SWEEP_STAGE1_GAINS:
        for unit in SWEEP_CF2_UNITS_UM:
            design = point_design(base, gain, unit)
            sized, figures = size_point(design, corner_set, tables, rb_ohm, run_folder, f"sweep_g{gain:g}_u{unit:g}_",
                                        kdet)
            splits.append(sweep_row(design, sized, figures))
    split = splits[best_point(splits)]
    poles = []
    for pole in SWEEP_STAGE1_POLES_HZ:
        design = point_design(base, split["stage1_gain_target"], split["stage2_unit_um"], pole)
        sized, figures = size_point(design, corner_set, tables, rb_ohm, run_folder, f"sweep_p{pole / 1e6:g}_", kdet)
        poles.append(sweep_row(design, sized, figures))
    return {"splits": splits, "split": best_point(splits), "poles": poles, "ranked": ranked_points(poles),
            "designs": [point_design(base, split["stage1_gain_target"], split["stage2_unit_um"], pole)
                        for pole in SWEEP_STAGE1_POLES_HZ]}


def read_figures(path, pick):
    """pick(data) from a sizing file of a later block, its refusal turned into a ChainError."""
    try:
        return pick(json.loads(Path(path).read_text()))
    except (OSError, ValueError, KeyError, TypeError, IndexError) as error:
        raise ChainError(f"{path} cannot be read: {error}") from None


@functools.cache
def block_figures(folder=DATA_FOLDER):
    """Per corner, from the sizing of Rth, the power-up sequence and the whole front end's power-up run."""
    folder = Path(folder)
    rth = read_figures(folder / "rth.json", lambda data: {
        name: {"tau_s": float(data["corners"][name]["tau_us"]) * 1e-6,
               "supply_a": float(data["corners"][name]["supply_a"]),
               "offset_pct": float(data["corners"][name]["vth_offset_pct"]),
               "bb2_load_f": float(data["corners"][name]["bb2_load_f"])} for name in CORNER_NAMES})
    powerup = read_figures(folder / "powerup.json", lambda data: {
        name: (float(data["corners"][name]["timer_after_na"]) + float(data["corners"][name]["buffers_after_na"]))
        * 1e-9 for name in CORNER_NAMES})
    frontend = read_figures(folder / "frontend.json", lambda data: {
        name: {"last_release_us": float(data["corners"][name]["release_us"][-1]),
               "idd_a": float(data["corners"][name]["idd_a"]),
               "drift_worst_mv": float(data["corners"][name]["drift_worst_mv"])} for name in CORNER_NAMES})
    rth_sigma = read_figures(folder / "rth.json", lambda data: float(data["mismatch"]["sigma_mv"]) * 1e-3)
    cth = read_figures(folder / "rth.json", lambda data: (str(data["sizes"]["cth"]["unit"]),
                                                          int(data["sizes"]["cth"]["count"])))
    timer = read_figures(folder / "powerup.json", lambda data: (
        {key: float(data["sizes"]["timer"]["ramp_unit"][key]) for key in ("w_um", "l_um")},
        [int(count) for count in data["sizes"]["timer"]["ramp_units_u40"]]))
    return {"rth": rth, "rth_sigma_v": rth_sigma, "powerup_static_a": powerup, "frontend": frontend,
            "cth": cth, "timer": timer}


def stale_high_pass(design, figures, tt, targets=None):
    """The Rf whose resistor sizing was run with another Cf than the design's, or lies more than
    STALE_RF_RATIO from its target at tt."""
    found = []
    for stage in (1, 2):
        other_cf = abs(figures["capacitors_f"].get(f"Cf{stage}", 0.0) / cap_f(design, f"Cf{stage}", tt) - 1) > 1e-3
        off = targets is not None and abs(figures["ohm"]["tt"][f"Rf{stage}"] / targets[stage - 1] - 1) > STALE_RF_RATIO
        if other_cf or off:
            found.append(f"Rf{stage}")
    return found


def use_sized_resistors(design, sized, corner_set, tables, figures, targets=("Rf1", "Rf2")):
    """Put the sized controlled resistors in place of the targets that the stages were sized with,
    except those named in targets, which keep their target value scaled as RB.

    Only the high-pass corners and the noise terms change. The stage ops were run with the targets,
    which moves their DC levels by the gate current over the difference, well under a millivolt.
    """
    for name in CORNER_NAMES:
        corner, block, ohm = corner_set[name], sized["blocks"][name], figures["ohm"][name]
        for stage in (1, 2):
            key = f"Rf{stage}"
            rf = sized[f"rf{stage}_target_ohm"] * sized["rscale"][name] if key in targets else ohm[key]
            block[f"stage{stage}"] = stage_model(design, stage, corner, tables, block[f"itail{stage}_a"],
                                                 block["ops"][f"stage{stage}"], rf)
        block["feed_ohm"], block["rg_ohm"] = ohm["Rfeed"], ohm["Rg"]
    for stage in (1, 2):
        key = f"Rf{stage}"
        sized[f"rf{stage}_ohm"] = sized[f"rf{stage}_target_ohm"] if key in targets else figures["ohm"]["tt"][key]
    sized["rf_from_targets"] = sorted(targets)
    sized["resistors"] = figures
    sized["later"] = block_figures()
    return sized


def supply_rows(sized, corner):
    """Supply current of every block at a corner, in A; names ending in (estimate) are not sized here."""
    scale = sized["scale"][corner]
    if "later" in sized:
        later = sized["later"]
        rows = {"controlled-resistor replicas": sized["resistors"]["supply_a"][corner],
                "Rth drive": later["rth"][corner]["supply_a"],
                "power-up timer and buffers after the last release": later["powerup_static_a"][corner]}
    else:
        rows = {f"{name} (estimate)": value * scale for name, value in PLAN_ESTIMATES_A.items()}
    rows = {"bias core with vref and vbd replicas": bias_supply_a()[corner],
            "detector": sized["idet_a"] * scale,
            "stage 1": sized["itail1_a"] * scale,
            "stage 2": sized["itail2_a"] * scale,
            "slicer": slicer_figures()["current_a"][corner],
            **rows}
    rows["total"] = sum(rows.values())
    return rows


def headroom(design, stage, corner, tables, block):
    """Room of the stage output above its mirror's and below its pair's saturation, in V."""
    op = block["ops"][f"stage{stage}"]
    itail = block[f"itail{stage}_a"]
    ut = corner.thermal_voltage
    pair = block[f"stage{stage}"]["pair"]
    mirror = operating_point(tables, design["devices"][f"M{stage}N"], corner.name, itail / 2)
    tail = operating_point(tables, design["devices"][f"M{stage}T"], corner.name, itail)

    def saturation(point):
        return max(4 * ut, 2 * point["v0_v"])

    return {"up_v": op["vtail_v"] - saturation(pair) - op["vout_v"],
            "down_v": op["vout_v"] - saturation(mirror),
            "tail_v": corner.vdd - op["vtail_v"] - saturation(tail),
            "vout_v": op["vout_v"]}


def evaluate(design, sized, corner_set, tables, kdet):
    """Figures of every corner: poles, gains, corners of the band, noise, sensitivity, margin and supply."""
    slicer_sigma = slicer_figures()["sigma_v"]
    result = {}
    for name in CORNER_NAMES:
        corner, block = corner_set[name], sized["blocks"][name]
        chain = block
        low, high = band_edges(chain)
        noise = noise_model(design, corner, tables, chain)
        if "later" in sized:
            tau = sized["later"]["rth"][name]["tau_s"]
        else:
            tau = TAU_TH_TT_S * sized["rscale"][name] * block["cap_factor"]
        full = noise_model(design, corner, tables, chain, band=FULL_BAND_HZ, threshold_s=tau)["total"]
        gain = block["stage1"]["gain"] * block["stage2"]["gain"]
        sensitivity = sensitivity_v(noise["total"], kdet[name])
        half_swing = 2 * kdet[name] * sensitivity ** 2 * gain
        eye = eye_opening(chain)
        if "later" in sized:
            # The Gm-C Rth offsets vth by its own mismatch, which adds to the slicer's in quadrature
            rth = sized["later"]["rth"][name]
            sigma = math.hypot(slicer_sigma, sized["later"]["rth_sigma_v"])
            mean_error = rth["offset_pct"] / 100
        else:
            sigma, mean_error = slicer_sigma, RTH_MEAN_ERROR
        slicer_share = 3 * sigma + slicer_figures()["shift_v"][name]
        margin = eye - (NOISE_PEAK_SIGMAS * full * gain + slicer_share) / half_swing - mean_error
        supply = supply_rows(sized, name)
        result[name] = {
            "detector_pole_hz": block["detector"]["pole_hz"],
            "stage1_pole_hz": block["stage1"]["pole_hz"],
            "stage2_pole_hz": block["stage2"]["pole_hz"],
            "stage1_gain": block["stage1"]["gain"],
            "stage2_gain": block["stage2"]["gain"],
            "stage1_load_f": block["stage1"]["load_f"],
            "stage2_load_f": block["stage2"]["load_f"],
            "stage1_hp_hz": block["stage1"]["hp_hz"],
            "stage2_hp_hz": block["stage2"]["hp_hz"],
            "f3db_hz": high,
            "fhp_hz": low,
            "noise_v": noise,
            "decision_noise_bb2_v": full * gain,
            "kdet": kdet[name],
            "sensitivity_v": sensitivity,
            "half_swing_bb2_v": half_swing,
            "eye": eye,
            "slicer_offset_3sigma_v": 3 * slicer_sigma,
            "threshold_offset_3sigma_v": 3 * sigma,
            "rth_mean_error": mean_error,
            "slicer_trip_shift_v": slicer_figures()["shift_v"][name],
            "margin": margin,
            "tau_th_s": tau,
            "supply_a": supply,
            "idd_a": supply["total"],
            "offset_3sigma_bb1_v": 3 * pair_offset_sigma_v(design, 1, name, tables, block["itail1_a"]),
            "offset_3sigma_bb2_v": 3 * pair_offset_sigma_v(design, 2, name, tables, block["itail2_a"]),
            "dc_shift_bb1_v": block["ops"]["stage1"]["vout_v"] - design["vref_v"],
            "dc_shift_bb2_v": block["ops"]["stage2"]["vout_v"] - design["vref_v"],
            "headroom_stage1": headroom(design, 1, corner, tables, block),
            "headroom_stage2": headroom(design, 2, corner, tables, block),
            "detector_inversion": block["detector"]["md"]["inversion"],
            "stage1_pair_inversion": block["stage1"]["pair"]["inversion"],
            "stage2_pair_inversion": block["stage2"]["pair"]["inversion"],
            "rf1_ohm": block["stage1"]["rf_ohm"],
            "rf2_ohm": block["stage2"]["rf_ohm"],
            "feed_ohm": block["feed_ohm"],
            "rg_ohm": block["rg_ohm"],
            "vdet_v": block["ops"]["detector"]["vdet_v"],
            "detector_gate_current_a": block["detector"]["ig_a"],
        }
    return result


def noise_check(design, sized, corner_set, tables, run_folder):
    """The noise of detector and stage 1 at tt, model against .noise, each referred to vdet."""
    corner, block = corner_set["tt"], sized["blocks"]["tt"]
    stage1_values = stage_values(design, 1, "tt", tables, block["itail1_a"], block["stage1"]["rf_ohm"],
                                 block["feed_ohm"])
    values = {**stage1_values, "idet_a": block["idet_a"], "itail_a": block["itail1_a"],
              "vdet_load_f": WIRING_F, "sink_gate_v": sink_gate_v(design, "tt", block["idet_a"], tables)}
    folder = Path(run_folder) / "noise_tt"
    simulated = run(folder, noise_deck(corner, design, values), NOISE)
    check_current({"id_a": simulated["idet_a"]}, block["idet_a"], str(folder))
    model = noise_model(design, corner, tables, block, until="bb1")
    return {"run": "build/chain/noise_tt",
            "simulated_v": simulated["noise_v"] / simulated["gain_mid"],
            "simulated_gain": simulated["gain_mid"],
            "model_v": model["total"],
            "model_gain": block["stage1"]["gain"],
            "model_terms_v": model}


# Review case Z1: the ways out, each sized the same way

def variants(design):
    """(name, design) of the options for case Z1; the first is the one taken."""
    found = [("Cf1 40 fF, stage 1 at its gain floor (taken)", copy.deepcopy(design))]
    plan = copy.deepcopy(design)
    plan["mim_units"]["u40"] = {"w_um": 8.1, "l_um": 8.1}
    found.append(("Cf1 100 fF, as planned, with the current the poles need", plan))
    small = copy.deepcopy(design)
    small["mim_units"]["u40"] = {"w_um": 4.42, "l_um": 4.42}
    found.append(("Cf1 30 fF", small))
    stage2 = copy.deepcopy(design)
    stage2["mim_units"]["stage2"] = {"w_um": 5.11, "l_um": 5.11}
    found.append(("Cf2 40 fF units in stage 2", stage2))
    cascode = copy.deepcopy(design)
    cascode["devices"]["M1C"] = {"type": "sg13_lv_nmos", "w_um": 1.0, "l_um": 0.5, "fingers": 2, "units": 1}
    found.append(("cascoded stage-1 mirror", cascode))
    return found


def option_row(name, design, sized, figures, tt):
    mim = sum(cap_f(design, cap, tt) for cap in ("Cin1", "Cf1", "Cin2", "Cf2"))
    cf1 = cap_f(design, "Cf1", tt)
    return {
        "option": name,
        "cf1_ff": cf1 * 1e15,
        "cin1_pf": cap_f(design, "Cin1", tt) * 1e12,
        "idet_na": sized["idet_a"] * 1e9,
        "itail1_ua": sized["itail1_a"] * 1e6,
        "itail2_ua": sized["itail2_a"] * 1e6,
        "idd_tt_ua": figures["tt"]["idd_a"] * 1e6,
        "idd_ff_hot_ua": figures["ff_hot"]["idd_a"] * 1e6,
        "signal_mim_pf": mim * 1e12,
        "release_step_bb1_mv": RELEASE_STEP_V_AT_100F * 100e-15 / cf1 * 1e3,
        "sens_tt_mv": figures["tt"]["sensitivity_v"] * 1e3,
        "sens_worst_mv": max(figures[name_]["sensitivity_v"] for name_ in CORNER_NAMES) * 1e3,
        "gain1_range": [min(figures[c]["stage1_gain"] for c in CORNER_NAMES),
                        max(figures[c]["stage1_gain"] for c in CORNER_NAMES)],
    }

# Runs, the JSON file and the documentation tables

RATIO_PLATES = {"Cin1": ("vdet", "inn1"), "Cf1": ("bb1", "inn1"), "Cin2": ("bb1", "inn2"), "Cf2": ("bb2", "inn2")}
PLATE_NETS = {"Cc": ("gate", "rf"), "Cfeed": ("pos", "vss")}


def capacitor_list(design, later, tt):
    """Every MIM capacitor of the front end: its units, plates (top first, as cap_cmim takes them),
    footprint and the step that sized it. Units in parallel share their plates, and the units of a
    ratio have a Metal5 plate each."""
    caps = {}
    for name, plates in RATIO_PLATES.items():
        cap = design["caps"][name]
        unit = design["mim_units"][cap["unit"]]
        caps[name] = {"unit": cap["unit"], "units": cap["units"], "w_um": unit["w_um"], "l_um": unit["l_um"],
                      "c_tt_f": cap_f(design, name, tt), "plates": list(plates),
                      "footprint_um2": mim.array_um2(unit["w_um"], unit["l_um"], cap["units"]),
                      "sized_by": "sizing.chain, gain split and stage loads"}
    for name, plates in PLATE_NETS.items():
        side = design["plates_um"][name]
        caps[name] = {"units": 1, "w_um": side, "l_um": side, "c_tt_f": plate_f(side, tt), "plates": list(plates),
                      "footprint_um2": mim.block_um2(side, side, 1),
                      "sized_by": f"sizing.chain, noise of {PLATES[name][1]}"}

    def parallel(name, unit, units, plates, sized_by):
        caps[name] = {"units": units, "w_um": unit["w_um"], "l_um": unit["l_um"],
                      "c_tt_f": units * mim_unit_f(unit, tt), "plates": list(plates),
                      "footprint_um2": mim.block_um2(unit["w_um"], unit["l_um"], units), "sized_by": sized_by}

    unit_name, count = later["cth"]
    parallel("Cth", design["mim_units"][unit_name], count, ("vth", "vss"), "sizing.rth, time constant")
    side_w, side_l = slicer.DECOUPLING_UM
    decoupling = {"w_um": float(side_w), "l_um": float(side_l)}
    parallel("Cbp", decoupling, 1, ("vdd", "vbp"), "sizing.slicer, kick of vbp")
    parallel("Cbn", decoupling, 1, ("vbn", "vss"), "sizing.slicer, kick of vbn")
    ramp, counts = later["timer"]
    for stage, units in enumerate(counts, start=1):
        parallel(f"Ct{stage}", ramp, units, (f"ramp{stage}", "vss"), "sizing.powerup, release times")
    return caps


def rb_runs(corner_set, run_folder):
    jobs = [(Path(run_folder) / f"rb_{name}", rb_deck(corner_set[name]), ("rb_ohm",)) for name in CORNER_NAMES]
    return {name: values["rb_ohm"] for name, values in zip(CORNER_NAMES, run_all(jobs))}


def design_chain(run_folder=BUILD, tables_folder=DATA, options=True):
    corner_set = corners()
    tables = device_tables(tables_folder)
    rb_ohm = rb_runs(corner_set, run_folder)
    study = detector.read_csv()
    study_kdet = {name: study["follower", name]["kdet"] for name in CORNER_NAMES}
    sweep = sweep_chain(DESIGN, corner_set, tables, rb_ohm, run_folder, study_kdet)

    # The best point again with its sized resistors and with kdet simulated at its own detector current
    # and load; should that miss a margin, the next point in order of supply is taken
    designs = sweep.pop("designs")
    for tried, index in enumerate(sweep["ranked"][:MOST_FINAL_TRIES], start=1):
        design = designs[index]
        sized = size_chain(design, corner_set, tables, rb_ohm, run_folder)
        stale = stale_high_pass(design, resistor_figures(), corner_set["tt"],
                                (sized["rf1_target_ohm"], sized["rf2_target_ohm"]))
        if stale:
            print(f"{COMMAND}: {', '.join(stale)} sized for another Cf or target, so their targets are used; run the "
                  "resistor sizing and this step again", file=sys.stderr)
        use_sized_resistors(design, sized, corner_set, tables, resistor_figures(), targets=stale)
        size_plates(design, sized, corner_set, tables)
        kdet = kdet_runs(design, corner_set, tables, sized["scale"], sized["idet_a"], run_folder)
        figures = evaluate(design, sized, corner_set, tables, {name: kdet[name]["kdet"] for name in CORNER_NAMES})
        final = sweep_row(design, sized, figures)
        if meets_margins(final):
            break
        print(f"{COMMAND}: point {index} of the pole sweep misses a margin once sized, so the next is taken",
              file=sys.stderr)
    else:
        raise ChainError(f"none of the {tried} best points of the pole sweep meets our margins once sized")
    sweep["pole"], sweep["final"] = index, final
    check_limits(figures)
    check = noise_check(design, sized, corner_set, tables, run_folder)
    rows = []
    if options:
        for index, (name, variant) in enumerate(variants(DESIGN)):
            trial = size_chain(variant, corner_set, tables, rb_ohm, run_folder, f"option{index}_")
            rows.append(option_row(name, variant, trial, evaluate(variant, trial, corner_set, tables, study_kdet),
                                   corner_set["tt"]))
    return result_json(design, sized, figures, kdet, check, rows, rb_ohm, corner_set, run_folder, sweep)


def result_json(design, sized, figures, kdet, check, options, rb_ohm, corner_set, run_folder, sweep):
    tt = corner_set["tt"]
    folder = Path(run_folder).resolve()
    try:
        shown = folder.relative_to(ROOT).as_posix()
    except ValueError:
        shown = folder.as_posix()
    devices = {}
    currents = {"MD": sized["idet_a"], "MS": sized["idet_a"], "M1P": sized["itail1_a"] / 2,
                "M1N": sized["itail1_a"] / 2, "M1T": sized["itail1_a"], "M2P": sized["itail2_a"] / 2,
                "M2N": sized["itail2_a"] / 2, "M2T": sized["itail2_a"]}
    roles = {"MD": "detector, source follower", "MS": "detector sink", "M1P": "stage 1 input pair, each side",
             "M1N": "stage 1 mirror load, each side", "M1T": "stage 1 tail", "M2P": "stage 2 input pair, each side",
             "M2N": "stage 2 mirror load, each side", "M2T": "stage 2 tail"}
    for name, part in design["devices"].items():
        devices[name] = {**part, "w_total_um": width(part), "role": roles[name], "current_tt_a": currents[name]}
    caps = capacitor_list(design, sized["later"], tt)
    block = sized["blocks"]["tt"]
    resistors = {
        "Rf1": sized["rf1_ohm"], "Rf2": sized["rf2_ohm"], "Rfeed": block["feed_ohm"],
        "Rth": TAU_TH_TT_S / design["cth_f"], "Rg": block["rg_ohm"],
    }
    return rounded({
        "generated_by": f"{COMMAND} --run {shown}",
        "note": "Generated by the sizing code; every figure named as an estimate was not simulated.",
        "vdd_v": {name: corner_set[name].vdd for name in CORNER_NAMES},
        "rb_ohm": rb_ohm,
        "current_scale": sized["scale"],
        "resistance_scale": sized["rscale"],
        "vref_v": design["vref_v"],
        "vbd_v": design["vbd_v"],
        "devices": devices,
        "mim_units": {name: {**unit, "c_tt_f": mim_unit_f(unit, tt)} for name, unit in design["mim_units"].items()},
        "caps": caps,
        "mim_total": {"c_tt_f": sum(cap["c_tt_f"] for cap in caps.values()),
                      "footprint_um2": sum(cap["footprint_um2"] for cap in caps.values())},
        "targets": {"gain": {"stage1": design["targets"]["gain"][1], "stage2": design["targets"]["gain"][2]},
                    "pole_ss_cold_hz": {"detector": design["targets"]["pole_hz"]["detector"],
                                        "stage1": design["targets"]["pole_hz"][1],
                                        "stage2": design["targets"]["pole_hz"][2]}},
        "sweep": sweep,
        "resistors_tt_ohm": resistors,
        "rf_target_tt_ohm": {"Rf1": sized["rf1_target_ohm"], "Rf2": sized["rf2_target_ohm"]},
        "rf_from_targets": sized["rf_from_targets"],
        "currents_tt_a": {"detector": sized["idet_a"], "stage1_tail": sized["itail1_a"],
                          "stage2_tail": sized["itail2_a"]},
        "estimates": {
            **{f"{name} supply at tt, options of case Z1 only (A)": value
               for name, value in PLAN_ESTIMATES_A.items()},
            "wiring_per_node_f": WIRING_F, "controlled_resistor_end_f": RF_END_F, "rth_node_f": RTH_NODE_F,
            "rg_tt_ohm": RG_TT_OHM, "noise_peak_sigmas": NOISE_PEAK_SIGMAS,
            "rth_mean_error_options_only": RTH_MEAN_ERROR, "release_step_v_at_100f": RELEASE_STEP_V_AT_100F,
        },
        "corners": {name: {
            "idd_ua": sized["later"]["frontend"][name]["idd_a"] * 1e6,
            "vrf_sens_mv": figures[name]["sensitivity_v"] * 1e3,
            "f3db_khz": figures[name]["f3db_hz"] / 1e3,
            "fhp_khz": figures[name]["fhp_hz"] / 1e3,
            "tau_th_us": figures[name]["tau_th_s"] * 1e6,
            "idd_model_ua": figures[name]["idd_a"] * 1e6,
            "vth_offset_pct": sized["later"]["rth"][name]["offset_pct"],
            "feed_shift_mv": abs(sized["resistors"]["shift_v"][name]["Rfeed"]) * 1e3,
            "release_us": sized["later"]["frontend"][name]["last_release_us"],
        } for name in CORNER_NAMES},
        "figures": figures,
        "simulated": {name: {
            "kdet": kdet[name]["kdet"], "kdet_5mv": kdet[name]["kdet_5mv"], "kdet_run": kdet[name]["run"],
            "detector_ac_pole_hz": sized["blocks"][name]["ops"]["detector"]["f_high_hz"],
            "stage1_ac_pole_hz": sized["blocks"][name]["ops"]["stage1"]["f_high_hz"],
            "stage1_ac_gain": sized["blocks"][name]["ops"]["stage1"]["gain_mid"],
            "stage2_ac_pole_hz": sized["blocks"][name]["ops"]["stage2"]["f_high_hz"],
            "stage2_ac_gain": sized["blocks"][name]["ops"]["stage2"]["gain_mid"],
            "runs": [f"build/chain/detector_{name}", f"build/chain/stage1_{name}", f"build/chain/stage2_{name}"],
        } for name in CORNER_NAMES},
        "noise_check_tt": check,
        "options_z1": options,
    })


def list_table(caption, header, rows, widths=None):
    lines = [f".. list-table:: {caption}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width_) for width_ in widths)}")
    lines.append("")
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def per_corner(figures, key, style, factor=1.0):
    return [style.format(figures[name][key] * factor) for name in CORNER_NAMES]


def tables_rst(result):
    """The list-tables of the Signal chain section, from the JSON alone."""
    figures, simulated = result["figures"], result["simulated"]
    corner_heads = ["figure", *CORNER_NAMES]
    out = [f".. Generated by {COMMAND} from sizing/wur_fe.json ({result['generated_by']}). Do not edit.", ""]

    out.append(".. part: bias")
    out.append("")
    out += list_table("Bias law, runs build/chain/rb_<corner>", corner_heads, [
        ["RB, 27 rppd segments of 0.5/25 um (kOhm)", *[f"{result['rb_ohm'][name] / 1e3:.1f}" for name in CORNER_NAMES]],
        ["every bias current over its tt value", *[f"{result['current_scale'][name]:.3f}" for name in CORNER_NAMES]],
        ["every controlled resistor over its tt value", *[f"{result['resistance_scale'][name]:.3f}"
                                                         for name in CORNER_NAMES]],
    ])

    rows = []
    for name, part in result["devices"].items():
        rows.append([f"``{name}``", part["role"], part["type"].removeprefix("sg13_lv_"),
                     f"{part['w_total_um']:g} / {part['l_um']:g}", f"{part['fingers']} x {part['units']}",
                     f"{part['current_tt_a'] * 1e9:.0f}"])
    out.append(".. part: devices")
    out.append("")
    out += list_table("Devices, tt current", ["device", "role", "type", "W / L (um)", "fingers x units", "Id (nA)"],
                      rows, widths=[8, 34, 8, 16, 16, 10])

    rows = []
    for name, cap in result["caps"].items():
        made = f"{cap['units']} x {cap['w_um']:g} by {cap['l_um']:g} um"
        rows.append([name, f"``{cap['plates'][0]}``, ``{cap['plates'][1]}``", made, f"{cap['c_tt_f'] * 1e15:.1f}",
                     f"{cap['footprint_um2']:.0f}", cap["sized_by"]])
    total = result["mim_total"]
    rows.append(["**total**", "", "", f"{total['c_tt_f'] * 1e15:.0f}", f"{total['footprint_um2']:.0f}", ""])
    ohms = result["resistors_tt_ohm"]
    out.append(".. part: capacitors")
    out.append("")
    out += list_table("Capacitors (MIM) at tt, plates top first, footprint with MIM.b, MIM.c and the Metal5 space",
                      ["capacitor", "plates", "made of", "C (fF)", "footprint (um2)", "sized by"], rows,
                      widths=[10, 18, 20, 10, 12, 30])
    out.append(".. part: resistors")
    out.append("")
    out += list_table("Controlled resistors at tt, as sized (Rth a target)", ["resistor", "R (MOhm)", "sets"], [
        ["Rf1", f"{ohms['Rf1'] / 1e6:.0f}", "stage 1 high-pass with Cf1"],
        ["Rf2", f"{ohms['Rf2'] / 1e6:.0f}", "stage 2 high-pass with Cf2"],
        ["Rfeed", f"{ohms['Rfeed'] / 1e6:.0f}", "vref feed corner of both stages with Cfeed"],
        ["Rth (target)", f"{ohms['Rth'] / 1e6:.0f}", "threshold time constant with Cth"],
        ["Rg", f"{ohms['Rg'] / 1e6:.0f}", "detector gate bias with Cc"],
    ])

    def sim(key, style, factor=1.0):
        return [style.format(simulated[name][key] * factor) for name in CORNER_NAMES]

    out.append(".. part: poles")
    out.append("")
    out += list_table("Poles and gains, model and the AC run of each block alone (build/chain/detector_<corner>, "
                      "stage1_<corner>, stage2_<corner>)", corner_heads, [
        ["detector pole, model (MHz)", *per_corner(figures, "detector_pole_hz", "{:.3f}", 1e-6)],
        ["detector pole, AC run (MHz)", *sim("detector_ac_pole_hz", "{:.3f}", 1e-6)],
        ["stage 1 pole, model (MHz)", *per_corner(figures, "stage1_pole_hz", "{:.3f}", 1e-6)],
        ["stage 1 pole, AC run (MHz)", *sim("stage1_ac_pole_hz", "{:.3f}", 1e-6)],
        ["stage 2 pole, model (MHz)", *per_corner(figures, "stage2_pole_hz", "{:.3f}", 1e-6)],
        ["stage 2 pole, AC run (MHz)", *sim("stage2_ac_pole_hz", "{:.3f}", 1e-6)],
        ["stage 1 gain, model", *per_corner(figures, "stage1_gain", "{:.2f}")],
        ["stage 1 gain, AC run at 50 kHz", *sim("stage1_ac_gain", "{:.2f}")],
        ["stage 2 gain, model", *per_corner(figures, "stage2_gain", "{:.2f}")],
        ["stage 2 gain, AC run at 50 kHz", *sim("stage2_ac_gain", "{:.2f}")],
        ["stage loads C_L, model (fF)", *[f"{figures[name]['stage1_load_f'] * 1e15:.0f}, "
                                          f"{figures[name]['stage2_load_f'] * 1e15:.0f}" for name in CORNER_NAMES]],
        ["stage high-pass corners, model (kHz)",
         *[f"{figures[name]['stage1_hp_hz'] / 1e3:.2f}, {figures[name]['stage2_hp_hz'] / 1e3:.2f}"
           for name in CORNER_NAMES]],
        ["chain high-pass corner, model (kHz)", *per_corner(figures, "fhp_hz", "{:.2f}", 1e-3)],
        ["chain -3 dB frequency, model (kHz)", *per_corner(figures, "f3db_hz", "{:.0f}", 1e-3)],
    ])

    terms = list(figures["tt"]["noise_v"])
    rows = [[term if term != "total" else "**total**", *[f"{figures[name]['noise_v'][term] * 1e6:.1f}"
                                                         for name in CORNER_NAMES]] for term in terms]
    rows += [
        ["kdet, run build/chain/kdet_<corner> (1/V)", *per_corner(figures, "kdet", "{:.2f}")],
        ["**gate amplitude for 12 dB SNR (mV)**", *per_corner(figures, "sensitivity_v", "{:.2f}", 1e3)],
        [f"room to our {SENSITIVITY_MARGIN_V * 1e3:g} mV",
         *[f"{(SENSITIVITY_MARGIN_V - figures[name]['sensitivity_v']) * 1e3:.2f}" for name in CORNER_NAMES]],
    ]
    out.append(".. part: noise")
    out.append("")
    out += list_table("Noise referred to vdet, 10 Hz to 500 kHz (uV rms), and the sensitivity", corner_heads, rows)

    supply = list(figures["tt"]["supply_a"])
    rows = [[row if row != "total" else "**total**", *[f"{figures[name]['supply_a'][row] * 1e6:.3f}"
                                                       for name in CORNER_NAMES]] for row in supply]
    out.append(".. part: supply")
    out.append("")
    totals = [figures[name]["supply_a"]["total"] for name in CORNER_NAMES]
    rows += [[f"room to our {IDD_MARGIN_A * 1e6:g} uA", *[f"{(IDD_MARGIN_A - total) * 1e6:.3f}" for total in totals]],
             [f"room to the {IDD_LIMIT_A * 1e6:g} uA limit",
              *[f"{(IDD_LIMIT_A - total) * 1e6:.3f}" for total in totals]],
             [f"room to the {IDD_STRETCH_A * 1e6:g} uA stretch row", *[f"{(IDD_STRETCH_A - total) * 1e6:.3f}"
                                                                      for total in totals]]]
    out += list_table("Supply current at vdd = 1.2 V (uA)", corner_heads, rows)

    out.append(".. part: corners")
    out.append("")
    keys = result["corners"]
    out += list_table("Corner figures of sizing/wur_fe.json", corner_heads, [
        ["supply current, whole front end after power-up (uA)", *[f"{keys[name]['idd_ua']:.3f}" for name in CORNER_NAMES]],
        ["supply current, sum of the blocks (uA)", *[f"{keys[name]['idd_model_ua']:.3f}" for name in CORNER_NAMES]],
        ["sensitivity (mV)", *[f"{keys[name]['vrf_sens_mv']:.2f}" for name in CORNER_NAMES]],
        ["-3 dB frequency (kHz)", *[f"{keys[name]['f3db_khz']:.0f}" for name in CORNER_NAMES]],
        ["high-pass corner (kHz)", *[f"{keys[name]['fhp_khz']:.2f}" for name in CORNER_NAMES]],
        ["threshold time constant (us)", *[f"{keys[name]['tau_th_us']:.1f}" for name in CORNER_NAMES]],
        ["settled mean of vth, worst amplitude (% of the half swing)",
         *[f"{keys[name]['vth_offset_pct']:.2f}" for name in CORNER_NAMES]],
        ["worst feed node shift (mV)", *[f"{keys[name]['feed_shift_mv']:.2f}" for name in CORNER_NAMES]],
        ["last release after vdd at 90% (us)", *[f"{keys[name]['release_us']:.2f}" for name in CORNER_NAMES]],
    ])

    out.append(".. part: margin")
    out.append("")
    out += list_table("Threshold and the decode margin at twice the sensitivity", corner_heads, [
        ["threshold time constant, Rth sizing (us)", *per_corner(figures, "tau_th_s", "{:.1f}", 1e6)],
        ["half swing at bb2 (mV)", *per_corner(figures, "half_swing_bb2_v", "{:.1f}", 1e3)],
        ["least chip-centre level, no noise (of the half swing)", *per_corner(figures, "eye", "{:.3f}")],
        ["noise of bb2 less vth, full band (mV rms)", *per_corner(figures, "decision_noise_bb2_v", "{:.2f}", 1e3)],
        ["slicer offset, 3 sigma (mV)", *per_corner(figures, "slicer_offset_3sigma_v", "{:.1f}", 1e3)],
        ["slicer and Rth offset together, 3 sigma (mV)",
         *per_corner(figures, "threshold_offset_3sigma_v", "{:.1f}", 1e3)],
        ["settled mean of vth, worst case of the Rth sizing (of the half swing)",
         *per_corner(figures, "rth_mean_error", "{:.3f}")],
        ["slicer trip point shift (mV)", *per_corner(figures, "slicer_trip_shift_v", "{:.1f}", 1e3)],
        ["**worst chip margin, estimate**", *per_corner(figures, "margin", "{:.2f}")],
        [f"room to the {MARGIN_FLOOR:g} of the decode row", *[f"{figures[name]['margin'] - MARGIN_FLOOR:.2f}"
                                                               for name in CORNER_NAMES]],
        ["stage 1 offset at bb1, 3 sigma (mV)", *per_corner(figures, "offset_3sigma_bb1_v", "{:.1f}", 1e3)],
        ["stage 2 offset at bb2, 3 sigma (mV)", *per_corner(figures, "offset_3sigma_bb2_v", "{:.1f}", 1e3)],
        ["DC level of bb1 less vref, op run (mV)", *per_corner(figures, "dc_shift_bb1_v", "{:.1f}", 1e3)],
        ["DC level of bb2 less vref, op run (mV)", *per_corner(figures, "dc_shift_bb2_v", "{:.1f}", 1e3)],
        ["room at bb1 above, below (mV)", *[f"{figures[name]['headroom_stage1']['up_v'] * 1e3:.0f}, "
                                           f"{figures[name]['headroom_stage1']['down_v'] * 1e3:.0f}"
                                           for name in CORNER_NAMES]],
        ["room at bb2 above, below (mV)", *[f"{figures[name]['headroom_stage2']['up_v'] * 1e3:.0f}, "
                                           f"{figures[name]['headroom_stage2']['down_v'] * 1e3:.0f}"
                                           for name in CORNER_NAMES]],
    ])

    sweep = result["sweep"]

    def sweep_rows(rows, chosen, first):
        found = []
        for index, row in enumerate(rows):
            mark = " (best)" if index == chosen else ""
            found.append([f"{first(row)}{mark}", f"{row['cin1_units']}, {row['cin2_units']}",
                          f"{row['idet_na']:.0f}, {row['itail1_ua']:.3f}, {row['itail2_ua']:.3f}",
                          f"{row['plates_um']['Cc']:g}, {row['plates_um']['Cfeed']:g}",
                          *[f"{row['idd_ua'][name]:.2f}" for name in ("tt", "ff_hot")],
                          ", ".join(f"{row['sens_mv'][name]:.2f}" for name in CORNER_NAMES),
                          ", ".join(f"{row['f3db_khz'][name]:.0f}" for name in CORNER_NAMES),
                          "yes" if meets_margins(row) else "no"])
        return found

    head = ["units of Cin1, Cin2", "detector (nA), tails (uA)", "Cc, Cfeed side (um)", "supply tt (uA)",
            "supply ff_hot (uA)", "sensitivity (mV)", "-3 dB (kHz)", "margins met"]
    out.append(".. part: sweep-split")
    out.append("")
    out += list_table("Gain split and stage-2 unit at three equal poles of 1.22 MHz at ss_cold, sum of the blocks, "
                      "runs build/chain/sweep_g<gain>_u<unit>_*, kdet of the detector study",
                      ["stage-1 gain, stage-2 unit (um)", *head],
                      sweep_rows(sweep["splits"], sweep["split"],
                                 lambda row: f"{row['stage1_gain_target']:g}, {row['stage2_unit_um']:g}"),
                      widths=[14, 9, 14, 9, 8, 8, 14, 12, 7])
    out.append(".. part: sweep-poles")
    out.append("")
    out += list_table("Stage-1 pole at the best split, detector and stage 2 raised to keep the bandwidth of the "
                      "equal poles, runs build/chain/sweep_p<pole>_*",
                      ["poles at ss_cold, detector, stage 1, stage 2 (MHz)", *head],
                      sweep_rows(sweep["poles"], sweep["pole"],
                                 lambda row: ", ".join(f"{row['poles_ss_cold_mhz'][key]:.2f}"
                                                       for key in ("detector", "stage1", "stage2"))),
                      widths=[14, 9, 14, 9, 8, 8, 14, 12, 7])

    check = result["noise_check_tt"]
    out.append(".. part: noise-check")
    out.append("")
    out += list_table(f"Noise of the detector and stage 1 at tt referred to vdet, run {check['run']}",
                      ["figure", "model", ".noise run"], [
        ["noise, 10 Hz to 500 kHz (uV rms)", f"{check['model_v'] * 1e6:.1f}", f"{check['simulated_v'] * 1e6:.1f}"],
        ["gain from vdet to bb1 at 50 kHz", f"{check['model_gain']:.2f}", f"{check['simulated_gain']:.2f}"],
    ])

    rows = []
    for row in result["options_z1"]:
        rows.append([row["option"], f"{row['cin1_pf']:.2f}", f"{row['idet_na']:.0f}", f"{row['itail1_ua']:.2f}",
                     f"{row['idd_tt_ua']:.2f}, {row['idd_ff_hot_ua']:.2f}", f"{row['signal_mim_pf']:.2f}",
                     f"{row['release_step_bb1_mv']:.1f}", f"{row['sens_worst_mv']:.2f}"])
    out.append(".. part: options")
    out.append("")
    out += list_table("Ways out of case Z1, each sized by the same code (runs build/chain/option<n>_*), "
                      "kdet of the detector study", ["option", "Cin1 (pF)", "detector (nA)", "stage 1 (uA)",
                                                     "supply tt, ff_hot (uA)", "Cin and Cf (pF)",
                                                     "release step at bb1, estimate (mV)", "worst sensitivity (mV)"],
                      rows, widths=[28, 9, 9, 9, 12, 9, 12, 12])
    return "\n".join(out)


def plot_sweep(result, path):
    """Supply at ff_hot over the gain split for each stage-2 unit, and over the stage-1 pole, with the
    worst sensitivity; an open marker misses a margin."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    sweep = result["sweep"]
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    for unit in sorted({row["stage2_unit_um"] for row in sweep["splits"]}):
        rows = [row for row in sweep["splits"] if row["stage2_unit_um"] == unit]
        line, = left.plot([row["stage1_gain_target"] for row in rows], [row["idd_ua"]["ff_hot"] for row in rows],
                          "-", label=f"stage-2 unit {unit:g} um")
        for row in rows:
            left.plot(row["stage1_gain_target"], row["idd_ua"]["ff_hot"], "o", color=line.get_color(),
                      fillstyle="full" if meets_margins(row) else "none")
    left.set_xlabel("stage-1 gain target")
    left.set_ylabel("supply at ff_hot, sum of blocks (uA)")
    left.legend(fontsize=8)
    left.grid(alpha=0.3)
    poles = sweep["poles"]
    pole_mhz = [row["poles_ss_cold_mhz"]["stage1"] for row in poles]
    right.plot(pole_mhz, [row["idd_ua"]["ff_hot"] for row in poles], "o-", color="tab:red", label="supply at ff_hot")
    right.set_xlabel("stage-1 pole at ss_cold (MHz)")
    right.grid(alpha=0.3)
    sensitivity = right.twinx()
    sensitivity.plot(pole_mhz, [max(row["sens_mv"].values()) for row in poles], "s--", color="tab:gray",
                     label="worst sensitivity")
    sensitivity.set_ylabel("worst sensitivity (mV)")
    figure.legend(loc="lower right", fontsize=8, bbox_to_anchor=(0.88, 0.18))
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="size the signal chain into sizing/wur_fe.json")
    parser.add_argument("--run", default="build/chain", help="run folder")
    parser.add_argument("--json", default=str(JSON_PATH))
    parser.add_argument("--table", default=str(TABLE_PATH))
    parser.add_argument("--plot", default=str(PLOT_PATH))
    parser.add_argument("--table-only", action="store_true",
                        help="rewrite the documentation tables and the plot from the JSON")
    arguments = parser.parse_args(argv)
    cli.outputs(arguments.json, arguments.table, arguments.plot)
    if not arguments.table_only:
        result = design_chain(Path(arguments.run))
        write_json(arguments.json, result)
    Path(arguments.table).write_text(table_from_json(arguments.json))
    plot_sweep(read_json(arguments.json), arguments.plot)
    written = f"{arguments.table} and {arguments.plot}"
    print(f"wrote {written}" if arguments.table_only else f"wrote {arguments.json}, {written}")
    return 0


# What the tables and the decks read from the sizing file, by kind
PARTS = {"vref_v": float, "vbd_v": float, "rb_ohm": dict, "current_scale": dict, "resistance_scale": dict,
         "devices": dict, "mim_units": dict, "caps": dict, "mim_total": dict, "targets": dict, "sweep": dict,
         "resistors_tt_ohm": dict, "corners": dict, "figures": dict, "simulated": dict, "noise_check_tt": dict,
         "options_z1": list}
TABLES_OF_PARTS = ("devices", "mim_units", "caps", "corners", "figures", "simulated")


def read_json(path=JSON_PATH):
    """The committed sizing, or a ChainError for a file that is missing, garbled or from elsewhere."""
    path = Path(path)
    if not path.is_file():
        raise ChainError(f"{path} is missing; {COMMAND} writes it")
    try:
        result = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ChainError(f"{path}: {error}") from None
    if not isinstance(result, dict) or not str(result.get("generated_by", "")).startswith(COMMAND):
        raise ChainError(f"{path} does not say that {COMMAND} wrote it")
    for key, kind in PARTS.items():
        found = result.get(key)
        if kind is float:
            if not is_number(found):
                raise ChainError(f"{path}: {key} is no number")
        elif not isinstance(found, kind):
            raise ChainError(f"{path}: {key} is missing or no {kind.__name__}")
        elif key in TABLES_OF_PARTS and not all(isinstance(entry, dict) for entry in found.values()):
            raise ChainError(f"{path}: every entry of {key} must be a table of its own")
    for name in CORNER_NAMES:
        entry = result.get("corners", {}).get(name, {})
        for key in ("idd_ua", "vrf_sens_mv", "f3db_khz", "fhp_khz", "tau_th_us"):
            if not is_number(entry.get(key)):
                raise ChainError(f"{path}: corners.{name}.{key} is no number")
    return result


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def table_from_json(path):
    """The tables of a sizing file; a part that read_json cannot see into and that is missing or of
    the wrong kind is refused here."""
    try:
        return tables_rst(read_json(path))
    except (KeyError, TypeError, AttributeError) as error:
        raise ChainError(f"{path} cannot be tabled: {type(error).__name__} {error}") from None



def design_from_json(result):
    """The design part of the committed sizing, in the form the decks take."""
    try:
        return {
            "vref_v": result["vref_v"],
            "vbd_v": result["vbd_v"],
            "feed_f": result["caps"]["Cfeed"]["c_tt_f"],
            "cc_f": result["caps"]["Cc"]["c_tt_f"],
            "plates_um": {name: result["caps"][name]["w_um"] for name in PLATE_NETS},
            "feed_tt_ohm": result["resistors_tt_ohm"]["Rfeed"],
            "cth_f": result["caps"]["Cth"]["c_tt_f"],
            "targets": {"gain": {1: result["targets"]["gain"]["stage1"], 2: result["targets"]["gain"]["stage2"]},
                        "pole_hz": {"detector": result["targets"]["pole_ss_cold_hz"]["detector"],
                                    1: result["targets"]["pole_ss_cold_hz"]["stage1"],
                                    2: result["targets"]["pole_ss_cold_hz"]["stage2"]}},
            "mim_units": {name: {"w_um": unit["w_um"], "l_um": unit["l_um"]}
                          for name, unit in result["mim_units"].items()},
            "devices": {name: {key: part[key] for key in ("type", "w_um", "l_um", "fingers", "units")}
                        for name, part in result["devices"].items()},
            "caps": {name: {"unit": result["caps"][name]["unit"], "units": result["caps"][name]["units"]}
                     for name in ("Cin1", "Cf1", "Cin2", "Cf2")},
        }
    except (KeyError, TypeError) as error:
        raise ChainError(f"the sizing lacks {error}") from None


if __name__ == "__main__":
    sys.exit(cli.run("sizing.chain", main))
