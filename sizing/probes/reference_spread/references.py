"""Current references with less spread than PTAT over RB: writes the decks next to this file and runs them."""

import argparse
import json
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))

from sizing.chain_runs import corners, echo, run_all  # noqa: E402

BUILD = ROOT / "build" / "reference_spread"
CORNER_NAMES = ("tt", "ss_cold", "ff_hot")
SUPPLY_POINTS_V = (1.08, 1.2, 1.32)
UM2_PER_SQUARE = 830.0 / 1350
MISMATCH_SEEDS = range(1, 21)

# Power-up transient, as in the bias block's own runs
RAMP_S = 1e-6
STEP_S = 5e-9
STOP_S = 20e-6
SETTLED_AT_S = 15e-6

# Core of the bias block: 4/4 um NMOS units, K = 3, 2/1 um cascodes, 1/4 um PMOS mirror units
NMOS_UNIT = "w=4u l=4u"
CASCODE = "w=2u l=1u"
PMOS_UNIT = "w=1u l=4u"
RB_SEGMENT = "w=0.5u l=25u"
RB_SQUARES_PER_SEGMENT = 50

# MOS resistor and its gate diode, both from one 0.5/10 um unit so that they share a threshold
MOS_UNIT = "w=0.5u l=10u"

CANDIDATES = {
    "ptat_rb": {"segments": 27, "mos": None},
    "mos_rb": {"segments": 14, "mos": {"parallel": 2, "series": 5, "strings": 1}},
    "mos_only": {"segments": 0, "mos": {"parallel": 3, "series": 4, "strings": 3}},
    "ptat_ctat": {"segments": 27, "mos": None, "ctat_squares": 24600},
}


def nmos(name, d, g, s, size):
    return f"X{name} {d} {g} {s} 0 sg13_lv_nmos {size} ng=1"


def pmos(name, d, g, s, size, well="vdd"):
    return f"X{name} {d} {g} {s} {well} sg13_lv_pmos {size} ng=1"


def resistor_lines(top, segments, bottom):
    lines = []
    for index in range(segments):
        upper = top if index == 0 else f"rb{index}"
        lower = bottom if index == segments - 1 else f"rb{index + 1}"
        lines.append(f"Xrb{index + 1} {upper} {lower} 0 rppd {RB_SEGMENT}")
    return lines


def mos_lines(top, mos):
    """The MOS resistor from top to vss and the diode strings that set its gate vg."""
    lines = [nmos(f"mr{index + 1}", top, "vg", "0", MOS_UNIT) for index in range(mos["parallel"])]
    lines.append(pmos("pg", "vg", "vp", "vdd", PMOS_UNIT))
    for string in range(mos["strings"]):
        nodes = ["vg"] + [f"md{string + 1}_{index}" for index in range(1, mos["series"])] + ["0"]
        lines += [nmos(f"md{string + 1}_{index + 1}", nodes[index], "vg", nodes[index + 1], MOS_UNIT)
                  for index in range(mos["series"])]
    return lines


def core_lines(candidate):
    lines = ["* core"]
    for index in range(2):
        lines.append(pmos(f"pa{index + 1}", "vp", "vp", "vdd", PMOS_UNIT))
        lines.append(pmos(f"pb{index + 1}", "sensed", "vp", "vdd", PMOS_UNIT))
    lines += ["Vcore sensed vc 0", nmos("c1", "vc", "vc", "vn", CASCODE), nmos("c2", "vp", "vc", "drain2", CASCODE),
              nmos("n1", "vn", "vn", "0", NMOS_UNIT)]
    lines += [nmos(f"n2_{index + 1}", "drain2", "vn", "rbtop", NMOS_UNIT) for index in range(3)]
    mos = candidate["mos"]
    lines += resistor_lines("rbtop", candidate["segments"], "rbmos" if mos else "0")
    if mos:
        lines += ["* MOS part of RB", *mos_lines("rbmos" if candidate["segments"] else "rbtop", mos)]
    lines += ["* start-up",
              "Vstart vdd startsrc 0",
              pmos("start", "vn", "hold", "startsrc", "w=0.15u l=10u"),
              pmos("startvp", "0", "hold", "vp", "w=1u l=1u"),
              pmos("release", "hold", "vp", "vdd", PMOS_UNIT),
              "Xhold hold 0 cap_cmim w=5.11u l=5.11u"]
    if mos:
        # The zero state of the diode strings holds the MOS resistor off, so vg needs a kick of its own
        lines.append(pmos("startvg", "vg", "hold", "startsrc", "w=0.15u l=10u"))
    return lines


def ctat_lines(squares):
    """Vgs of a 4/4 um unit over an rppd R2, self-biased through its own PMOS mirror."""
    length = squares * 0.5
    return ["* Vgs over R2",
            pmos("qa", "vq", "vq", "vdd", PMOS_UNIT),
            pmos("qb", "ctat_a", "vq", "vdd", PMOS_UNIT),
            "Vctat vq ctat_d 0",
            nmos("m1", "ctat_a", "ctat_g", "0", NMOS_UNIT),
            nmos("m2", "ctat_d", "ctat_a", "ctat_g", CASCODE),
            f"Xr2 ctat_g 0 0 rppd w=0.5u l={length:g}u",
            "Vstart2 vdd startsrc2 0",
            pmos("start2", "ctat_a", "hold", "startsrc2", "w=0.15u l=10u")]


def nodesets(candidate):
    values = {"vp": 0.75, "vn": 0.15, "vc": 0.55, "hold": 1.2}
    if candidate["mos"]:
        values["vg"] = 0.3
    if "ctat_squares" in candidate:
        values.update({"vq": 0.75, "ctat_a": 0.45, "ctat_g": 0.15})
    return ".nodeset " + " ".join(f"v({node})={value:g}" for node, value in values.items())


def circuit(candidate):
    lines = core_lines(candidate)
    if "ctat_squares" in candidate:
        lines += ctat_lines(candidate["ctat_squares"])
    return lines


def deck(name, corner, candidate):
    """Power-up from a ramp to the corner's own supply, then the op and a supply sweep."""
    sensed = ["Vcore"] + (["Vctat"] if "ctat_squares" in candidate else [])
    lines = [f"Reference {name} at {corner.name}: power-up from a {RAMP_S * 1e6:g} us ramp, then a supply sweep",
             corner.libraries(),
             "* Ideal: the supply alone.",
             f"Vdd vdd 0 dc {corner.vdd:g} pwl(0 0 {RAMP_S:g} {corner.vdd:g})",
             *circuit(candidate),
             ".control", "set num_threads=1",
             f"tran {STEP_S:g} {STOP_S:g} 0 {STEP_S:g} uic",
             f"meas tran final find i(Vcore) at={STOP_S:g}",
             f"meas tran settled find i(Vcore) at={SETTLED_AT_S:g}",
             "let level = 0.9 * final",
             "meas tran t90 when i(Vcore)=level rise=1",
             f"meas tran leak find i(Vstart) at={STOP_S:g}",
             echo("tran_final_a", "final"), echo("tran_settled_a", "settled"), echo("tran_t90_s", "t90"),
             echo("tran_startup_a", "leak")]
    if "ctat_squares" in candidate:
        lines += [f"meas tran ctat_final find i(Vctat) at={STOP_S:g}", echo("tran_ctat_a", "ctat_final")]
    # A tran with uic after an op starts from that op, so the power-up runs first and the op after a reset
    lines += ["reset", "op"]
    for source in sensed:
        lines.append(echo(f"op_{source.lower()}_a", f"i({source})"))
    lines.append(f"dc Vdd {SUPPLY_POINTS_V[0]:g} {SUPPLY_POINTS_V[-1]:g} 0.01")
    for volts in SUPPLY_POINTS_V:
        index = round((volts - SUPPLY_POINTS_V[0]) / 0.01)
        tag = f"{round(volts * 100):d}"
        for source in sensed:
            lines += [f"let {source.lower()}_{tag} = i({source})[{index}]",
                      echo(f"{source.lower()}_{tag}_a", f"{source.lower()}_{tag}")]
        lines += [f"let supply_{tag} = -i(Vdd)[{index}]", echo(f"supply_{tag}_a", f"supply_{tag}")]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def mismatch_deck(name, corner, candidate, seed):
    """One mismatch sample at tt, op only."""
    libraries = corner.libraries().replace("mos_tt\n", "mos_tt_mismatch\n").replace("res_typ\n", "res_typ_mismatch\n")
    lines = [f"Reference {name} at {corner.name}, mismatch sample of seed {seed}", libraries,
             f".option seed={seed}", "* Ideal: the supply alone.", f"Vdd vdd 0 dc {corner.vdd:g}",
             *circuit(candidate), nodesets(candidate),
             ".control", "set num_threads=1", "op", echo("core_a", "i(Vcore)"), ".endc", ".end", ""]
    return "\n".join(lines)


def figure_names(candidate):
    sensed = ["vcore"] + (["vctat"] if "ctat_squares" in candidate else [])
    names = [f"op_{source}_a" for source in sensed]
    for volts in SUPPLY_POINTS_V:
        tag = f"{round(volts * 100):d}"
        names += [f"{source}_{tag}_a" for source in sensed] + [f"supply_{tag}_a"]
    names += ["tran_final_a", "tran_settled_a", "tran_t90_s", "tran_startup_a"]
    if "ctat_squares" in candidate:
        names.append("tran_ctat_a")
    return tuple(names)


# Figures

def own_tag(corner):
    return f"{round(corner.vdd * 100):d}"


def law(results, corner_set, key="vcore"):
    """Current over its tt value at 1.2 V and at the corner's own supply, and the supply sensitivity."""
    tt = results["tt"][f"{key}_120_a"]
    found = {}
    for name in CORNER_NAMES:
        values = results[name]
        at_own = values[f"{key}_{own_tag(corner_set[name])}_a"]
        found[name] = {
            "at_1v2": values[f"{key}_120_a"] / tt,
            "at_own_vdd": at_own / tt,
            "sensitivity_pct_per_v": (values[f"{key}_132_a"] - values[f"{key}_108_a"])
            / (SUPPLY_POINTS_V[-1] - SUPPLY_POINTS_V[0]) / values[f"{key}_120_a"] * 100,
        }
    return found


def startup(values):
    final = values["tran_final_a"]
    return {
        "t90_us": values["tran_t90_s"] * 1e6,
        "settled_pct": (values["tran_settled_a"] / final - 1) * 100,
        "op_against_tran_pct": (values["op_vcore_a"] / final - 1) * 100,
        "startup_leak_pa": values["tran_startup_a"] * 1e12,
    }


def ctat_mix(results, corner_set, target_ratio):
    """Share of the Vgs/R2 current at tt whose sum with the PTAT core gives target_ratio from ss_cold to ff_hot."""
    ptat = law(results, corner_set, "vcore")
    ctat = law(results, corner_set, "vctat")

    def mixed(share, name, key="at_own_vdd"):
        return (1 - share) * ptat[name][key] + share * ctat[name][key]

    low, high = 0.0, 1.0
    for _ in range(60):
        share = (low + high) / 2
        if mixed(share, "ff_hot") / mixed(share, "ss_cold") > target_ratio:
            low = share
        else:
            high = share
    share = (low + high) / 2
    return {"share_tt": share, "ctat_law": ctat,
            "mixed": {name: {key: mixed(share, name, key) for key in ("at_1v2", "at_own_vdd")}
                      for name in CORNER_NAMES}}


def area(candidate):
    """rppd squares and a rough footprint (830 um2 per 1350 squares with dummies and ring, as RB now)."""
    squares = candidate["segments"] * RB_SQUARES_PER_SEGMENT + candidate.get("ctat_squares", 0)
    mos = candidate["mos"]
    units = mos["parallel"] + mos["series"] * mos["strings"] if mos else 0
    return {"rppd_squares": squares, "rppd_um2": squares * UM2_PER_SQUARE, "mos_units_0p5x10": units,
            "mos_gate_um2": units * 5.0}


def sigma_pct(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) / mean * 100


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(BUILD))
    parser.add_argument("--json", default=str(BUILD / "references.json"))
    parser.add_argument("--mismatch", nargs="*", default=["ptat_rb", "mos_rb", "mos_only"])
    parser.add_argument("--ctat-ratio", type=float, default=1.35)
    arguments = parser.parse_args(argv)
    corner_set = corners()
    run_folder = Path(arguments.run)

    jobs, names = [], []
    for name, candidate in CANDIDATES.items():
        for corner in CORNER_NAMES:
            text = deck(name, corner_set[corner], candidate)
            (HERE / f"{name}_{corner}.sp").write_text(text)
            jobs.append((run_folder / f"{name}_{corner}", text, figure_names(candidate)))
            names.append((name, corner))
    for name in arguments.mismatch:
        (HERE / f"{name}_mismatch_tt.sp").write_text(mismatch_deck(name, corner_set["tt"], CANDIDATES[name], 1))
        for seed in MISMATCH_SEEDS:
            jobs.append((run_folder / "mismatch" / f"{name}_seed{seed}",
                         mismatch_deck(name, corner_set["tt"], CANDIDATES[name], seed), ("core_a",)))
            names.append((name, f"seed{seed}"))
    values = run_all(jobs)

    results, samples = {}, {}
    for (name, where), found in zip(names, values):
        if where.startswith("seed"):
            samples.setdefault(name, []).append(found["core_a"])
        else:
            results.setdefault(name, {})[where] = found

    report = {}
    for name, candidate in CANDIDATES.items():
        found = results[name]
        entry = {"core_tt_a": found["tt"]["vcore_120_a"], "law": law(found, corner_set),
                 "supply_1v2_a": {corner: found[corner]["supply_120_a"] for corner in CORNER_NAMES},
                 "startup": {corner: startup(found[corner]) for corner in CORNER_NAMES},
                 "area": area(candidate)}
        if "ctat_squares" in candidate:
            entry["ctat_tt_a"] = found["tt"]["vctat_120_a"]
            entry["ctat_startup"] = {corner: (found[corner]["tran_ctat_a"] / found[corner][
                f"vctat_{own_tag(corner_set[corner])}_a"] - 1) * 100 for corner in CORNER_NAMES}
            entry["mix"] = ctat_mix(found, corner_set, arguments.ctat_ratio)
        if name in samples:
            entry["mismatch_tt"] = {"samples": len(samples[name]), "sigma_pct": sigma_pct(samples[name]),
                                    "least_a": min(samples[name]), "most_a": max(samples[name])}
        report[name] = entry
    Path(arguments.json).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.json).write_text(json.dumps(report, indent=1) + "\n")
    print(json.dumps(report, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
