# Working on bellow-cells

The design is described in the architecture and its design review, and our own record of the
review is `doc/design_review.rst`. This page gives the working rules of the repository.

## Repository

| folder | contents |
|---|---|
| `bellow/` | the primitives library: `tech.py`, `devices/`, `structures/`, `netlist.py`, `layout.py`, `testcells.py`, `area.py`, `report.py`, `views.py` |
| `bench/` | ngspice benches that signoff runs on the extracted netlists |
| `design/` | xschem schematics of the front end (`wur_fe/`) and the project's `xschemrc` |
| `signoff/` | configurations, the locked limits copied from the specification, `pending` |
| `sizing/` | sizing as code, and short probe decks under `sizing/probes/` |
| `tests/` | pytest, `cases/` for inputs we write, `fixtures/` for inputs from elsewhere, `faults/` for planted bugs |
| `doc/` | reStructuredText pages, views and generated figure tables |

`make` builds every layout and netlist into `build/`, which is never committed, and neither are
GDS files, waveforms, logs or extraction output. Generated files that are committed (views, figure
tables) say which command wrote them, and that command lives in the repository.

## Schematics

The front end is drawn as xschem schematics under `design/wur_fe/`, written by a drawing script
through `bellow.xschem` rather than by hand. A sheet places kit devices and our own block symbols,
and every pin gets a net label, so no wires are drawn. For example:

```python
from bellow import xschem

xschem.write_symbol("design/wur_fe/fe_ota.sym", [("inp", "in"), ("inn", "in")], [("out", "out")],
                    [("vdd", "inout")], [("vss", "inout")], "fe_ota")
sheet = xschem.Sheet()
for index, (name, kind) in enumerate([("inp", "ipin"), ("inn", "ipin"), ("out", "opin"),
                                      ("vdd", "iopin"), ("vss", "iopin")]):
    sheet.port(name, kind, -400, 40 * index)
sheet.device("sg13g2_pr/sg13_lv_nmos.sym", 0, 0,
             {"name": "M1[3:0]", "w": "1u", "l": "0.5u", "ng": 1, "m": 1, "model": "sg13_lv_nmos",
              "spiceprefix": "X"},
             {"D": "out", "G": "inp", "S": "tail", "B": "vss"})
...
sheet.write("design/wur_fe/fe_ota.sch", "generated from sizing/wur_fe.json, do not edit")
```

Symbols are named as the library names them (`sg13g2_pr/rppd.sym`, `wur_fe/fe_ota.sym`) and are
found in xschem's own device library, the kit's xschem folder and `design/`. A symbol's pin order is the order of the
`.subckt` line and of every instance line, so `Sheet.write` puts the ports of `NAME.sch` in the
order of `NAME.sym` beside it and refuses a sheet whose ports differ from the symbol's pins.
Write the symbol before its sheet.

`make netlist` netlists every schematic top into `build/xschem/`, with the kit devices as X lines,
one `.subckt` for each of our schematics and no model files. A sheet with ports is itself a
`.subckt` (a block), and a sheet without ports is a plain deck (a bench). Every xschem run gets a
fresh, empty `HOME` of its own, because xschem copies its settings into `~/.xschem` and records
every file it opens there. Two runs at once then share nothing, and no developer's own settings
reach a netlist. For an interactive session, start xschem as `xschem --rcfile design/xschemrc`.

A netlist run fails on a missing symbol, a garbled sheet, a short, an overlapped instance, a pin
that touches no net, a symbol whose pins differ from its schematic, and a machine path left in the
netlist. xschem's rule check also warns of a named net with one connection or with only gates on
it. Those findings are printed and the netlist is kept, because a bench can have them on purpose.
xschem exits with status 10 when its rule check reports an error of either kind, and the netlist
is written all the same.

Vectored instances and buses are named with brackets. `M1[3:0]` is four devices `XM1[3]` to
`XM1[0]`, and a device string is drawn as one instance with its drains on `s[2:0]` and its sources
on `s[3:1]`. ngspice 45 takes these names as they are. In a `.control` block, a bracketed node is
quoted, as in `print "v(xdut.mid[0])"`, because `v(mid[0])` would read as an index.

## Sign-off and the pending list

`signoff run signoff/NAME.toml` is the sign-off of every configuration, and only a last line of
`SIGNOFF PASS` is signed off. The limits files are copied from the locked specification with
`rsync -rl --exclude pending ../shared/lock/ .` and never edited.

`signoff/pending` lists every figure not yet met and every part of the specification not yet
built. A row is dropped or narrowed when its item passes, and none is added except a row whose
reason starts with `tool:`, which marks a fault of signoff itself. A row once met is never listed
again. Nothing is released while the list holds a row, except one that analysis and three recorded
attempts have shown to be out of reach.

## Benches and tests

Every bench runs on one thread (`set num_threads=1`), uses fixed seeds, and bounds its runs by
step count rather than time. Every measurement we write has short tests: a case just past each
limit, both orders wherever a worst or greatest value is picked, and a missing or garbled input,
which must fail. A check that cannot run fails. A failing case we wrote stays in as a listed miss
(`xfail` with its reason) and is never swapped for one that passes.

The front end's `op` bench (`bench/op.sch`) powers the block up from 0 V and reads it 1 ms later,
because ngspice finds no dependable operating point for it (the reasons are in the bench's code
block). A run costs 140 to 180 s of CPU, and `signoff run signoff/wur_fe.toml` runs it six times:
each corner at its own supply and at 1.2 V for the supply-current row, tt included twice.
The vref feeds and Rg still relax with time constants of milliseconds at that point, so their
shifts are those of the settled chain, not quite the DC values.

A planted bug is a patch in `tests/faults/` that signoff applies to a copy, listed as a
`[[fault]]` in the configuration with the part it tests. It starts by saying that it is a
deliberate test bug, and the product itself has no switch for it.

A wrong-kit test uses the made-up kit name `nokit`.
