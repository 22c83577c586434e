"""Writes the supply-split decks of this folder from build/xschem/wur_fe.spice: python3 sizing/probes/supply_split/make_decks.py"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from sizing import frontend  # noqa: E402
from sizing.chain_runs import corners  # noqa: E402

HERE = Path(__file__).resolve().parent
WINDOW_S = 20e-6


def split_netlist(netlist):
    """The block with an ammeter in the vdd pin of every sub-block instance of wur_fe."""
    text, names = netlist["text"], []
    top, rest = text.split(".ends", 1)
    lines = []
    for line in top.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("x") and "vdd" in fields[1:-1]:
            name = fields[0][1:]
            names.append(name)
            line = " ".join([fields[0], *[f"vdd_{name}" if net == "vdd" else net for net in fields[1:-1]],
                             fields[-1]])
            lines += [line, f"Vsplit_{name} vdd vdd_{name} 0"]
        else:
            lines.append(line)
    return {"text": "\n".join(lines) + "\n.ends" + rest, "ports": netlist["ports"]}, names


def deck(corner, netlist):
    split, names = split_netlist(netlist)
    text = frontend.powerup_deck(corner, split)
    extra = [f"let split_from = drift_end - {WINDOW_S:g}"]
    for name in names:
        extra += [f"meas tran i_{name} avg i(v.xdut.vsplit_{name}) from=$&split_from to=$&drift_end",
                  f"let {name}_na = i_{name} * 1e9", f'echo "{name}_na = $&{name}_na"']
    return re.sub(r"\n\.endc", "\n" + "\n".join(extra) + "\n.endc", text, count=1)


if __name__ == "__main__":
    netlist = frontend.read_netlist()
    for name in ("tt", "ff_hot"):
        (HERE / f"supply_split_{name}.sp").write_text(deck(corners()[name], netlist))
