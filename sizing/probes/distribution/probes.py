"""Probe decks of the bias distribution: writes distribution_<corner>.sp and nano_lines_<corner>.sp
next to this file, runs them in build/probe_dist and prints each copy's ratio.

Run from the repository root: python3 sizing/probes/distribution/probes.py
"""
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))


# Copies of the unit current

def copies():
    from sizing import bias
    from sizing.chain_runs import corners, run_all, echo
    cs = corners()
    def deck(c):
        L = [f"Bias distribution probe at {c.name}: small and series copies of the unit current on vp and vn",
             c.libraries(), "* Ideal: the supply alone.", f"Vdd vdd 0 dc {c.vdd:g}", *bias.circuit_lines(),
             "* NMOS sinks from vdd through a sense source, PMOS sources into 0",
             ]
        cases = {"n_unit": ("nmos", "4u", "4u", 1), "n_small": ("nmos", "0.15u", "10u", 1), "n_small3": ("nmos", "0.15u", "10u", 3),
                 "n_unit9": ("nmos", "4u", "4u", 9), "p_unit": ("pmos", "1u", "4u", 1), "p_small": ("pmos", "0.15u", "10u", 1),
                 "p_small3": ("pmos", "0.15u", "10u", 3), "p_unit9": ("pmos", "1u", "4u", 9)}
        names = []
        for name, (kind, w, l, s) in cases.items():
            if kind == "nmos":
                L.append(f"V{name} vdd {name}_0 dc 0")
                for i in range(s):
                    d = f"{name}_{i}"; src = "0" if i == s - 1 else f"{name}_{i+1}"
                    L.append(f"X{name}{i} {d} vn {src} 0 sg13_lv_nmos w={w} l={l} ng=1")
            else:
                L.append(f"V{name} {name}_{s} 0 dc 0.4")
                for i in range(s):
                    src = "vdd" if i == 0 else f"{name}_{i}"; d = f"{name}_{i+1}"
                    L.append(f"X{name}{i} {d} vp {src} vdd sg13_lv_pmos w={w} l={l} ng=1")
            names.append(name)
        L += [".control", "set num_threads=1", "op", echo("core_a", "i(Vcore)")]
        for n in names:
            L.append(f"let r_{n} = abs(i(V{n})) / i(Vcore)")
            L.append(echo(f"{n}", f"r_{n}"))
        L += [".endc", ".end", ""]
        return "\n".join(L), ["core_a"] + names
    jobs = []
    for n in ("tt", "ss_cold", "ff_hot"):
        text, names = deck(cs[n])
        (HERE / f"distribution_{n}.sp").write_text(text)
        jobs.append((Path(f"build/probe_dist/{n}"), text, tuple(names)))
    for n, r in zip(("tt", "ss_cold", "ff_hot"), run_all(jobs)):
        print(n, {k: round(v, 4) if k != "core_a" else v for k, v in r.items()})


# Nanoampere lines

def nano():
    from sizing import bias, distribution as dist
    from sizing.chain_runs import corners, run_all, echo
    cs = corners()
    cases = {"s_1_10": ("sink", 1, 10), "s_1_6": ("sink", 1, 6), "s_1_5": ("sink", 1, 5), "s_2_1": ("sink", 2, 1),
             "p_3_4": ("source", 3, 4), "p_2_1": ("source", 2, 1), "p_1_1": ("source", 1, 1)}
    def deck(c):
        L = [f"Nanoampere lines at {c.name}: sinks and sources off vnn and vpp against the PMOS unit",
             c.libraries(), "* Ideal: the supply and the sense sources at 0.2 V from either rail.", f"Vdd vdd 0 dc {c.vdd:g}",
             *bias.circuit_lines(), *dist.nano_lines()]
        for name, (kind, par, ser) in cases.items():
            if kind == "sink":
                L += dist.sink_lines(name, f"o{name}", par, ser) + [f"V{name} o{name} 0 dc 0.2"]
            else:
                L += dist.source_lines(name, f"o{name}", par, ser) + [f"V{name} o{name} 0 dc {c.vdd - 0.2:g}"]
        L += [".control", "set num_threads=1", "op", echo("core_a", "i(Vcore)")]
        for n in cases:
            L += [f"let r_{n} = abs(i(V{n})) / (i(Vcore) / 2)", echo(n, f"r_{n}")]
        L += [".endc", ".end", ""]
        return "\n".join(L)
    jobs = []
    for n in ("tt", "ss_cold", "ff_hot"):
        text = deck(cs[n]); (HERE / f"nano_lines_{n}.sp").write_text(text)
        jobs.append((Path(f"build/probe_dist/nano_{n}"), text, ("core_a",) + tuple(cases)))
    for n, r in zip(("tt", "ss_cold", "ff_hot"), run_all(jobs)):
        print(n, {k: (round(v * 9, 3) if k != "core_a" else v) for k, v in r.items()})


if __name__ == "__main__":
    copies()
    nano()
