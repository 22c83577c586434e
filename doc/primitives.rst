Layout primitives
=================

Every primitive draws its kit device from the kit's layers with ``klayout.db`` and writes its own
SPICE line with the same device name and sizes. Layer numbers come from the kit's KLayout layer
properties (``sg13g2.lyp``) when ``bellow.tech`` is first used, and the rule values in
``bellow/tech.py`` carry the names of the SG13G2 layout rules. A test compares each value with the
rule table that the kit's DRC deck reads. Every coordinate lies on the 5 nm grid.

MOS transistor
--------------

``Mos`` draws one ``sg13_lv_nmos`` or ``sg13_lv_pmos`` with any number of fingers. The fingers
stand side by side along x and share their diffusion, so sources and drains alternate between
the gates, starting with a source column at the left. Each diffusion column holds one column of
contacts under a Metal1 strap. Source straps reach a Metal2 source bus and drain straps a Metal2
drain bus through Via1. When the finger is wide enough (0.74 um or more) both buses run across the
diffusion. Otherwise they sit just under it, the drain bus lowest. The gates are joined by a
GatPoly head above the device, contacted along its length and covered in Metal1. With
``gate="both"`` a second head is placed below and the two are joined in Metal1 at the left side,
which lowers the gate resistance of wide fingers.

The bulk tap is a row of contacts under the device. For the NMOS it is a substrate tie in pSD.
For the PMOS it is an NWell tie, and one NWell encloses the device and its tie.

.. list-table:: Parameters
   :header-rows: 1

   * - parameter
     - meaning
     - allowed
   * - ``device``
     - kit device
     - ``sg13_lv_nmos``, ``sg13_lv_pmos``
   * - ``w``
     - width of one finger, um
     - 0.15 to 10, on the 5 nm grid
   * - ``l``
     - gate length, um
     - 0.13 to 10, on the 5 nm grid
   * - ``nf``
     - number of fingers
     - whole number, 1 or more
   * - ``gate``
     - sides with gate contacts
     - ``top``, or ``both`` for w of 0.74 um or more
   * - ``tap``
     - draw the bulk tap
     - ``True`` (default) or ``False``
   * - ``kit``
     - process kit
     - ``ihp-sg13g2`` only

The upper bounds are where the kit's MOS model ends. Anything else is refused with a ``MosError`` (or ``TechError`` for the kit) that names the
parameter. The netlist line carries the total width, so a device of eight 2 um fingers is written
as ``w=16u l=0.13u ng=8``. This is the form the kit model expects.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer
     - shape
   * - ``d``
     - Metal2
     - drain bus
   * - ``s``
     - Metal2
     - source bus
   * - ``g``
     - Metal1
     - upper gate head
   * - ``b``
     - Metal1
     - bulk tap row

A few rules set the pitch. Between two gates the diffusion holds a contact and its Cnt.f spacing
on both sides, so the gate pitch is l + 0.38 um. Fingers narrower than 0.30 um cannot hold a
contact with its Cnt.c enclosure, so the diffusion widens to 0.30 um at each contact column. That
widened pad must keep Gat.d (0.07 um) from the gate, which moves the contact out to 0.14 um from
the gate, and the pitch of such narrow fingers is l + 0.44 um. Metal1 straps are 0.21 um wide so
that Via1 fits with its enclosure. The straps, buses and heads are stretched where needed to meet
the minimum areas M1.d and M2.d. The PMOS pSD reaches 0.30 um past the channel (pSD.i), and the
NMOS tap keeps its pSD 0.30 um from the channel (pSD.j).

Tap
---

``Tap`` draws a substrate or NWell tie as a rectangle of Activ of w by h um, filled with contacts
and covered by one Metal1 plate, which is its port ``tap``. A substrate tap sits in pSD that
encloses the Activ by pSD.c1. A well tap is n+ Activ inside an NWell of its own that encloses it by
NW.e, and a caller that places it inside a larger well simply draws that well too. ``Mos`` draws
its bulk tap with this primitive, and the guard ring of the structures will be built from it.

The contacts stand on the least pitch that Cnt.a and Cnt.b allow, centred in the Activ with at
least Cnt.c to its edge. An array of more than four rows and four columns needs Cnt.b1 (0.20 um)
between its rows, and where that costs the fifth row, four rows at Cnt.b are kept instead. The
Metal1 plate covers the contact rows across the full Activ width and grows to the whole Activ box
when that is needed for M1.d. A small substrate tap has too little pSD for pSD.k (0.25 um2), so its
pSD is stretched along x until the area holds.

.. list-table:: Parameters
   :header-rows: 1

   * - parameter
     - meaning
     - allowed
   * - ``kind``
     - ``substrate`` or ``well``
     -
   * - ``w``, ``h``
     - Activ size, um
     - 0.30 or more each, on the 5 nm grid, area at least 0.122 um2 (Act.d)
   * - ``kit``
     - process kit
     - ``ihp-sg13g2`` only

Anything else is refused with a ``TapError`` that names the parameter.

Test cells
----------

``tc_nmos`` and ``tc_pmos`` each hold four devices in a row, with their bulk taps joined by one
Metal1 rail. Ports ``d1``, ``g1``, ``s1`` and so on are labelled on their metal in the top cell. The
bulk port is ``vss`` (the substrate) in ``tc_nmos`` and ``vnw`` (the NWells) in ``tc_pmos``. Each
cell's generated netlist (``build/netlist/<cell>.spice``) is the schematic that LVS holds it to.

.. list-table:: Devices in both test cells
   :header-rows: 1

   * - device
     - w per finger (um)
     - l (um)
     - fingers
     - gate contacts
   * - 1
     - 0.15
     - 0.13
     - 1
     - top
   * - 2
     - 0.15
     - 10
     - 1
     - top
   * - 3
     - 1.0
     - 0.5
     - 2
     - top
   * - 4
     - 2.0
     - 0.13
     - 8
     - both

Device 2 is the narrow, long kind that the front end uses as a controlled resistor.

``tc_nmos_sweep`` and ``tc_pmos_sweep`` hold 14 more sizes each, chosen at the edges of every
drawing case: fingers just under, at and just over the 0.30 um pad width, 0.735 and 0.74 um around
the least width for gate contacts on both sides, 10 um in width and length, and one to four
fingers. Below the bulk rail hang six lone taps (substrate taps in ``tc_nmos_sweep``, well taps in
``tc_pmos_sweep``) at the edges of the tap cases: the least Activ area in both orientations, a
single contact row, the 1.7 um square that drops to four contact rows, the 1.74 um square that
keeps five rows at Cnt.b1, and a long bar. signoff runs drc, lvs and pex on both cells, and no
bench uses them.

.. image:: img/tc_nmos.png
   :alt: tc_nmos layout

.. image:: img/tc_pmos.png
   :alt: tc_pmos layout

The views are written by ``make doc``, which also writes the bench tables below from the last signoff run.

Verification
------------

signoff checks both test cells with the kit's KLayout DRC deck, runs LVS by extracting the layout
with Magic and matching it with netgen against the generated netlist, and extracts the parasitic
netlist that the benches simulate. LVS is signoff's, and we run no LVS of our own, neither through
the kit's KLayout deck nor otherwise (finding D8 in the design review). Magic extracts every finger
as a device of its own, and netgen merges the parallel fingers before it compares sizes.

The benches ``nmos`` and ``pmos`` (``bench/nmos.sp``, ``bench/pmos.sp``) bias each extracted device
in weak inversion, at a gate-source voltage of 0.35 V and a drain-source voltage of vdd/2, next to
a kit model instance of the same w, l and finger count. Each prints ``id_ratio``, the drain current
of the drawn device over that of the model, once per device. The rows ``nmos_drive`` and
``pmos_drive`` hold every value between 0.98 and 1.02 at tt, ss_cold and ff_hot.

The ratio comes out at 1 within 2e-5, as it should, because the extracted device is simulated with
the same model and only the drawn width and length can move it. The row therefore proves the drawn
size. A test runs the bench with a device 2.5% wider and another 2.5% narrower than drawn, and both
fall outside the row's limits.

.. list-table:: signoff figures of the test cells
   :header-rows: 1

   * - figure
     - tc_nmos
     - tc_pmos
   * - bounding box area (um2)
     - 72.41
     - 84.81
   * - wiring capacitance in the extracted netlist (fF)
     - 15.01
     - 15.91

These figures were printed by ``signoff run signoff/primitives.toml`` (signoff 1.6c) on the layouts
of the commit that added this page. The bench figures below come from the same run.

.. include:: mos_figures.rst
