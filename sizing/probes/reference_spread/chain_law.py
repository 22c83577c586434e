"""The signal chain sized again under each reference's measured current law."""

import argparse
import copy
import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))

from sizing import chain, detector  # noqa: E402

BUILD = ROOT / "build" / "reference_spread"
NAMES = chain.CORNER_NAMES


def laws(references):
    """{law: (scale at the corner's own supply, scale at 1.2 V)}; chain_ptat is the chain's own PTAT/RB law."""
    found = {"chain_ptat": None}
    for name, entry in references.items():
        source = entry["mix"]["mixed"] if "mix" in entry else entry["law"]
        found[name] = ({corner: source[corner]["at_own_vdd"] for corner in NAMES},
                       {corner: source[corner]["at_1v2"] for corner in NAMES})
    return found


def size_with(law, corner_set, tables, rb_ohm, run_folder, kdet):
    original = chain.current_scale, chain.resistance_scale
    if law is not None:
        own = law[0]
        # A controlled resistor is U_T over its copy of the reference, so it follows T / I, not RB
        resistance = {corner: (corner_set[corner].kelvin / corner_set["tt"].kelvin) / own[corner] for corner in NAMES}
        chain.current_scale = lambda rb, corners: dict(own)
        chain.resistance_scale = lambda rb: dict(resistance)
    try:
        design = copy.deepcopy(chain.DESIGN)
        sized = chain.size_chain(design, corner_set, tables, rb_ohm, run_folder)
        figures = chain.evaluate(design, sized, corner_set, tables, kdet)
    finally:
        chain.current_scale, chain.resistance_scale = original
    supply_scale = law[1] if law is not None else sized["scale"]
    blocks_tt = sized["idet_a"] + sized["itail1_a"] + sized["itail2_a"]
    return {
        "scale": sized["scale"],
        "currents_tt_a": {"detector": sized["idet_a"], "stage1_tail": sized["itail1_a"],
                          "stage2_tail": sized["itail2_a"]},
        "chain_ss_cold_a": blocks_tt * sized["scale"]["ss_cold"],
        "chain_ff_hot_a": blocks_tt * sized["scale"]["ff_hot"],
        "chain_ff_hot_1v2_a": blocks_tt * supply_scale["ff_hot"],
        "chain_tt_a": blocks_tt,
        "corners": {corner: {key: figures[corner][key] for key in
                             ("f3db_hz", "fhp_hz", "detector_pole_hz", "stage1_pole_hz", "stage2_pole_hz",
                              "stage1_gain", "stage2_gain", "sensitivity_v")} for corner in NAMES},
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--references", default=str(BUILD / "references.json"))
    parser.add_argument("--run", default=str(BUILD / "chain"))
    parser.add_argument("--json", default=str(BUILD / "chain_law.json"))
    parser.add_argument("laws", nargs="*")
    arguments = parser.parse_args(argv)
    references = json.loads(Path(arguments.references).read_text())
    corner_set = chain.corners()
    tables = chain.device_tables()
    run_folder = Path(arguments.run)
    rb_ohm = chain.rb_runs(corner_set, run_folder)
    study = detector.read_csv()
    kdet = {name: study["follower", name]["kdet"] for name in NAMES}

    results = {}
    for name, law in laws(references).items():
        if arguments.laws and name not in arguments.laws:
            continue
        results[name] = size_with(law, corner_set, tables, rb_ohm, run_folder / name, kdet)
        result = results[name]
        print(f"{name}: scale " + " ".join(f"{corner} {result['scale'][corner]:.4f}" for corner in NAMES)
              + f" | chain at ff_hot {result['chain_ff_hot_a'] * 1e6:.3f} uA"
              f" ({result['chain_ff_hot_1v2_a'] * 1e6:.3f} uA at 1.2 V), tt {result['chain_tt_a'] * 1e6:.3f} uA"
              " | f3db " + " ".join(f"{corner} {result['corners'][corner]['f3db_hz'] / 1e3:.0f} kHz"
                                    for corner in NAMES), flush=True)
    Path(arguments.json).write_text(json.dumps({"rb_ohm": rb_ohm, "laws": results}, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
