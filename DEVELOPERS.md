# Working on bellow-cells

The design is described in the architecture and its design review, and our own record of the
review is `doc/design_review.rst`. This page gives the working rules of the repository.

## Repository

| folder | contents |
|---|---|
| `bellow/` | the primitives library: `tech.py`, `devices/`, `structures/`, `netlist.py`, `layout.py`, `testcells.py`, `area.py`, `report.py`, `views.py` |
| `bench/` | ngspice benches that signoff runs on the extracted netlists |
| `signoff/` | configurations, the locked limits copied from the specification, `pending` |
| `sizing/` | sizing as code, and short probe decks under `sizing/probes/` |
| `tests/` | pytest, `cases/` for inputs we write, `fixtures/` for inputs from elsewhere, `faults/` for planted bugs |
| `doc/` | reStructuredText pages, views and generated figure tables |

`make` builds every layout and netlist into `build/`, which is never committed, and neither are
GDS files, waveforms, logs or extraction output. Generated files that are committed (views, figure
tables) say which command wrote them, and that command lives in the repository.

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

A planted bug is a patch in `tests/faults/` that signoff applies to a copy, listed as a
`[[fault]]` in the configuration with the part it tests. It starts by saying that it is a
deliberate test bug, and the product itself has no switch for it.

A wrong-kit test uses the made-up kit name `nokit`.
