Area plan
=========

The front end is planned as device rows with the MIM capacitors on Metal5 and TopMetal1 above
them. The kit's rules allow devices under MIM, so the block's bounding box is the larger of two
extents in one outline: the packed rows and the packed capacitor footprints. The plan also decides
which rows lie under which plate, because a plate couples to every wire below it (review case
SZ2). ``python3 -m sizing.floorplan`` writes the plan to ``sizing/data/floorplan.json`` and the
tables below to ``doc/floorplan_table.rst`` (``--json`` and ``--table`` put them elsewhere). It
takes about a second.

The generator reads two inputs. The devices come from the power-up deck of the whole front end
(``sizing/decks/frontend_powerup_tt.sp``, option ``--netlist``), which ``sizing.frontend`` writes,
so no size is typed twice. The capacitors come from the ``caps`` list of ``sizing/wur_fe.json``
(option ``--chain``) in its new form, one entry per capacitor with ``w_um``, ``l_um``, ``units``,
``c_tt_f``, ``plates`` as [top, bottom], ``footprint_um2``, ``sized_by`` and, for the ratio
capacitors, ``unit``. cap_cmim's first pin is its top plate, so ``plates`` says which net faces the
rows.

Note that the committed figures are those of a stand-in, because the chain does not yet write the
new capacitor list. ``tests/floorplan_standin.py`` makes it from today's files: Cin and Cf as the
chain sizes them, Cc and a single Cfeed of 1 pF each in 40 fF units, Cth from the Rth sizing, Cbp
and Cbn from the slicer netlist (valued at the 40 fF unit's capacitance per area) and Ct1 to Ct4
from the power-up sizing. Its deck is today's with ``pos1`` and ``pos2`` joined into ``pos`` and
the second feed filter and resistor removed. The JSON file's ``command`` names those inputs. Once
the chain lands, the plan is made again with the defaults.

Device rows
-----------

Every transistor and resistor of the deck is put into a group. A device takes the group of the
subcircuit that places it (``fe_bias``, ``fe_detector``, ``fe_ota1`` and so on), or, at the top
level, of the comment section it stands in (``* Rth with Cth``, ``* power-up timer``, ``* settle
buffers``, ``* bypasses``). The nanoampere lines of ``sizing.distribution`` and every copy of a bias
line (``vp``, ``vn``, ``vnn``, ``vpp``) at the size of that line's diode go to the distribution
units, wherever the deck places them. A device that no group takes stops the plan with its name.

Within a group the devices are drawn with the library's own cells, in this order:

.. list-table::
   :header-rows: 1

   * - devices
     - cell
   * - rppd segments in series
     - ``ResArray`` with its dummies and ring (RB)
   * - a pair: two equal sides on one source that is no supply, gates on two nets
     - ``DiffPair``, fingers split where a side needs whole ABBA units
   * - a mirror: a diode and its equal outputs on one gate and source
     - ``Ringed`` (a ``MosArray`` in its guard ring), one letter per drain net
   * - equal single-finger devices in series through inner nodes
     - ``MosString``
   * - distribution copies of one size on one line
     - ``Ringed``, one letter per drain net
   * - anything else, parallel devices merged
     - ``Mos`` with its own tap

Each cell is built with the bellow classes and its bounding box is read with klayout.db, the way
the test cells are measured. Pairs and mirrors come with their rings, so the rings around the
stage-1, stage-2 and slicer pairs, the mirrors and RB are counted. The rules are the layout
check's, so they also find the input pairs of the Rth Gm-C and of the settle buffers and, in the
timer, the Schmitt inverter's input and feedback NMOS on one source. Each of these gets a ring too.

Two kinds of part are estimates. A matched group that no structure draws (the stage-2 mirror with
its 0.15 um fingers, the Rth pair of single 0.3 um fingers, the nano diode and its copy, the
Schmitt pairs) is its devices' bare ``Mos`` cells times the ratio of drawn matched cells to their
bare ``Mos`` cells over the whole block (3.53 here). A gate longer than the 10 um that ``Mos``
draws (the ``vref`` stack and the ``vbd`` diode of the bias block, at 20 um) is the 10 um cell
extended along its gates at the slope of its last micrometre. The space around every cell in the
packed rows is also an estimate, 1 um in both directions, and it is meant to take the wiring to
the neighbours. None of this was drawn as a block.

MIM
---

Each capacitor of the list has a footprint. A plain capacitor is one Metal5 plate under its units
with ``MIM.b`` between them, ``MIM.c`` around them and half the Metal5 space on every side
(``sizing.mim.block_um``). For example, Cbp is one 14 um square, so its footprint is
(14 + 2 x 0.6 + 0.6) um = 15.8 um a side, 249.64 um2. Cin with its Cf is one ``MimArray`` with
its dummy ring, as the library draws it, on the smallest grid that holds both about one centroid:
Cf at the centre, fill units in point-symmetric pairs at the edge and Cin between. For the
stand-in, Cin1/Cf1 is 9 by 5 units with four fill units, and Cin2/Cf2 is 3 by 3 with two. The fill
units are meant to have both plates on the common net.

A MIM unit in the deck that the list does not hold is counted as well, under its instance name.
Today that is the start-up capacitor ``Xbias.Xhold`` of the bias block.

Plates over rows
----------------

Rows go under plates by area, a part straddling two plates where it must. Rows with a large-swing
net go first under plates whose bottom plate is ``vss``, which shields them, then under plates
that carry no sensitive net. Quiet rows go first under the plates of sensitive nets. Only when the
large-swing rows have no other room does a sensitive plate take one, and that part then gets a
Metal4 shield on ``vss``.

The sensitive nets are ``gate``, ``vdet``, ``inn1``, ``inn2``, ``pos`` and ``vth``. The
large-swing nets are ``dout``, the slicer's inverter nets (``stage1``, ``stage2`` and the starve
nodes), the buffer enables, every net of the timer other than supplies and bias lines (ramps,
hold and release lines and the Schmitt nodes) and the gates of the bypass switches. Each named net
must exist in the deck, so a renamed net stops the plan instead of leaving the check. The plan is
refused when

* a capacitor has ``vss`` as its top plate, because the ``vss`` plate must be the Metal5 bottom
  plate that shields the rows, or
* a large-swing net lies under a plate with a sensitive net, with no ``vss`` bottom plate and no
  Metal4 shield between.

A plate with a ``vss`` bottom plate (Cfeed, Cth, Cbn, Ct1 to Ct4) counts as shielded. A unit array
shows the rows both its bottom plates and its common sheet, which reaches down through the gaps
between the unit plates. Cc counts as a plate of ``gate`` although ``rf`` is its bottom plate,
because ``rf`` is no shield on ``vss``.

Results
-------

The plan below is still the stand-in's. The swept chain (sizing page, section "Gain split, stage
loads and poles") gives Cin1 and Cin2 an odd number of units next to one Cf unit, and no
point-symmetric array holds that, so the plan refuses today's list. One trial of the chain with
even counts (stage-1 gain 10, Cin1 16 and Cin2 14 units) was planned with
``python3 -m sizing.floorplan --chain`` on that trial's file, outside the committed files. It gave
7830 um2 of device cells, 10550 um2 of packed rows and 3.95 pF of MIM in 6010 um2 of footprints,
so the rows, not the MIM, now set the box, and they alone are over 7000 um2. The trial was not kept,
because the power-up transient of the whole front end failed at ss_cold with its sizes.

.. include:: floorplan_table.rst

The stand-in plan needs about 15200 um2, more than twice the 7000 um2 that we allow the block and
also over the 10000 um2 limit. The plan records this as a miss, and its test is an expected
failure. Both extents are too large on their own. The device cells alone cover 8300 um2 and the
capacitor footprints 8400 um2, and the box is the MIM's, just ahead of the rows.

Most of the rows are bias and its copies. The 51 distribution units on ``vp`` (44 of them the
stage-1 tail) take 1570 um2 as one ringed array, RB 600 um2, and the controlled resistors about
1500 um2, mostly their 10 um strings and replicas. The slicer's 90 starve devices take about
670 um2. The 0.15 um wide strings and the 20 um gates each cost a whole cell height for a small
gate area.

On the MIM side the dummy ring is the largest single item. Cin1/Cf1 measures 4258 um2 with its
ring and 2400 um2 without, and Cin2/Cf2 672 and 228 um2. The probe of ``MimArray`` found that the
ring moves no ratio by more than 0.02%, so leaving it off these two arrays would save about
2300 um2, but not enough for 7000 um2 alone.

Our goal of 5000 um2 would need, at the packing reached here, about 1.8 pF of MIM in all
(5.5 pF now) and about 3700 um2 of packed rows (11000 um2 now). That is a third of both. The
first levers are the distribution units (the stage-1 tail alone is 44 copies of the 1/4 um PMOS
unit), the controlled-resistor strings and the dummy rings.

Nets under plates
~~~~~~~~~~~~~~~~~

In the stand-in plan no plate needs a Metal4 shield. The large-swing rows (slicer inverters,
timer, buffer enables and switches) fit under Cfeed, Cth and Cbn, whose bottom plates are ``vss``.
Cin1/Cf1, Cin2/Cf2 and Cc lie over quiet rows only, such as the bias block, the distribution units,
both stages and the controlled resistors. The packed rows (11000 um2) are larger than the plates
(8400 um2), so about 2650 um2 of quiet rows lie outside the MIM. The table lists each plate's
groups and the large-swing nets below it.

Where the inputs disagree
~~~~~~~~~~~~~~~~~~~~~~~~~

The JSON file gives the units and plate order that the deck holds for every listed capacitor
(``netlist_caps``), and three differences show in the stand-in:

* Cc is [``gate``, ``rf``] in the list, but the deck draws it as [``rf``, ``gate``], 53 units.
* Cf1 and Cf2 are [``bb1``, ``inn1``] and [``bb2``, ``inn2``] in the list, and the deck has the
  stage input on top.
* In the list, Cin and Cf share their stage input as the bottom plate. ``MimArray`` draws the
  shared net as its common TopMetal1 sheet, so the array would put ``inn1`` and ``inn2`` on top and
  ``vdet``, ``bb1`` and ``bb2`` on the unit plates. The plan records this as ``common_on_top``
  being false.

None of these breaks a rule of the plan, because no capacitor of the three has ``vss`` on a plate,
but the schematic, the deck and the array must agree before layout.

Checks
------

``tests/test_floorplan.py`` builds the stand-in in a temporary folder and plans it. It passes a box
of 6999.9 um2 and refuses 7000 and 7000.1 um2. The outline takes the taller of rows and MIM with
either one taller, and the smallest array among the grids is taken with the sizes in both orders.
A large-swing part under a sensitive plate without a shield is refused, the same part with a shield
or under a ``vss`` bottom plate passes, and a ``vss`` top plate is refused, both alone and in the
stand-in list. The tests fail on a missing or garbled capacitor list, on each garbled entry (no
plates, a fractional unit count, a size that is not a number, one plate, an unknown unit, a missing
ratio capacitor), on a missing or garbled deck, on a plate on a net that the deck does not hold, on
a net name that matches nothing and on a device in an unknown section. Cbp's footprint is compared
with the hand figure above, the ratio grids keep their centroid, and the committed table must be
the one that the committed JSON file gives. The file takes about 5 s.

Not done
--------

The plan places areas, not shapes. It packs rectangles in shelves and does not route, so the
space around the cells, the estimated parts and the straddling of plates are what a layout must
confirm. The netlist's own capacitors are not held to the list. The fill units of the ratio arrays
and leaving out the dummy rings have not been drawn through drc or extraction.
