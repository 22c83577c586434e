Area plan
=========

The front end is planned as device rows with the MIM capacitors on Metal5 and TopMetal1 above
them. The kit's rules allow devices under MIM, so the block's bounding box is the larger of two
extents in one outline: the packed rows and the packed capacitor footprints. The plan also decides
which rows lie under which plate, because a plate couples to every wire below it (review case
SZ2). ``python3 -m sizing.floorplan`` writes the plan to ``sizing/data/floorplan.json`` and the
tables below to ``doc/floorplan_table.rst`` (``--json`` and ``--table`` put them elsewhere). It
takes about a second.

The generator reads two inputs. The devices come from the netlist of the schematic
``design/wur_fe/wur_fe.sch``, which ``make netlist`` writes to ``build/xschem/wur_fe.spice``
(option ``--netlist``), so no size is typed twice. The plan takes the one subcircuit that no other
places as the block, so a deck that holds the netlist inline, such as
``sizing/decks/frontend_powerup_tt.sp`` with the block as ``xdut``, gives the same plan. A missing
netlist is refused with a line that names ``make netlist``. The capacitors come from the ``caps``
list of ``sizing/wur_fe.json`` (option ``--chain``), one entry per capacitor with ``w_um``,
``l_um``, ``units``, ``c_tt_f``, ``plates`` as [top, bottom], ``footprint_um2``, ``sized_by`` and,
for the ratio capacitors, ``unit``. cap_cmim's first pin is its top plate, so ``plates`` says which
net faces the rows. The list names a net inside a sub-block without its instance (Cbp is on
``vbp``), so such a name must be the last part of exactly one inner net (``xslicer.vbp``).

Device rows
-----------

Every transistor and resistor of the netlist is put into a group, one for each sub-block of
``wur_fe``: ``fe_bias``, ``fe_replicas``, ``fe_distribution``, ``fe_detector``, the controlled
resistors ``fe_rg``, ``fe_rfeed``, ``fe_rf1`` and ``fe_rf2``, ``fe_stage1``, ``fe_stage2``,
``fe_rth``, ``fe_slicer``, ``fe_timer``, ``fe_settle`` and ``fe_switches``. A device takes the group
of the sub-block that ``wur_fe`` places it in, however deep it sits below. Every copy of a bias line
(``vp``, ``vn``, ``vnn``, ``vpp``) at the size of that line's diode in ``fe_bias`` goes to
``fe_distribution``, wherever the netlist places it, so the tails of both stages are drawn with the
other ``vp`` copies. A device in a sub-block that no group takes, or one placed in ``wur_fe``
itself, stops the plan with its name. A device with ``m`` above 1 is planned as that many devices,
like the members of a vectored instance (``XMtail[1]`` to ``XMtail[18]``).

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
its 0.25 um fingers, the Rth pair of single 0.3 um fingers, the nano diode and its copy, the
Schmitt pairs) is its devices' bare ``Mos`` cells times the ratio of drawn matched cells to their
bare ``Mos`` cells over the whole block (3.59 here). A gate longer than the 10 um that ``Mos``
draws (the ``vref`` stack and the ``vbd`` diode of ``fe_replicas``, at 20 um) is the 10 um cell
extended along its gates at the slope of its last micrometre. The space around every cell in the
packed rows is also an estimate, 1 um in both directions, and it is meant to take the wiring to
the neighbours. None of this was drawn as a block.

The rows and the plates are packed in shelves, and the outline width is the one that gives the
smallest box. Widths are tried up to the longest side of any part, because a string longer than
the square root of the whole area would otherwise stand on end in every outline tried.

MIM
---

Each capacitor of the list has a footprint. A plain capacitor is one Metal5 plate under its units
with ``MIM.b`` between them, ``MIM.c`` around them and half the Metal5 space on every side
(``sizing.mim.block_um``). For example, Cbp is one 14 um square, so its footprint is
(14 + 2 x 0.6 + 0.6) um = 15.8 um a side, 249.64 um2. Cin with its Cf is one ``MimArray`` with
its dummy ring, as the library draws it, on the smallest grid that holds both about one centroid:
Cf at the centre, fill units in point-symmetric pairs at the edge and Cin between. Because the
chain sizes Cin in pairs of units, such a grid exists. Cin1/Cf1 (16 and 1 units) is 7 by 3 units
with four fill units, and Cin2/Cf2 (14 and 1) is 5 by 3 with none. The fill units are meant to have
both plates on the common net.

A MIM unit in the netlist that the list does not hold is counted as well, under its instance name.
Today that is the start-up capacitor ``xbias.XChold`` of the bias block.

Plates over rows
----------------

Rows go under plates by area, a part straddling two plates where it must. Rows with a large-swing
net go first under plates whose bottom plate is ``vss``, which shields them, then under plates
that carry no sensitive net. Quiet rows go first under the plates of sensitive nets. Only when the
large-swing rows have no other room does a sensitive plate take one, and that part then gets a
Metal4 shield on ``vss``.

The sensitive nets are ``gate``, ``vdet``, ``inn1``, ``inn2``, ``pos`` and ``vth``. The
large-swing nets are ``dout``, the slicer's inverter nets (``xslicer.stage1``,
``xslicer.stage2`` and the starve nodes), the buffer enables of ``fe_settle``, every net of the
timer other than supplies and bias lines (ramps, hold and release lines and the Schmitt nodes) and
the gates of the switches in ``fe_switches``. Each named net must exist in the netlist, so a
renamed net stops the plan instead of leaving the check. The plan is refused when

* a capacitor has ``vss`` as its top plate, because the ``vss`` plate must be the Metal5 bottom
  plate that shields the rows, or
* a large-swing net lies under a plate with a sensitive net, with no ``vss`` bottom plate and no
  Metal4 shield between.

A plate with a ``vss`` bottom plate (Cfeed, Cth, Cbn, Ct1 to Ct4, ``xbias.XChold``) counts as
shielded. A unit array shows the rows both its bottom plates and its common sheet, which reaches
down through the gaps between the unit plates. Cc counts as a plate of ``gate`` although ``rf`` is
its bottom plate, because ``rf`` is no shield on ``vss``.

Results
-------

The figures below are from ``make netlist`` followed by ``python3 -m sizing.floorplan`` with its
defaults, on the sizing with Cin1 at 16 and Cin2 at 14 units. The JSON file's ``command`` names
both inputs.

.. include:: floorplan_table.rst

The plan needs a box of about 15900 um2, more than twice the 7000 um2 that we allow the block and
also over the 10000 um2 limit. The plan records this as a miss, and its test is an expected
failure. The MIM is 3.95 pF in 2620 um2 of units and 6015 um2 of footprints, so the capacitors
alone would fit in 7000 um2. The device rows set the box. Their cells cover 8016 um2, and packed
with their space they take 10793 um2, which is over 7000 um2 even with no packing loss at all. The
outline is 307.6 um wide because the 30 elements of the ``fe_rf2`` string (0.15 by 10 um each)
form one ``MosString`` of 306.6 um, and at that width the shelves fill only about two thirds of
the box.

Five groups take three quarters of the packed rows:

.. list-table::
   :header-rows: 1

   * - group
     - packed (um2)
     - largest part
   * - four controlled resistors
     - 2705
     - the 30-element string of ``fe_rf2`` (927 um2)
   * - ``fe_distribution``
     - 2025
     - one ringed array of 34 ``vp`` units (1543 um2), 31 of them the two stage tails
   * - ``fe_slicer``
     - 1375
     - the ``vbp`` and ``vbn`` mirrors with the tail and starve devices, 49 and 61 units (800 um2)
   * - ``fe_bias``
     - 1145
     - RB as a ``ResArray`` of 27 segments (651 um2)
   * - ``fe_settle``
     - 1116
     - the two buffer pairs and their mirrors (900 um2)

At the outline and packing reached here, a box of 7000 um2 would hold about 4740 um2 of packed rows
and 2.23 pF of MIM, so the rows would have to lose more than half of their area. Our goal of
5000 um2 would need about 3390 um2 of packed rows and 1.59 pF, a third of the rows and 40% of the
MIM. The first levers are on the rows. The controlled resistors and the distribution array are
long strings and many parallel units of small gates, and each cell pays its ring and its height
for little gate area. Folding the ``fe_rf2`` string would only let the outline be squarer, so it
helps the packing but not the rows' own area. On the MIM side the dummy ring is the largest single
item. Cin1/Cf1 measures 2614 um2 with its ring and 1195 um2 without, and Cin2/Cf2 651 and 261 um2,
so leaving the rings off would bring the footprints to about 4200 um2, under the goal.

Nets under plates
~~~~~~~~~~~~~~~~~

No plate needs a Metal4 shield. The large-swing rows (slicer inverters, timer, buffer enables and
switches) fit under Cfeed, Cth, Cbn and Ct1 to Ct4, whose bottom plates are ``vss``. Cin1/Cf1,
Cin2/Cf2 and Cc lie over quiet rows only, such as ``fe_bias``, ``fe_distribution``, ``fe_stage1``
and the controlled resistors. The packed rows are larger than the plates, so about 4780 um2 of
quiet rows lie outside the MIM. The table lists each plate's groups and the large-swing nets below
it.

Where the inputs disagree
~~~~~~~~~~~~~~~~~~~~~~~~~

The JSON file gives the units and plate order that the netlist holds for every listed capacitor
(``netlist_caps``). The schematic draws every capacitor with the list's units and plate order.
One difference is left between the list and the array. In the list, Cin and Cf share their stage
input as the bottom plate, but ``MimArray`` draws the shared net as its common TopMetal1 sheet, so
the array would put ``inn1`` and ``inn2`` on top and ``vdet``, ``bb1`` and ``bb2`` on the unit
plates. The plan records this as ``common_on_top`` being false. It breaks no rule of the plan,
because neither array has ``vss`` on a plate, but the schematic and the array must agree before
layout.

Checks
------

``tests/test_floorplan.py`` netlists ``wur_fe.sch`` with xschem into a temporary folder and plans
it with the committed capacitor list. It passes a box of 6999.9 um2 and refuses 7000 and
7000.1 um2. The outline takes the taller of rows and MIM with either one taller, a long part lies
flat in a wide outline, and the smallest array among the grids is taken with the sizes in both
orders. A large-swing part under a sensitive plate without a shield is refused, the same part with
a shield or under a ``vss`` bottom plate passes, and a ``vss`` top plate is refused, both alone and
in the list. The same devices are read from the netlist inline in a deck, the ``vp`` copies of both
stages land in ``fe_distribution``, ``m=2`` gives two devices, and the netlist holds the listed
units of every capacitor. The tests fail on a missing or garbled capacitor list, on each garbled
entry (no plates, a fractional unit count, a size that is not a number, one plate, an unknown unit,
a missing ratio capacitor), on a missing or garbled netlist, on a second subcircuit that nothing
places, on a plate on a net that the netlist does not hold or on a local name that two sub-blocks
hold, on a net name that matches nothing, on a device in an unknown sub-block and on a device
placed in ``wur_fe`` itself. Cbp's footprint is compared with the hand figure above, the ratio
grids keep their centroid, and the committed table must be the one that the committed JSON file
gives, made from the default inputs. The file takes about 3 s.

Not done
--------

The plan places areas, not shapes. It packs rectangles in shelves and does not route, so the
space around the cells, the estimated parts and the straddling of plates are what a layout must
confirm. The plan does not hold the netlist's capacitors to the list. It records their units and
plate order, and only the tests compare the units. The fill units of the ratio arrays and leaving
out the dummy rings have not been drawn through drc or extraction.
