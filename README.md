# bellow-cells

bellow-cells is a Python library of analog layout primitives for the 1.2 V devices of the IHP SG13G2 process. Every layout is drawn from the kit's layers by our own generators, which also write the netlist that the layout is held to. Nothing from the kit's PCell or cell libraries is placed. The library will be proven on a 2.45 GHz OOK wake-up receiver front end built only from these primitives.

The device primitives and the seven structures of Release 1 are built:

| primitive | kit device | parameters |
|---|---|---|
| `Mos` | `sg13_lv_nmos`, `sg13_lv_pmos` | finger width, length, finger count, gate contacts on one or both sides, own bulk tap (NWell and NWell tie for the PMOS) |
| `Tap` | substrate or NWell tie | Activ box |
| `Rppd` | `rppd` | segment width and length, number of straight segments joined in Metal1 |
| `Cmim` | `cap_cmim` | MIM width and length, bottom plate on Metal5, top plate on TopMetal1 |
| `GuardRing` | closed substrate or NWell tie ring, a structure | kind, inner Activ edge or the shapes to enclose, width of each side |
| `MosArray` | rows of equal MOS units on shared diffusion, dummy gates at both row ends | device, finger width and length, unit order per row, drain and gate net of each device, fingers per unit |
| `DiffPair` | two devices in common-centroid order (ABBA, rows swapped) inside a guard ring | device, unit size, units per device, rows |
| `Mirror` | diode-connected reference and 1:n output of equal units inside a guard ring | device, unit size, n |
| `MosString` | equal long, narrow MOS elements in series on one diffusion strip, contacts only at the two ends, own bulk tap (own NWell for PMOS) | device, element width and length (10 um at most), element count, gate port of each element |
| `ResArray` | equal `rppd` units in one common-centroid row with a dummy at both ends, series joins on Metal2, inside a substrate ring | unit width and length, unit order or a ratio a:b |
| `MimArray` | equal `cap_cmim` units in a common-centroid grid on one TopMetal1 top plate, optional dummy ring, a structure | unit w and l, unit order per row, dummy ring |

They are described with their test cells and figures in `doc/primitives.rst`. The least capacitor that `Cmim` draws (1.14 by 1.145 um) has a row of its own in the primitives specification, `cmim_value_least`, and misses its 5% limit on capacitance with the wiring, because the least TopMetal1 width adds 16 to 19%. Three other layouts of it, each recorded under `sizing/probes/cmim_least/`, came no closer than 1.18 at ff_hot, so that row stays on the pending list as out of reach. Every other size meets `cmim_value`.

## Setting up

The kit is found through the environment variable `PDK_ROOT` alone, which must name the folder that
holds `ihp-sg13g2` (the IHP SG13G2 open PDK):

```
export PDK_ROOT=/path/to/pdks      # the folder with ihp-sg13g2 in it
```

Without it, or when it holds no `ihp-sg13g2`, `make`, `.ci/run`, the tests and every command below
stop at once with one line that says so. Every command also turns any other refusal of ours (an
unknown cell, a parameter out of range, a missing input file) into one line on stderr and exit
status 2. A traceback therefore always means a bug.

ngspice, xschem, Magic, netgen, KLayout and `signoff` must be on the `PATH` (versions below). The clone must
sit beside the folder `shared`, which holds the locked specification in `shared/lock/signoff/`:

```
work/
  shared/lock/signoff/    the locked specification: limits files and the pending list
  bellow-cells/           this clone
```

Our `signoff/*.limits.toml` are copies of the locked limits files, and `signoff/pending` may only
drop or narrow the locked list's rows. Every `signoff run` compares them with `../shared/lock` in
its `lock` check, which fails when a copy differs. Without `../shared` it compares nothing and
reports the check as not applicable, so such a run says nothing about the copies.

The Python packages are pinned in `pyproject.toml`. Install them into a virtual environment in the
clone, whose `python3` the Makefile then uses:

```
python3 -m venv build/venv
. build/venv/bin/activate
pip install -e ".[test]"
```

## Running

```
make test           # every layout and netlist, pytest, the layout check, the schematic netlists, then signoff
make                # builds every layout and netlist into build/
make area           # rewrites the area overhead table doc/area_table.rst and the goals signoff/primitives.area.toml
make check-layout   # guard rings and dummies of every matched MOS group in build/gds
make sizing         # the whole sizing, which rewrites the committed files under sizing/ and doc/
make netlist        # netlists of the schematic tops into build/xschem
make schematic-svg  # a view of every schematic sheet as doc/img/sch_NAME.svg
```

The layout check is described in `doc/layout_check.rst`. `make` uses `python3` unless `PYTHON`
names another interpreter. CI runs `.ci/run`, which installs the packages into a fresh environment,
runs `make test` with an empty `HOME` and prints `signoff/pending`.

On an 8-core design machine, `.ci/run` took 175 s from a fresh clone, of which pytest took about
2 minutes and `signoff run signoff/primitives.toml` about 20 s. `signoff run signoff/wur_fe.toml`, which holds the front end's schematic to the specification through the `op` bench, took 171 s (15 min of CPU). `make sizing` took 12 min 4 s on a
clean clone with the schematic steps, while other runs shared the machine, and it left no file
changed. The step times below are older single runs. Its steps run at most two ngspice runs at a
time, so more cores do not shorten it, and each step prints one line to stderr as each of its
ngspice runs ends.

| step | run time |
|---|---|
| `sizing.rth` | 271 s |
| `sizing.detector` | 94 s |
| `sizing.slicer` | 86 s |
| `sizing.frontend` | 82 s |
| `sizing.chain` (with its sweep of 27 points) | about 190 s |
| `sizing.tables`, `sizing.plots`, `sizing.thesis`, `sizing.bias`, `sizing.resistors`, `sizing.powerup` | 29 s together |

`make sizing` derives the thesis results again in sympy (`python3 -m sizing.thesis`), characterises both MOS devices at every corner into `sizing/data/` and draws their plots (`make tables`), runs the detector study on the kit models (`python3 -m sizing.detector`), sizes the slicer, the bias block, the controlled resistors, Rth and the power-up sequence (`sizing.slicer`, `sizing.bias`, `sizing.resistors`, `sizing.rth`, `sizing.powerup`), draws the xschem schematic of the front end (`python3 -m sizing.schematic`, see `doc/schematics.rst`) and netlists it, runs the power-up transient of the whole front end on that netlist (`python3 -m sizing.frontend`), sizes the signal chain (`python3 -m sizing.chain`), which rewrites `sizing/wur_fe.json`, `doc/chain_tables.rst` and `doc/img/chain_sweep.png`, and draws the schematic again with the chain's sizes. `python3 -m sizing.floorplan` writes the area plan (`doc/floorplan.rst`) from the netlist that `make netlist` writes. All of it is described in `doc/sizing.rst`, and the generated files are committed. Because the chain reads the later steps' files and they read its sizes, a change of the chain's sizes needs a second pass of the steps from `sizing.bias` on.

## Sign-off

The project needs the `signoff` command, which is installed on the design machines and is not part of this repository. It runs the kit's KLayout DRC deck, LVS (Magic extraction matched by netgen against our generated netlists), parasitic extraction and the specification benches on the extracted netlists. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list `signoff/pending`, and a design in that state is not signed off.

We run no LVS of our own. The architecture asks for LVS through the kit's KLayout deck as well, and that is not part of the flow, because signoff's LVS is the project's sign-off (finding D8 in `doc/design_review.rst`). The kit's deck was run once on the resistor test cells, to show that it finds every rppd body under its PolyRes marker (section "Poly resistor" of `doc/primitives.rst`).

The specification's limits are copied unchanged from the locked specification into `signoff/*.limits.toml`, and `signoff run` compares them with the lock.

## Kits and tools

| item | version | use |
|---|---|---|
| IHP SG13G2 open PDK (`$PDK_ROOT/ihp-sg13g2`) | the installed release | layer properties, design rules, ngspice models |
| KLayout, and its Python module `klayout` | 0.30.8, module 0.30.12 | drawing (klayout.db), DRC inside signoff |
| ngspice | 45 | benches and tests |
| xschem | 3.4.7 | schematics and their netlists |
| Magic, netgen | 8.3.629, 1.5.321 | extraction and LVS inside signoff |
| signoff | 1.6c | the project's sign-off |
| Python, pytest | 3.11, 9.0.2 | generators and tests |
| sympy, scipy, numpy, matplotlib | 1.14.0, 1.17.1, 2.4.6, 3.11.2 | sizing, device tables and their plots |

The architecture names gdstk as well. It is not installed, because no code imports it so far.
