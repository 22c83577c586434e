"""A stand-in for the coming capacitor list of wur_fe.json and a front-end deck with one feed node, made from today's files."""

import json
import re
import sys
from pathlib import Path

from sizing import mim, slicer

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "sizing"

# Today's chain gives Cc and the two feed filters by value only
CC_F = 1e-12
CFEED_F = 1e-12

SLICER_CAP = re.compile(r"^XC(b[pn]) (\S+) (\S+) cap_cmim w=([0-9.]+)u l=([0-9.]+)u$")


def entry(w_um, l_um, units, c_f, plates, sized_by, unit=None, ratio=False):
    footprint = mim.array_um2(w_um, l_um, units) if ratio else mim.block_um2(w_um, l_um, units)
    cap = {"w_um": w_um, "l_um": l_um, "units": units, "c_tt_f": c_f, "plates": plates,
           "footprint_um2": footprint, "sized_by": sized_by}
    if unit:
        cap["unit"] = unit
    return cap


def caps(chain, rth, powerup):
    units = chain["mim_units"]
    u40 = units["u40"]
    found = {}
    for name, plates in (("Cin1", ["vdet", "inn1"]), ("Cf1", ["bb1", "inn1"]),
                         ("Cin2", ["bb1", "inn2"]), ("Cf2", ["bb2", "inn2"])):
        old = chain["caps"][name]
        found[name] = entry(old["w_um"], old["l_um"], old["units"], old["c_tt_f"], plates,
                            "stand-in from the chain", old["unit"], ratio=True)

    def filled(value_f):
        count = max(1, round(value_f / u40["c_tt_f"]))
        return count, count * u40["c_tt_f"]

    count, value = filled(CC_F)
    found["Cc"] = entry(u40["w_um"], u40["l_um"], count, value, ["gate", "rf"], "stand-in, 1 pF")
    count, value = filled(CFEED_F)
    found["Cfeed"] = entry(u40["w_um"], u40["l_um"], count, value, ["pos", "vss"], "stand-in, Cfeed1 and Cfeed2 as one")
    cth = rth["sizes"]["cth"]
    found["Cth"] = entry(units[cth["unit"]]["w_um"], units[cth["unit"]]["l_um"], cth["count"], cth["c_tt_f"],
                         ["vth", "vss"], "stand-in from the Rth sizing")

    # Slicer bias caps as the slicer's netlist draws them, valued at the u40 unit's capacitance per area
    per_um2 = u40["c_tt_f"] / (u40["w_um"] * u40["l_um"])
    for line in slicer.netlist_text().splitlines():
        match = SLICER_CAP.match(line)
        if match:
            name, top, bottom, w_um, l_um = match.groups()
            w_um, l_um = float(w_um), float(l_um)
            found[f"C{name}"] = entry(w_um, l_um, 1, per_um2 * w_um * l_um, [top, bottom],
                                      "stand-in from the slicer netlist")
    timer = powerup["sizes"]["timer"]
    ramp = timer["ramp_unit"]
    for stage, count in enumerate(timer["ramp_units_u40"], start=1):
        found[f"Ct{stage}"] = entry(ramp["w_um"], ramp["l_um"], count, count * ramp["c_tt_f"],
                                    [f"ramp{stage}", "vss"], "stand-in from the power-up sizing")
    return found


def write(folder):
    """Write wur_fe.json and frontend_powerup_tt.sp into folder; return their paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    chain = json.loads((SIZING / "wur_fe.json").read_text())
    rth = json.loads((SIZING / "data" / "rth.json").read_text())
    powerup = json.loads((SIZING / "data" / "powerup.json").read_text())
    chain["caps"] = caps(chain, rth, powerup)
    chain_path = folder / "wur_fe.json"
    chain_path.write_text(json.dumps(chain, indent=1) + "\n")

    # One feed node for both stages, its second filter dropped
    text = (SIZING / "decks" / "frontend_powerup_tt.sp").read_text()
    lines = [line for line in text.splitlines() if not line.startswith(("Xcfeed2_", "Xfeed2 "))]
    lines = [re.sub(r"\bpos[12]\b", "pos", line) for line in lines]
    deck_path = folder / "frontend_powerup_tt.sp"
    deck_path.write_text("\n".join(lines) + "\n")
    return chain_path, deck_path


if __name__ == "__main__":
    for path in write(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "standin"):
        print(path)
