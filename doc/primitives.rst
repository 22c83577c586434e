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

Test cells
~~~~~~~~~~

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
~~~~~~~~~~~~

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

Tap
---

``Tap`` draws a substrate or NWell tie as a rectangle of Activ of w by h um, filled with contacts
and covered by one Metal1 plate, which is its port ``tap``. A substrate tap sits in pSD that
encloses the Activ by pSD.c1. A well tap is n+ Activ inside an NWell of its own that encloses it by
NW.e, and a caller that places it inside a larger well simply draws that well too. ``Mos`` draws
its bulk tap with this primitive. The guard ring below draws its own closed ring instead.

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

Guard ring
----------

``GuardRing`` is the first structure, in ``bellow/structures/guard_ring.py``. It draws a closed
ring of tie diffusion around whatever it is given and is the only bulk contact of what it
encloses, so the structures place their devices with ``tap=False`` and draw no other tap inside.
A substrate ring is p+ Activ in a pSD ring that encloses it by pSD.c1 (0.03 um) on both edges,
and it ties the substrate. A well ring is n+ Activ inside one NWell that covers the ring and
everything inside it, reaching NW.e (0.24 um) past the ring's outer edge, and it ties the well of
the PMOS devices inside.

The ring is given by its inner Activ edge, a ``klayout.db.Box`` in nm, and by the width of each
side. The bottom and top sides run the full outer width and the left and right sides the full
outer height, so the sides overlap at the corners and Activ, Metal1 and pSD each merge into one
closed ring. Metal1 covers the whole Activ. Every side holds one row of contacts on the least
pitch (Cnt.a + Cnt.b, 0.34 um), centred on the side and across its width. The bottom and top rows
run through the corners, and the left and right columns start Cnt.b clear of them. A wider ring
still has one row, and the width only adds Activ and Metal1. The upper limit of 12.16 um keeps
every part of the Activ within 6 um of its contacts (LU.d, and LU.d1 for the substrate tie).

For example, ``GuardRing("substrate", db.Box(0, 0, 560, 560))`` is the least substrate ring. Its
bottom and top rows hold three contacts each, and each column one more.

.. list-table:: Parameters
   :header-rows: 1

   * - parameter
     - meaning
     - allowed
   * - ``kind``
     - ``substrate`` or ``well``
     -
   * - ``inner``
     - inner edge of the Activ, ``klayout.db.Box`` in nm
     - on the 5 nm grid, at least the least inner box below
   * - ``width``
     - Activ width of each side, um
     - 0.30 (Cnt.a + 2 Cnt.c) to 12.16, on the 5 nm grid
   * - ``kit``
     - process kit
     - ``ihp-sg13g2`` only

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer
     - shape
   * - ``ring``
     - Metal1
     - bottom side of the ring

The inner box must leave room for the ring's own rules. Across the hole the Activ needs Act.b and
the Metal1 needs M1.b (M1.e once the ring is wider than 0.3 um), and the hole must hold Act.e
(0.15 um2). A substrate ring's pSD reaches pSD.c1 into the hole, and that pSD hole needs pSD.b
(0.31 um) across and pSD.l (0.25 um2). A square inner box must therefore be at least 0.56 um
for a substrate ring and 0.39 um for a well ring. Anything else is refused with a
``GuardRingError`` that names the parameter.

Around a set of shapes
~~~~~~~~~~~~~~~~~~~~~~

``GuardRing.around(kind, shapes, width)`` takes the shapes to enclose as ``{layer key: [box]}`` in
nm, for example a ``Mos`` primitive's ``shapes`` or the shapes of several devices placed together.
It grows the bounding box of each layer by the distance in the table below, takes the box that
holds them all, snaps it outward to the grid and grows it to the least inner box if needed. A
side of the ring therefore touches the nearest distance that some rule allows and no more.

.. list-table:: Distances from the enclosed shapes to the inner Activ edge
   :header-rows: 1

   * - enclosed shapes
     - rule
     - distance (um)
     - ring
   * - Activ
     - Act.b
     - 0.21
     - both
   * - GatPoly
     - Gat.d
     - 0.07
     - both
   * - Metal1
     - M1.b, or M1.e and M1.f where either line is wider than 0.3 or 10 um
     - 0.18, 0.22 or 0.60
     - both
   * - Cont
     - Cnt.b, less the inset of the ring's contacts from the inner edge
     - 0.11 at a width of 0.3 um
     - both
   * - Cont on GatPoly
     - Cnt.e
     - 0.14
     - both
   * - SalBlock
     - Sal.d
     - 0.20
     - both
   * - NMOS gate (GatPoly over Activ outside pSD)
     - pSD.j + pSD.c1
     - 0.33
     - substrate
   * - N+ Activ (Activ outside pSD)
     - pSD.d + pSD.c1
     - 0.21
     - substrate
   * - pSD
     - pSD.b + pSD.c1
     - 0.34
     - substrate
   * - EXTBlock
     - EXTB.c + pSD.c1
     - 0.34
     - substrate
   * - NWell
     - NW.f
     - 0.24
     - substrate
   * - pSD
     - pSD.d1
     - 0.03
     - well

We keep M1.e and M1.f whatever the parallel run, although the rules ask for them only over runs
of 1 and 10 um. Metal2 and the layers above are left out, so buses may cross the ring on Metal2.
Cnt.f, Cnt.g1, Cnt.g2, NW.c and NW.e hold by construction once the distances above do, because
the ring's contacts sit at least Cnt.c inside its Activ and a well ring's NWell covers its hole.

``around`` refuses a well ring around an NMOS gate, which its NWell would cover. It also refuses
diffusion that lies more than 20 um from the ring (LU.b for N+ Activ in a substrate ring, LU.a
for P+ Activ in a well ring), because the ring is the only tie. A block more than about 40 um
across in both directions cannot be ringed this way (case P6 in the design review).

Test cell
~~~~~~~~~

``tc_guard_ring`` holds three devices drawn with ``tap=False``, each in the ring that ``around``
gives with the default width of 0.3 um. Ports ``d1``, ``g1``, ``s1`` and so on are labelled on
each device's metal. The two substrate rings are joined by a Metal1 bar along their bottom sides
and labelled ``vss`` once, because every substrate tie is one net. The well ring is labelled
``vnw``.

.. list-table:: Devices in tc_guard_ring
   :header-rows: 1

   * - device
     - ring
     - w per finger (um)
     - l (um)
     - fingers
     - gate contacts
     - rules that set the ring (left, bottom, right, top)
   * - 1
     - substrate
     - 0.3
     - 0.13
     - 1
     - top
     - Act.b and pSD.d, M1.b, Act.b and pSD.d, M1.b
   * - 2
     - substrate
     - 2.0
     - 0.13
     - 8
     - both
     - M1.b, M1.b, Act.b and pSD.d, M1.b
   * - 3
     - well
     - 1.0
     - 0.5
     - 2
     - top
     - Act.b and pSD.d1, pSD.d1, Act.b and pSD.d1, M1.b

.. image:: img/tc_guard_ring.png
   :alt: tc_guard_ring layout

The view is written by ``make doc``.

Verification
~~~~~~~~~~~~

``signoff run signoff/primitives.toml`` (signoff 1.6c) passes drc, lvs and pex on
``tc_guard_ring``, with 3 devices and 11 ports matched, a bounding box of 51.91 um2 and 11.41 fF
of wiring capacitance, on the commit that added this section. There is no bench, because the ring
has no kit model to be held to.

``tests/test_guard_ring.py`` checks that Activ and Metal1 each merge into one polygon with one
hole, the contacts, the refusals just past each limit and the inner boxes of small cases worked
out by hand. It also moves each side of the ring that ``around`` gives around nine devices 5 nm
inwards and measures from the drawn shapes that a rule of the table above is then broken. The same
move was run once through signoff's drc on the three devices of the test cell, in a scratch
configuration that is not committed. The kit's deck flagged every side, with the rules named in
the table of the test cell (M1.b, Act.b, pSD.d and pSD.d1), and the unmoved rings passed.

Bulk current
~~~~~~~~~~~~

A ring is a wire to the bulk, so its only electrical risk is the bulk current of the devices it
ties, which raises the local body through the substrate or well. The probe
``sizing/probes/guard_ring_bulk_tt.sp`` runs the kit models of the three test cell devices alone
at tt, 27 C.

.. list-table:: Kit models at tt, 27 C
   :header-rows: 1

   * - device
     - bulk current, vgs = vds = 1.2 V (pA)
     - bulk current, vgs = 0, vds = 1.2 V (pA)
     - drain current drop for 1 mV of reverse bulk bias at vgs = 0.35 V (%)
     - gmb/gm
   * - NMOS 0.3/0.13 um
     - 134
     - 0.0015
     - 0.37
     - 0.14
   * - NMOS 8 x 2/0.13 um
     - 7206
     - 0.073
     - 0.31
     - 0.12
   * - PMOS 2 x 1/0.5 um
     - 0.047
     - 0.32
     - 0.47
     - 0.18

By hand the drop is gmb/I = (gmb/gm) / (n U_T). With gmb/gm = 0.10 and n = 1.25, the values that
the architecture gives for the weak-inversion NMOS, that is 0.31% per mV, against 0.31 to 0.37%
simulated for the NMOS. Even the wide NMOS fully on drives only 7.2 nA into its ring. To move its
drain current by 0.1% the body must rise by about 0.3 mV, which needs some 40 kOhm between the
device and its ring. That resistance is an estimate and was not extracted, but a ring within a
few micrometres of the channel should lie far below it.

MOS array
---------

``MosArray`` (``bellow/structures/mos_array.py``) lays out equal units of one device type along
rows. A unit is an even number of gate fingers (2 by default) that runs source, drain, source, so
neighbouring units share their source diffusion and every device of an array has one source net.
Each row is one Activ strip that starts and ends with a dummy gate. The dummy's gate and its outer
diffusion are tied to the source, so it is a shorted device that LVS drops, and every unit sees the
same neighbour on both sides.

The order of the units is given as one string of capital letters per row, one letter per unit,
and each letter is mapped to its drain and gate nets. For example ``MosArray("sg13_lv_nmos", 2.0,
1.0, ["ABBA", "BAAB"], {"A": {"d": "da", "g": "ga"}, "B": {"d": "db", "g": "gb"}})`` is the array
of the NMOS pair in ``tc_diff_pair``. Two fingers of a unit are joined by a contacted GatPoly head
above the row. Under each row run the Metal2 buses of its drain nets and then the source bus, and
over it the gate buses, each reached from its straps or heads through one Via1. A net with more
than one bus (a net used in two rows, or the drain and gate of a diode) is joined by a vertical
Metal1 strap to the left of the array. A PMOS array carries its pSD (pSD.c along the row, pSD.i
across it) and one NWell (NW.c), but no tap, because the guard ring around it is its bulk contact.

.. list-table:: Parameters
   :header-rows: 1

   * - parameter
     - meaning
     - allowed
   * - ``device``
     - kit device
     - ``sg13_lv_nmos``, ``sg13_lv_pmos``
   * - ``w``, ``l``
     - width and length of one finger, um
     - w 0.30 (one contact with its Cnt.c) to 10, l 0.13 to 10, on the 5 nm grid
   * - ``rows``
     - unit order, one string per row
     - capital letters, every letter in ``nets``
   * - ``nets``
     - drain and gate net of each letter
     - plain SPICE names, no drain on the source
   * - ``source``
     - source net of every unit and dummy
     - default ``s``
   * - ``fingers``
     - gate fingers per unit
     - even, 2 or more

Its ports are the Metal2 buses of the first row, named by their nets. ``instances(prefix, bulk)``
writes one netlist line per unit (``w`` is the unit's total width, ``ng`` its fingers) and one
shorted device per dummy, and ``centroids()`` gives the centre of gate area of each letter from the
drawn gate boxes. The array takes one source net because of the shared diffusion, so devices with
different sources go into separate arrays (case M1 in the design review).

Common-centroid pair
--------------------

``DiffPair(device, w, l, m, rows=1)`` is devices A and B of ``m`` units each in a ``MosArray``,
inside the guard ring that ``GuardRing.around`` gives (substrate for NMOS, well for PMOS). Each
row holds ``m/rows`` units of each device in the order ABBA, ABBAABBA and so on, and every other
row is swapped (BAAB), so the centroids of A and B coincide in x and in y. A count that cannot
give a common centroid, such as an odd count per row in a single row, is refused.

Current mirror
--------------

``Mirror(device, w, l, n)`` is a diode-connected reference unit R and ``n`` output units O in one
row with R in the middle (OOROO for 1:4), inside its guard ring. The ratio is set by the unit count
only, and every unit has the same w, l and fingers. The reference drain bus is joined to the gate
bus by the array's Metal1 strap, and the source bus is tied to the ring through a Via1 on each of
its vertical sides, because a mirror's source is the rail its bulk sits on. With an odd ``n`` the
reference stands half a unit off the centre of the outputs.

.. list-table:: Ports of the pair and the mirror
   :header-rows: 1

   * - structure
     - port
     - layer
   * - ``DiffPair``
     - ``da``, ``db``, ``s`` under the first row, ``ga``, ``gb`` over it
     - Metal2
   * - ``Mirror``
     - ``dref``, ``dout``, ``s`` under the row
     - Metal2
   * - both
     - ``b``, the ring's bottom side
     - Metal1

Test cells
~~~~~~~~~~

Every structure sits in its own ring, and its ports are labelled with the structure's index
(``da1``, ``ga2`` and so on).

.. list-table:: Structure test cells
   :header-rows: 1

   * - cell
     - contents
     - unit (fingers x w/l, um)
     - bulk
   * - ``tc_mos_array``
     - NMOS devices A to D in rows ABCD and DCBA
     - 2 x 1/0.5
     - ``vss``
   * -
     - PMOS devices A and B in one row AB
     - 4 x 0.5/0.13
     - ``vnw``
   * - ``tc_diff_pair``
     - NMOS pair, 4 units a side, rows ABBA and BAAB
     - 2 x 2/1
     - ``vss``
   * -
     - PMOS pair, 2 units a side, one row ABBA
     - 2 x 1/0.5
     - ``vnw``
   * - ``tc_mirror``
     - NMOS mirror 1:4, sources on ``vss``
     - 2 x 1/2
     - ``vss``
   * -
     - PMOS mirror 1:4, sources on ``vdd``
     - 2 x 1/2
     - ``vdd``

.. image:: img/tc_mos_array.png
   :alt: tc_mos_array layout

.. image:: img/tc_diff_pair.png
   :alt: tc_diff_pair layout

.. image:: img/tc_mirror.png
   :alt: tc_mirror layout

The views are written by ``make doc``. All three cells pass drc, lvs and pex in ``signoff run
signoff/primitives.toml``. The kit's models have no layout-dependent effects, so no bench can see
a centroid (case D11 in the design review). ``tests/test_matched.py`` therefore extracts the gate
nets of ``tc_diff_pair`` from its GDS with ``klayout.db``, finds every gate by the labelled net its
poly reaches, and checks that the gate-area centroids of A and B agree within 1 nm for both pairs.
The same test shows that moving one gate by 1 um breaks the agreement.

The fault ``guard_ring_spacing`` (``tests/faults/guard_ring_spacing.patch``) draws the rings of
both pairs 50 nm closer to their arrays than ``around`` allows, and signoff's drc must fail on
``tc_diff_pair``. In the signoff run on the commit that added it, drc caught it on ``tc_diff_pair``
with pSD.d.

Mirror and pair benches
-----------------------

The bench ``mirror`` (``bench/mirror.sp``) feeds 10 nA into the reference of each mirror of the
extracted ``tc_mirror``, into ``dref1`` for the NMOS mirror and out of ``dref2`` for the PMOS one,
and holds each output drain at its own reference drain voltage with a unity VCVS. At 10 nA every
2/2 um unit stays in weak inversion at all three corners (gm n U_T/Id of 0.96 to 1.00, see the
probes page, "Mirror units in weak inversion"). The bench prints each figure once per mirror, NMOS
first, and stops with a message when a reference gate lies outside the supply or an output
carries less than half a unit, which is what a missing device gives.

.. list-table:: Figures of the mirror bench
   :header-rows: 1

   * - figure
     - meaning
   * - ``iref_na``
     - reference current, nA
   * - ``vgs_ref_v``
     - gate-source voltage of the reference, V (magnitude for the PMOS)
   * - ``ratio_error_pct``
     - abs(Iout / (4 Iref) - 1) x 100, held to 1% by ``mirror_ratio``

The bench ``diff_pair`` (``bench/diff_pair.sp``) runs pair 1 of the extracted ``tc_diff_pair``
(the NMOS pair, 16/1 um a side) from a 1 uA tail on ``s1``, which gives each side an Id/gm of
32.4 mV at tt. Both drains are held at vdd/2, the
gates sit at 0.4 V plus and minus half of a differential voltage, and that voltage is swept from
-60 to 60 mV in 0.1 mV steps. ``vos_mv`` is the differential voltage at which the two drain
currents are equal, positive when side A needs the higher gate. The bench also prints the tail
current as ``itail_na``. It stops when the currents never balance
within the sweep or when side A's current falls as its gate rises. Pair 2 is switched off with
every terminal on vdd.

Offset row
~~~~~~~~~~

Our own stretch row ``diff_pair_offset`` in ``signoff/primitives.toml`` takes the sigma of
``vos_mv`` over 40 mismatch samples at tt and holds it to 1.38 mV, the sigma that the kit's
mismatch parameters predict. For ``samples = N`` signoff runs the deck N times with the kit's
``mos_tt_mismatch`` section and seeds 1 to N, and that section draws delvto, factuo, w and l of
every instance on its own. Magic extracts every finger as an instance, so each side of pair 1 is
eight independent 2/1 um fingers. By hand, delvto gives sqrt(2) x 3.9 mV um / sqrt(16 um2) =
1.379 mV, and factuo gives sqrt(2) x 0.005 / 4 x Id/gm = 0.057 mV with Id/gm = 32.4 mV, so the
sum in quadrature is 1.380 mV. The width and length terms are left out. Each finger's 4 nm of 2 um
and 2 nm of 1 um move the current by 0.2%, and the probe ``sizing/probes/pair_terms_tt.sp`` gives
0.043 and 0.002 mV for them, which moves the sum by 0.05%. ``tests/test_diff_pair_bench.py`` reads the
kit's values from its mismatch library, counts the fingers in the generated netlist, and holds the
row's max to this sum within 0.5%.

The 40 fixed samples read 1.603 mV on the extracted cell, so the stretch row is missed. With 1000
samples the same cell reads 1.391 mV, within 0.8% of the prediction, so the 40 samples simply drew
high. The sigma of 40 samples is itself known only to about 11%, and a cell that matches the kit
exactly misses a max equal to the prediction about half the time.

Tests
~~~~~

``tests/test_mirror_bench.py`` and ``tests/test_diff_pair_bench.py`` run both decks at tt on
netlists in ``tests/cases/``. The specified cells read 0% and 0 mV. An output of 3 units and one
of 5 read 25% (both orders, NMOS and PMOS), outputs 1% wider read just over the row's limit, and
two reference units read 50% with a gate voltage lower by n U_T ln 2, with n between 1.1 and 1.5.
A pair with one unit moved to the other side reads n U_T ln(5/3), 16.6 mV, positive or negative by
the side that lost the unit. A missing reference, output or pair side and exchanged pair drains
stop the run, and garbled output is refused.

Results
~~~~~~~

``mirror_ratio`` is met at every corner.

.. list-table:: mirror bench on the extracted tc_mirror
   :header-rows: 1

   * - corner
     - ``vgs_ref_v``, NMOS
     - ``vgs_ref_v``, PMOS
     - ``ratio_error_pct``, NMOS
     - ``ratio_error_pct``, PMOS
   * - tt
     - 0.1174
     - 0.2632
     - 0.0006
     - 0.0092
   * - ss_cold
     - 0.2331
     - 0.3675
     - 0.0003
     - 0.0029
   * - ff_hot
     - 0.0274
     - 0.1523
     - 0.0015
     - 0.0268

The error is the gate current of the five gates on the reference node, as the probe shows. Note
that the row holds the drains equal, as the specification states it. The probe found that an NMOS
output at vdd/2 carries 1.3 to 2.7 times its share at these units and this current, so a mirror
in the front end must hold its output drain near the reference drain.

The figures above and the 40-sample offset were printed by ``signoff run signoff/primitives.toml``
(signoff 1.6c) on the layouts of the commit that added this section, and the 1000-sample offset by
``signoff sim signoff/primitives.toml diff_pair --samples 1000`` on the same layouts.

MOS string
----------

``MosString(device, w, l, count, gates=None)`` (``bellow/structures/mos_string.py``) is the element
of the controlled resistors: ``count`` equal elements in series on one Activ strip, each at most
10 um long, the end of the kit model's range. Long resistors are therefore made of many elements
rather than one long gate. The strip is contacted only at its two ends (ports ``a`` and ``b``, on
Metal1), and the diffusion between two series gates carries no contact, so it adds no junction
area or Metal1 beyond the 0.18 um poly space (Gat.b). Under 0.30 um width the end contacts sit on a
wider Activ pad, as in ``Mos``.

Every element has its own contacted GatPoly head above the strip. Each gate net has a Metal2 bus
over the row, and each head reaches its bus through a Metal1 strap and one Via1. With
``gates=None`` every element is on one net and the bus is port ``g``. Otherwise ``gates`` names the
gate port of every element, for example ``["ga", "gb", "ga"]``, and each named port is the bus of
that net. Where the head (0.30 um) is wider than the gate, the gates move apart so that
neighbouring heads keep Gat.b and M1.b.

The bulk tap is a row under the strip, as in ``Mos``. An NMOS string carries a substrate tap (port
``sub``). A PMOS string sits in an NWell of its own with an n-well tap (port ``w``), so its well can
be driven, for instance from the odd-law drive of Rth. Two PMOS strings on different well nets
must stand 1.8 um apart (NW.b1).

.. list-table:: Parameters
   :header-rows: 1

   * - parameter
     - meaning
     - allowed
   * - ``device``
     - kit device
     - ``sg13_lv_nmos``, ``sg13_lv_pmos``
   * - ``w``, ``l``
     - width and length of one element, um
     - w 0.15 to 10, l 0.13 to 10, on the 5 nm grid
   * - ``count``
     - elements in series
     - 1 or more
   * - ``gates``
     - gate port of each element, or ``None`` for one port ``g``
     - plain SPICE names, one per element, none of ``a``, ``b``, ``w``, ``sub``

A parameter out of range is refused with a ``MosStringError`` that names it.
``instances(prefix, nets)`` takes a net for every port and writes one kit line per element from
``a`` to ``b``. The inner nodes are named after the prefix (``X1_n1``, ``X1_n2`` and so on), and
``device_area_um2`` is ``count`` x w x l.

The layout check does not take two elements on different gate nets for a pair, because the node
between them touches exactly two devices and nothing else (case S6 in the design review). The
cases ``nmos_string_two_gates`` and ``pmos_string_two_gates`` hold this, as
``doc/layout_check.rst`` lists.

Test cell
~~~~~~~~~

.. list-table:: ``tc_mos_string``
   :header-rows: 1

   * - string
     - elements (count x w/l, um)
     - gate nets
     - ports
   * - NMOS
     - 4 x 0.15/10
     - one
     - ``a1``, ``b1``, ``g1``, ``vss``
   * - PMOS
     - 3 x 0.15/5
     - ``g2a``, ``g2b``, ``g2a``
     - ``a2``, ``b2``, ``g2a``, ``g2b``, ``w2``
   * - PMOS
     - 3 x 1/0.13
     - ``g3a``, ``g3b``, ``g3b``
     - ``a3``, ``b3``, ``g3a``, ``g3b``, ``w3``

The short string is there for drc, because its heads are wider than its gates and set the gate
spacing. The cell passes drc, lvs and pex in ``signoff run signoff/primitives.toml`` on the commit
that added this section, and ``make check-layout`` finds no group in it. The NMOS string reads an
overhead of 12.4 in the area table written by ``make area`` on the same commit. Nearly all of it is
height, because the head, the gate bus and the tap stack to 1.8 um over a 0.15 um strip. No bench runs on the cell yet, so the strings' resistance on the extracted netlist is
not held to the kit model. ``tests/test_mos_string.py`` reads the element count, W and L of each
string and the position of every contact on the strip from the built GDS, and follows the series
chain and the gate nets of a two-net string by extraction with ``klayout.db``.

.. image:: img/tc_mos_string.png
   :alt: tc_mos_string layout

Poly resistor
-------------

``Rppd`` draws a kit ``rppd`` (unsalicided p+ poly) as one or more straight segments in series.
Each segment is a GatPoly strip w wide with a contact head at both ends, and each is one kit
device in the netlist. The segments stand side by side and are joined head to head in Metal1,
first at the top, then at the bottom, and so on, so the current never turns inside the poly. No
bend enters the extracted length, and the drawn resistor is the plain sum of its segments.

Magic recognises the resistor body as GatPoly under EXTBlock, SalBlock and pSD, without nSD, and
takes the poly outside that region as the terminals. The kit's KLayout LVS deck asks for the
PolyRes marker (128/0) over that region as well and finds no rppd without it. The generator
therefore draws SalBlock over the body alone, from y = 0 to y = l, and the head poly beyond it
stays salicided. Each segment gets its own PolyRes box over exactly its body, w by l, which is
where the kit's rppd PCell puts the marker too. The marker must not reach into a head, because
Magic's GDS input rules take PolyRes out of the terminal poly and count it as resistor only under
SalBlock. One SalBlock covers the bodies of all segments, and one pSD and one EXTBlock box covers
the whole resistor. The bulk is the substrate under the resistor, which the caller names in the
netlist and ties with a substrate tap of its own.

``tests/test_rppd.py`` holds the PolyRes boxes to the bodies (GatPoly under SalBlock), one box
each, for every test size, and the same comparison refuses a resistor whose marker was removed,
shortened or narrowed by one grid step, lengthened into a head, or drawn twice.

Each head is 0.43 um long. Its contacts sit 0.20 um from the body (Rppd.c, which is both a
minimum and a maximum), the poly reaches Cnt.d (0.07 um) past them, and as many contacts as fit
across w are placed on the Cnt.a and Cnt.b pitch. A 0.5 um strip holds one contact, and from
0.64 um on it holds two. The head metal ends M1.c1 (0.05 um) past the contacts on every side.
pSD and EXTBlock reach 0.20 um past the outer strips, which covers the SalBlock (Sal.c), and
0.18 um past the head ends (Rppd.b, Rppd.d). A resistor of n segments is therefore
n w + 0.18 (n - 1) + 0.40 um wide and l + 1.22 um tall.

.. list-table:: Parameters
   :header-rows: 1

   * - parameter
     - meaning
     - allowed
   * - ``w``
     - width of every segment, um
     - 0.50 (Rppd.a) to 1000, on the 5 nm grid
   * - ``l``
     - body length of every segment between its heads, um
     - 0.50 (Rppd.e) to 1000, on the 5 nm grid
   * - ``segments``
     - number of segments in series
     - whole number, 1 or more
   * - ``kit``
     - process kit
     - ``ihp-sg13g2`` only

The lower bounds are layout rules. The model card states no valid range, so the upper bound is
the largest rppd in the kit's device parameters. Anything else, including NaN, infinite values,
booleans and strings, is refused with an ``RppdError`` that names the parameter.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer
     - shape
   * - ``a``
     - Metal1
     - bottom head of the first segment
   * - ``b``
     - Metal1
     - free head of the last segment, at the top for an odd count and at the bottom for an even one

``instances(name, a, b, bulk)`` gives the netlist lines. A single segment keeps the name, and
segment k of several is ``<name>_k`` with inner nets ``<name>_n1``, ``<name>_n2`` and so on. For
example ``Rppd(1.0, 4.0, 3).instances("XRB", "top", "bottom", "vss")`` gives
``XRB_1 top XRB_n1 vss rppd w=1u l=4u`` and two more lines down to ``bottom``.

Pitch
~~~~~

The segment pitch is w + 0.18 um, set by the GatPoly space Gat.b, which is also the least poly
space of the kit's own rppd device. The shared SalBlock is what makes this possible. With one
SalBlock per segment, each would have to reach 0.20 um past its strip (Sal.c) and keep 0.42 um
from the next (Sal.b), so the strips would stand 0.82 um apart. Inside one SalBlock only the poly
space applies. The head metal of two neighbours that are not joined stands 0.22 um apart, which
clears M1.b (0.18 um), and their contacts stand at least 0.32 um apart.

Resistance
~~~~~~~~~~

By hand, a segment is 260 Ohm per square (``rsh_rppd`` at typical) times l/w, plus 35 Ohm um / w
for each of its two heads (``rzspec``). ``Rppd.nominal_ohm`` returns this sum. The model card
widens the body by 6 nm in the subcircuit and again by 6 nm in the model, so the simulated value
is 260 l / (w + 0.012) + 70 / w Ohm, and the hand value of a 0.5 um wide resistor reads up to
2.4% high. Every extra segment adds two heads, which is the price of straight bodies.

The probe ``sizing/probes/rppd_tt.sp`` ran the kit model alone at tt, 27 C, with 0.1 V across
every resistor.

.. list-table:: Kit model at tt, from rppd_tt.sp
   :header-rows: 1

   * - case
     - model (Ohm)
     - model over hand value
     - share of the two heads
   * - 0.5/0.5 um
     - 393.9
     - 0.985
     - 0.355
   * - 0.5/50 um
     - 25531
     - 0.977
     - 0.005
   * - 1/4 um
     - 1097.7
     - 0.989
     -
   * - 2/2 um
     - 293.5
     - 0.995
     -
   * - 5/0.5 um
     - 39.94
     - 0.998
     - 0.351

Four 0.5/10 um segments in series gave 20873 Ohm against 20453 Ohm for one 0.5/40 um body, 2.1%
more for the six extra heads. The model's own bend term (b = 1, ps = 0.18 um) made the same
40 um 1.8% longer than straight. Raising the voltage from 0.1 to 1.2 V moved the 0.5/50 um
resistor by 2.4 ppm, so the bias of the bench does not matter.

Test cells
~~~~~~~~~~

``tc_rppd`` holds four resistors in a row, their bodies level: a short 0.5/0.5 um, a long
0.5/20 um, four 0.5/10 um segments and three 1/4 um segments. Ports ``a1``, ``b1`` and so on
are labelled on the head metal. One substrate tap (the ``Tap`` primitive, 2 by 0.3 um) sits 1 um
below the lowest EXTBlock and is labelled ``vss``. It is the only substrate net, and every
resistor's bulk is ``vss`` in the generated netlist. The gap keeps the tap's pSD well clear of
EXTB.c (0.31 um).

``tc_rppd_sweep`` holds five more resistors for drc, lvs and pex only: 0.505 um (off the 10 nm
grid), 0.635 and 0.64 um (around two head contacts), 2 um and 10 um wide, with two to six
segments.

.. image:: img/tc_rppd.png
   :alt: tc_rppd layout

The view is written by ``make doc``.

The kit's KLayout LVS deck (``run_lvs.py`` in the kit's ``libs.tech/klayout/tech/lvs``) was run
once as a probe on ``tc_rppd``, ``tc_rppd_sweep`` and ``tc_res_array``, before and after PolyRes was
added, with ``python3 run_lvs.py --layout=CELL.gds --netlist=CELL.spice --topcell=CELL``. Before, its
extracted netlists held no rppd at all, and after, they held 4, 5 and 4, one per resistor or array
device once the deck had merged the segments in series (9, 17 and 10 with ``--no_simplify
--no_series_res --no_parallel_res``, where only the four dummies of ``tc_res_array``, shorted to
``vss``, are missing). Its comparison did not match for other reasons, and the deck is no part of
our sign-off.

Bench
~~~~~

``bench/rppd.sp`` holds the extracted ``tc_rppd`` and, beside it, the kit model at the same w, l
and segment count, with the segments in series. An operating point puts vdd/2 across every
resistor with the bulk on ground. The deck prints ``r_model_ohm``, the model's resistance, and
``r_ratio``, the drawn resistance over the model's, once per resistor. The row ``rppd_value``
holds every ratio between 0.98 and 1.02 at tt, ss_cold and ff_hot. An open resistor would make
the ratio a division by zero and leave an empty figure, so the deck stops with exit code 1 and
names the resistor instead.

The ratio comes out at 1.00000 for every resistor at every corner, because Magic extracts each
segment with the drawn w and l and the extracted netlist carries wire capacitance only. The row
therefore proves the drawn size. The tests run the bench at tt on a netlist with the long resistor
3% longer (ratio 1.030) and the three-segment resistor 3% shorter (0.972), and both leave the row.
They also hold ``r_model_ohm`` within 3% of the hand value above, which a factor of two or a
swapped w and l would miss.

With ``parasitics = "rc"`` the short 0.5/0.5 um resistor reads 1.030 at tt, 1.025 at ss_cold and
1.036 at ff_hot, outside the row, and the other three stay below 1.003. Magic then adds 15 Ohm for
the single contact of each head and marks the device ``postsim=1``, which takes only
4.5 Ohm um / w (9 Ohm at 0.5 um) out of the model's head term. The configuration keeps the default
``"c"`` extraction for ``tc_rppd``, as for every other test cell. A short resistor whose value
matters to a few percent should be made wider, or the head terms should be checked with ``"rc"``
extraction in its own cell.

.. include:: rppd_figures.rst

The figures in the table and the area of 259.67 um2 and wiring capacitance of 12.89 fF of
``tc_rppd`` were printed by ``signoff run signoff/primitives.toml`` (signoff 1.6c) on the commit
that added this section. The ``"rc"`` figures come from one run of the same configuration with
that key added to ``tc_rppd``, which is not committed.

Resistor array
--------------

``ResArray`` (``bellow/structures/res_array.py``) places equal rppd units side by side in one row,
for resistors whose ratio must hold. A unit is one straight strip w by l, drawn exactly as ``Rppd``
draws its segments, and the whole row shares one SalBlock, one pSD and one EXTBlock as the segments
of an ``Rppd`` do. Every unit, the dummies included, has its own PolyRes box over its body. The
order of the units is a string with one capital letter per unit, one letter per device, and it must
be common-centroid, so that the mean position of every device's units is the same. A dummy unit
stands at both ends of the row, so every unit has a strip on both sides at the same pitch. The ratio
is set by the unit count only, and every unit has the same w and l.

For a ratio a:b the order can be left to the generator with ``ratio=(a, b)``. It mirrors the order
about the middle of the row, so ``ratio=(1, 4)`` gives BBABB and ``ratio=(2, 2)`` gives BAAB. Two odd
counts cannot share a centre in one row (1:3 is refused, and 2:6 gives the same ratio).

The units of a device are joined in series, head to head, from the bottom head of its leftmost unit,
alternately at the top and at the bottom, as ``Rppd`` joins its segments. In BBABB the join from the
second to the third B unit hops over the A unit. Every head, dummies included, has its own Metal1 pad
over its contact row and a Metal1 strap 0.21 um wide, all equally long (0.695 um past the pad when
the joins need one track). The joins run on Metal2 tracks just past the pads, each reached through one Via1 at either end.
Joins that overlap along the row go on further tracks, 0.41 um apart. The ports sit on Metal2 pads
beyond the last track, each over one Via1 on its strap, and the pads run out over the ring so that
they can be reached from outside. Every head of every unit therefore has one contact row and one
Via1, and no metal but the heads lies near a body. The dummies have no via, and both of their straps
reach into the ring.

The row sits in a substrate ring from ``GuardRing.around``, which is its bulk contact and ties the
dummies. The ring is set by EXTB.c on the sides and by M1.b to the strap ends at the top and the
bottom. For example ``ResArray(0.5, 10.0, ratio=(1, 4))`` is array 1 of ``tc_res_array``, 6.32 by
13.23 um with the ring's pSD, 3.3 times its 25 um2 of body area.

.. list-table:: Parameters
   :header-rows: 1

   * - parameter
     - meaning
     - allowed
   * - ``w``, ``l``
     - width and body length of every unit, um
     - as ``Rppd``: 0.50 to 1000 each, on the 5 nm grid
   * - ``pattern``
     - unit order, one capital letter per unit
     - common-centroid, for example ``BBABB`` or ``ABCCBA``
   * - ``ratio``
     - unit counts (a, b) of devices A and B, in place of ``pattern``
     - whole numbers, 1 or more, not both odd
   * - ``kit``
     - process kit
     - ``ihp-sg13g2`` only

Anything else is refused with a ``ResArrayError`` that names the parameter, and so is an order whose
centroids differ, such as ``ABB``.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer
     - shape
   * - ``aa``, ``ab``, ``ba``, ``bb``, ...
     - Metal2
     - pad of port a or b of each device (``aa`` is port a of device A), out over the ring
   * - ``bulk``
     - Metal1
     - bottom side of the ring

``instances(prefix, nets)`` writes one kit ``rppd`` line per unit, each device in series from its a
to its b port with inner nets named after the prefix, and a shorted line per dummy, which LVS drops.
For array 1 of ``tc_res_array`` that is ``X1A1 aa1 ab1 vss rppd w=0.5u l=10u``, four lines from
``ba1`` through ``X1B_n1`` to ``X1B_n3`` to ``bb1``, and ``X1DUM1 vss vss vss rppd w=0.5u l=10u``
twice. ``device_area_um2`` is the body area of the units without the dummies, and ``centroids()``
gives the centre of body area of each device from the drawn bodies.

Wiring
~~~~~~

A head is not free. Magic extracts 15 Ohm for each contact cut on poly and 9 Ohm for each Via1, the
values of the kit's typical ITF, and a 0.5/10 um unit is only about 5.2 kOhm. In the ratio, wiring
that every unit carries alike cancels. What counts is R_B - 4 R_A, the wiring that device B has
beyond four times A's.

The first draft (commit 49ddebe) had its ports on the Metal1 straps without a via, so the three
joins of B carried six Via1 that A had no counterpart for. The probe
``sizing/probes/res_array_tt.sp`` applies 0.1 V per unit to the netlist that signoff extracted with
``parasitics = "rc"``, next to a single unit of the kit model, at tt. On the draft it gave the
figures below, and the 1 um array missed the 0.5% row. Its unit is half the resistance, so the same
54 Ohm of vias weighs twice as much.

.. list-table:: Probe res_array_tt.sp on the extracted tc_res_array, tt
   :header-rows: 1

   * - figure
     - draft, 0.5/10 um
     - draft, 1/10 um
     - built, 0.5/10 um
     - built, 1/10 um
   * - unit alone, as extracted (``postsim=1``), Ohm
     - 5200.1
     - 2630.2
     - 5200.1
     - 2630.2
   * - wiring of A, Ohm (share of R_A)
     - 30.1 (0.57%)
     - 10.1 (0.38%)
     - 48.9 (0.93%)
     - 28.9 (1.09%)
   * - wiring of B, Ohm (share of R_B)
     - 175.8 (0.84%)
     - 96.6 (0.91%)
     - 194.5 (0.93%)
     - 115.4 (1.09%)
   * - R_B - 4 R_A, Ohm
     - 55.5
     - 56.4
     - -0.86
     - 0.016
   * - ratio error, %
     - 0.265
     - 0.534
     - 0.0041
     - 0.00016

The built array puts one Via1 under every port as well, which is the routing described above. Every
unit then carries two contact rows and two Via1, and only metal is left in R_B - 4 R_A. By hand, with
0.11 Ohm per square of Metal1 and 0.088 of Metal2, a port head has its via 0.455 um further out than a
join head, which is 0.24 Ohm more of strap, and another 0.11 Ohm of Metal2 pad up to its label, so
0.344 Ohm in all. Device B has six join heads and two port heads, and 4 A has eight port heads, so
the heads give 6 x -0.344 = -2.07 Ohm. B's tracks span four unit pitches, 1.20 Ohm at 0.5 um
(0.68 um pitch) and 2.08 Ohm at 1 um (1.18 um pitch). That gives -0.87 Ohm and +0.01 Ohm, and
ratio errors of 0.0041% and 0.0001%. Magic's extraction gives -0.868 and +0.012 Ohm for the same sums,
and the bench gives 0.00409% and 0.00016%. The 1 um figure is the difference of two terms of 2 Ohm,
and the model's own floor (below) is of the same size, so only its smallness is meaningful.

Test cell
~~~~~~~~~

``tc_res_array`` holds two 1:4 arrays (BBABB) of a 0.5/10 um unit (about 5.2 kOhm) and a 1/10 um
unit (about 2.6 kOhm), each in its own ring. Ports ``aa1``, ``ab1``, ``ba1``, ``bb1`` and so on are
labelled on the Metal2 pads. The two rings are joined by a Metal1 bar along their bottom sides and
labelled ``vss`` once, because every substrate tie is one net. Its configuration entry sets
``parasitics = "rc"``, as the only test cell that does, so that the bench sees the contacts, vias and
wires that the ratio depends on.

.. image:: img/tc_res_array.png
   :alt: tc_res_array layout

The view is written by ``make doc``. On the built routing, a scratch configuration (not
committed) ran drc, lvs and pex on eight more arrays: ABBA, whose nested joins take two tracks,
ABCCBA and ABCDDCBA with three and four devices, BAB, AABBAA, ABBAABBA, a single unit, and widths of
0.505, 0.64, 2 and 10 um. All passed.

``tests/test_res_array.py`` checks from the drawn shapes that the units are equal straight bodies at
one pitch, drawn as ``Rppd`` draws them, that PolyRes covers exactly every body, dummies included (a
unit whose marker was removed or shortened by one grid step is refused), that every unit head has
one contact row and one Via1, that no metal lies over a body, and the metal widths, spaces and
areas. From the GDS of the test cell it follows the drawn wiring with ``klayout.db`` from the labels
to the bodies and checks that A has one unit and B four, that the dummies at both ends of each row
are on ``vss``, and that the centroids of A and B agree within 1 nm. Moving one unit by a pitch
breaks the agreement.

Bench
~~~~~

``bench/res_array.sp`` holds the extracted ``tc_res_array`` with vdd/12 across each A unit and vdd/3
across each B device (0.1 V per unit at tt), bulk on ground. Every unit then carries the same current
at the same field, so the model's voltage and self-heating terms drop out of the ratio. It prints
``r_a_ohm`` and ``r_b_ohm``, each device's voltage over its current, and ``ratio_error_pct``,
abs(R_B / (4 R_A) - 1) x 100, once per array. The row ``res_array_ratio`` holds the ratio error to
0.5% at every corner. A device that carries less than 1 uA is open, and a device whose current does
not return at its own b port has found another net. Both stop the run with exit code 1 and name the
device, so no figure is printed.

``tests/test_res_array_bench.py`` runs the deck at tt on netlists in ``tests/cases/``. The cell as
generated, with no wiring, reads 0.00005%, which is the model's bulk term, because the four B units sit
at different potentials. B units 0.53% longer (l = 10.053 um) read 0.516%, just past the row. A B device of five units and an A
device of two read 25% and 50%, in both orders over the two arrays. A missing unit and a join moved
onto another port stop the run, and garbled output is refused. The test also builds the test cell's
netlist with the hand wire values above as resistors between the units, and the bench reads 0.00407%
on it against 0.00411% by hand for the 0.5 um array, which a factor of two would miss. The same hand
value is held to the 0.00409% of the extracted cell within 10%.

.. list-table:: res_array bench on the extracted tc_res_array
   :header-rows: 1

   * - corner
     - ``r_a_ohm``, 0.5 um
     - ``r_b_ohm``, 0.5 um
     - ``ratio_error_pct``, 0.5 um
     - ``r_a_ohm``, 1 um
     - ``r_b_ohm``, 1 um
     - ``ratio_error_pct``, 1 um
   * - tt
     - 5248.98
     - 20995.0
     - 0.00409
     - 2659.02
     - 10636.1
     - 0.00016
   * - ss_cold
     - 5710.96
     - 22843.0
     - 0.00376
     - 2892.71
     - 11570.9
     - 0.00014
   * - ff_hot
     - 4785.66
     - 19141.8
     - 0.00449
     - 2424.66
     - 9698.64
     - 0.00017

``res_array_ratio`` is met at every corner with a margin of about 100. These figures, the area of
226.76 um2 and the wiring capacitance of 30.62 fF of ``tc_res_array`` were printed by ``signoff run
signoff/primitives.toml`` (signoff 1.6c) on the layouts of commit 377ce97. The draft figures in the
probe table come from the probe on the extraction of commit 49ddebe, and the built ones from the same
probe on commit 377ce97.

MIM capacitor
-------------

``Cmim`` draws one ``cap_cmim``. The MIM is w wide along x and l long along y, with its lower left
corner at the origin, and it sits on a Metal5 bottom plate that encloses it by exactly 0.6 um
(MIM.c). The top plate is reached from TopMetal1 through an array of Vmim, which the SG13G2 layout
rules (section 6.11) allow in place of TopVia1 within the MIM. Nothing else is drawn. The ports are
the plates themselves, so there are no leads, and the bounding box is the Metal5 plate.

The via array fills the MIM. Each Vmim is a 0.42 um square (TV1.a) on a 0.84 um pitch (TV1.b), and
the array is centred on the MIM with as many vias as keep 0.42 um (TV1.d) from the MIM edge. The
TopMetal1 plate covers the array with exactly that enclosure, so it stays over the MIM, where it
adds no capacitance of its own to the bottom plate. A MIM narrower than 1.26 um holds a single via
that keeps only the 0.36 um of MIM.d, and a TopMetal1 plate narrower than 1.64 um (TM1.a) is grown
to 1.64 um about the array. TopMetal1 reaches past the MIM only where the MIM itself is narrower
than 1.64 um, by 0.25 um on each side of the least capacitor. For example, a 10 x 10 um capacitor holds 11 x 11 vias under a
TopMetal1 plate of 9.66 um, and the least one, 1.14 x 1.145 um, holds one via under a 1.64 um
square.

.. list-table:: Parameters
   :header-rows: 1

   * - parameter
     - meaning
     - allowed
   * - ``w``
     - MIM width along x, um
     - 1.14 or more (MIM.a), on the 5 nm grid
   * - ``l``
     - MIM length along y, um
     - 1.14 or more (MIM.a), on the 5 nm grid
   * - ``w`` x ``l``
     - MIM area, um2
     - 1.3 (MIM.f) to 5625 (MIM.g)
   * - ``kit``
     - process kit
     - ``ihp-sg13g2`` only

The kit's model card states no valid range for ``cap_cmim``, so MIM.g is the only upper bound. A
square capacitor of 1.14 um is refused because its area of 1.2996 um2 is below MIM.f, and the
least capacitor is therefore 1.14 x 1.145 um. Anything else is refused with a ``CmimError`` that
names the parameter.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer
     - shape
     - model pin
   * - ``top``
     - TopMetal1
     - top plate over the Vmim array
     - PLUS
   * - ``bottom``
     - Metal5
     - bottom plate
     - MINUS

The netlist line puts the top plate first, as the kit model and signoff's LVS expect, for example
``XC1 top bottom cap_cmim w=2u l=20u``. Magic extracts w along x and l along y, the same way round,
as the extracted netlist of the long capacitor in the test cell shows. Note that signoff's LVS
compares a ``cap_cmim`` by its area alone. A scratch run passed with w and l of the long capacitor
swapped in the schematic, and with 4 x 10 um in place of 2 x 20 um, so LVS cannot tell a drawn
shape from another of the same area. ``tests/test_cmim.py`` holds the MIM to exactly w by l.

The kit's KLayout deck does not check Vmim at all, apart from MIM.h, which asks for at least one
via over every MIM. A Vmim of the wrong size, too close to its neighbour, to the MIM edge or to
the TopMetal1 edge passes the deck, as a scratch layout with each of these faults showed. The tests in
``tests/test_cmim.py`` therefore hold every drawn size to TV1.a, TV1.b, MIM.d and TV1.d, and
check that the plates are no larger than these rules make them.

Test cell
~~~~~~~~~

``tc_cmim`` holds three capacitors in a row, 10 um apart so that Magic extracts no coupling
between them. Ports ``top1`` and ``bottom1`` and so on are labelled in the top cell, the top plate
at its centre and the bottom plate on the Metal5 ring left of the MIM, where no MIM lies over it.
The cell has no substrate tap. Magic's extraction ties the substrate to ground, which is where the
bench needs it.

.. list-table:: Capacitors in tc_cmim
   :header-rows: 1

   * - capacitor
     - w x l (um)
     - Vmim
     - kit model at tt (fF)
   * - 1, least
     - 1.14 x 1.145
     - 1
     - 2.141
   * - 2, square
     - 10 x 10
     - 121
     - 151.6
   * - 3, long
     - 2 x 20
     - 23
     - 61.76

Bench
~~~~~

The bench ``cmim`` (``bench/cmim.sp``) drives every top plate of the extracted ``tc_cmim`` with
its own 1 V AC source at a DC level of vdd, and holds every bottom plate at 0 V. The substrate is
at ground as well. Beside the test cell, a kit model of each size is driven in the same way. One AC
run at 1 MHz gives each capacitance as the imaginary part of its source current over 2 pi f. The
bench prints ``c_model_ff``, the kit model's capacitance, and ``c_ratio_size``, the drawn
capacitor's over the model's, once per capacitor for the figure tables. The least capacitor has a
row of its own, ``cmim_value_least``, which reads ``c_ratio_least``. For the other sizes the bench
prints one ``c_ratio``, the ratio with the least room to the nearer limit of ``cmim_value``. Note
that this is not the ratio farthest from 1, because the window is not centred on 1. A ratio of
1.045 passes while one of 0.978 fails.

The ratio therefore includes the MIM and every capacitance of the top plate and its TopMetal1, to
the bottom plate and to the substrate. The bottom plate's own capacitance to the substrate is
shorted and does not count. All top plates move together, so a capacitance between two of them
would not count either, which is why the capacitors stand apart. We drive the top plate because
it is the one users put on the sensitive node, and because its parasitic capacitance is the
smaller one. The rows ``cmim_value`` and ``cmim_value_least`` hold their ratios between 0.98 and
1.05 at tt, ss_cold and ff_hot.

The kit model is an area term of 1.5 fF/um2 (scaled by 0.9 at bcs and 1.1 at wcs) and a perimeter
term of 0.04 fF/um. The probe ``sizing/probes/cmim_model_tt.sp`` ran it alone at tt for five
sizes, and every value equals the hand figure 1.5 w l + 0.08 (w + l) in fF. The perimeter is 8.5%
of the least capacitor (2.141 fF) and 2.1% of a 5 um square. A test runs the bench on the
generated netlist at tt, where every ratio is 1, and compares ``c_model_ff`` with the same hand
figure within 2%. Other tests run it on netlists in ``tests/cases/`` with a capacitor too large,
too small or missing, just past each limit for both rows, with the worst of the two other sizes
first and then second, and with known wiring capacitances, which count or do not count as stated
above.

Results
~~~~~~~

The square and the long capacitor meet ``cmim_value`` at every corner, and the least one misses
``cmim_value_least`` at every corner by 16 to 19%.

.. include:: cmim_figures.rst

The least capacitor cannot meet 1.05 with any top plate that the rules allow. Magic's extraction
gives its top plate 0.139 fF to the bottom plate and 0.239 fF to the substrate, which is 0.378 fF
against a 5% budget of 0.107 fF at tt and 0.097 fF at ff_hot. By hand, (2.141 + 0.139 + 0.239) /
2.141 = 1.1767, the bench's figure at tt. Both parts come from the 1.64 um TopMetal1 square that
TM1.a forces over a MIM of 1.14 um. Its 1.38 um2 outside the MIM lie over the Metal5 ring, which
at Magic's 42.7 aF/um2 gives 0.059 fF, and its edges give the rest of the 0.139 fF. Its 6.56 um
of edge at Magic's 37.4 aF/um to the substrate gives 0.245 fF by hand, close to the 0.239 fF
extracted. That substrate term alone is more than twice the budget, and no TopMetal1 plate can
have less edge.

Shielding the edge does not help. Over the MIM of the 10 x 10 um capacitor, 4.8 um inside the
Metal5 edge, a 1.64 um TopMetal1 square over one via still got 0.237 fF to the substrate on a
scratch layout. Bare Metal5 reaching 8 um beyond the edge of the least capacitor's square takes
its substrate term from 0.239 to 0.131 fF, but adds 0.312 fF between the plates, because Magic
gives the edge more capacitance to Metal5 beneath it than it takes from the substrate. Even
without any substrate term, the 0.139 fF between the plates is 6.5% of the least capacitor at tt
and 7.2% at ff_hot.

Three other drawings of the least capacitor were run through drc, lvs and this bench, and all
passed drc and lvs: the square off centre (1.1936 at ff_hot), Metal5 reaching 8 um beyond the
square (1.2990) and the square turned by 45 degrees about its via (1.1817, the best). A plate
with cut corners would read 1.1446, but the kit's deck refuses it under TM1.a, and no plate that
the deck accepts has less edge than the square. The drawings, the scratch configuration and their
figures are in ``sizing/probes/cmim_least/``, one record for each attempt. The product keeps the
square, because the diamond gains only 1% and part of that comes from the lower capacitance that
Magic gives a 45 degree edge. The row ``cmim_value_least`` names the three records as its
out-of-reach attempts and stays on the pending list with the best figure.

The same scratch extraction, with the model figures added by hand rather than simulated, shows
where the row starts to hold. At ff_hot a 2 um square reads about 1.062, 2.5 and 3 um squares
about 1.051 and 1.052, and a 3.5 um square about 1.036. Among 10 um long capacitors, a width of
1.64 um reads about 1.054 and 2 um about 1.044. The 3 um square reads higher than the 2.5 um one
because its array of three vias a side widens TopMetal1 to 2.94 um. These figures were not run
through the bench.

The figures above were printed by ``signoff run signoff/primitives.toml`` (signoff 1.6c) on the
layouts of the commit that added this section. ``cmim_figures.rst`` and the view below are
written by ``make doc`` from the same run.

.. image:: img/tc_cmim.png
   :alt: tc_cmim layout

MIM array
---------

``MimArray`` (``bellow/structures/mim_array.py``) places equal ``cap_cmim`` units in a grid and sets
a ratio by unit count only. The grid is given as rows of capital letters, one letter per unit and
one letter per device, with the first row at the bottom. The 1:8 array of the test cell is
``["BBB", "BAB", "BBB"]``, so A sits in the centre and B around it. A grid whose device centroids do
not coincide is refused.

Every unit is a MIM of w by l um with its Vmim array as ``Cmim`` draws it, on a Metal5 bottom plate
of its own that encloses the MIM by 0.6 um (MIM.c). The plates stand 0.6 um apart, which is Mn.f,
the space that wide Metal5 needs. One TopMetal1 sheet covers every plate and reaches 0.6 um past
the outer ones, and this sheet is the common top plate. The bottom plates of a device are joined
in Metal4. In every column each device has one 0.2 um strip with a Via4 in each of its units, and
the strip runs down out of the array to a Metal3 bus for that device, 2 um below the array. Under a
Metal5 plate a strip is shielded from the sheet, whichever device the plate belongs to, and it sees
the sheet only where it crosses a gap.

For example, in the 1:8 array the strip of A starts at A and crosses one gap and the sheet's margin.
Each of the three strips of B starts in the top row and crosses two gaps and the margin. That is two
pieces of 0.2 by 0.6 um for A and nine for B, or 2 and 1.125 per unit. At Magic's 19.3 aF/um2 for
TopMetal1 over Metal4, a piece holds 2.3 aF, plus at most 29 aF of fringe along its edges. Every
unit also sees the sheet over its plate outside the MIM, 13.44 um2 for a 5 um unit (0.574 fF at
42.7 aF/um2), and over the edges of its plate. These terms are the same for every unit, so they
raise both capacitances by the same share and leave the ratio alone.

Why the top plate is common
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The probe in ``sizing/probes/mim_array/`` drew three drafts of the 1:8 array with 5 um units and ran
them through Magic's extraction and one AC run at tt (``mim_array_tt.sp``). Two drafts are this
array, with and without the dummy ring. The third shares one Metal5 bottom plate and gives each unit
its own TopMetal1 top plate. Its B plates are joined by TopMetal1 straps, and A leaves the centre by a
TopMetal1 wire along a channel between the rows. TM1.a and TM1.b make that wire 1.64 um wide and the
channel 4.6 um, and all of it lies over the shared plate.

.. list-table:: Probe at tt: capacitance to the common plate over the kit model's units, less one
   :header-rows: 1

   * - draft
     - A (%)
     - B (%)
     - ``ratio_error_pct``
   * - common top plate, dummy ring
     - 2.340
     - 2.328
     - 0.0119
   * - common top plate, no ring
     - 2.348
     - 2.342
     - 0.0066
   * - common bottom plate
     - 8.677
     - 3.231
     - 5.011

The shared bottom plate misses the row by a factor of five, because the escape of A gives it
about 2.1 fF more than a unit of B holds, against a unit of 38.3 fF. With the top plate common, A
and B differ by 5 aF a unit or less. The ring moves no figure by more than 0.02%, so it is there
for the MIM's etch surroundings and not for the extraction. The probe's commands and its full output are in the folder's
``README.rst``.

Dummy ring
~~~~~~~~~~

With ``dummies=True`` a ring of dummy units surrounds the array, one in line with every outer column
and row and one in each corner. Their bottom plates form one Metal5 ring and their top plates one
TopMetal1 ring, joined by a TopVia1 between two dummies. The ring stands 1.64 um (TM1.b) clear of
the sheet, so the dummies load neither plate of the array. Both plates sit on the port ``dummy``,
and the netlist lists each dummy as a ``cap_cmim`` with both plates on that net, which LVS drops.

.. list-table:: Parameters
   :header-rows: 1

   * - parameter
     - meaning
     - allowed
   * - ``w``, ``l``
     - MIM size of one unit, um
     - as for ``Cmim``
   * - ``rows``
     - unit order, one string of capital letters per row, first row at the bottom
     - a rectangle of two devices or more, centroids coinciding, no more devices in a column than
       the unit width holds strips for (three at the least width)
   * - ``dummies``
     - draw the dummy ring
     - ``True`` (default) or ``False``
   * - ``kit``
     - process kit
     - ``ihp-sg13g2`` only

Anything else is refused with a ``MimArrayError`` that names the parameter. The property
``device_area_um2`` gives the MIM area of the units without the dummies.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer
     - shape
   * - ``common``
     - TopMetal1
     - the sheet
   * - ``a``, ``b``, ...
     - Metal3
     - the bus of each device, named by its letter in lower case
   * - ``dummy``
     - Metal5
     - lower left corner of the dummy ring

Test cell
~~~~~~~~~

``tc_mim_array`` holds two 1:8 arrays 10 um apart, beyond Magic's coupling halo. Array 1 has 5 um
units and its dummy ring, array 2 has 10 um units and no ring. The units are well above the least
MIM, whose own wiring misses ``cmim_value``. Its ports are ``a1``, ``b1``, ``c1`` and ``dum1`` for
array 1, and ``a2``, ``b2`` and ``c2`` for array 2.

.. image:: img/tc_mim_array.png
   :alt: tc_mim_array layout

Bench
~~~~~

The bench ``mim_array`` (``bench/mim_array.sp``) places the extracted cell twice. In one copy the A
plates carry a 1 V AC source, in the other the B plates do, and every other port is held. Each
common plate is held at vdd/2 by its own source, and the current of that source at 1 MHz gives the
capacitance between the driven device and the common plate. This is the capacitance that sets the
ratio in a circuit whose common plate is the summing node. A driven plate's capacitance to the
substrate, to the other device and to the dummies flows through other sources and does not count.
The probe shows what it would add: 14.4% of error at 5 um, nearly all of it the 8.2 fF between the
plates of A and B.

Two kit models of one unit each count the units. The run stops with a message when a device reads
more than half a unit away from 1 or 8 units, which is what a missing unit or an open bus gives.

.. list-table:: Figures of the mim_array bench, printed once per array
   :header-rows: 1

   * - figure
     - meaning
   * - ``c_a_ff``
     - capacitance of A to its common plate, fF
   * - ``c_b_ff``
     - capacitance of B to its common plate, fF
   * - ``ratio_error_pct``
     - abs(C_B / (8 C_A) - 1) x 100, held to 1% by ``mim_array_ratio``

Results
~~~~~~~

``tc_mim_array`` passes drc, lvs and pex, with a bounding box of 3252.2 um2 and 103.5 fF of wiring
capacitance. ``mim_array_ratio`` is met at every corner.

.. list-table:: mim_array bench on the extracted tc_mim_array
   :header-rows: 1

   * - corner
     - ``c_a_ff``, 1
     - ``c_b_ff``, 1
     - ``ratio_error_pct``, 1
     - ``c_a_ff``, 2
     - ``c_b_ff``, 2
     - ``ratio_error_pct``, 2
   * - tt
     - 39.196
     - 313.53
     - 0.0119
     - 153.23
     - 1225.9
     - 0.0013
   * - ss_cold
     - 42.936
     - 343.45
     - 0.0108
     - 168.19
     - 1345.5
     - 0.0012
   * - ff_hot
     - 35.454
     - 283.59
     - 0.0131
     - 138.26
     - 1106.1
     - 0.0015

Magic extracts the wiring once, so the same 0.896 and 7.132 fF (array 1) and 1.630 and 13.05 fF
(array 2) stand at every corner, and the error is largest at ff_hot, where the MIM is smallest. By
hand, the sheet over the plates and the crossing pieces give at least 0.579 fF for A of array 1,
and the full fringe coefficients of every plate edge and piece edge at most 1.540 fF. Magic's
0.896 fF lies between, with about a third of the full fringe on the plate edges.

The figures above were printed by ``signoff run signoff/primitives.toml`` (signoff 1.6c) on the
layouts of the commit that added this section, and the probe's by the deck in its folder on the
drafts of the same commit.

Tests
~~~~~

``tests/test_mim_array.py`` reads the drawn test cell back with klayout.db, finds the net of the
Metal5 plate under every MIM, and checks that the units of each array are equal, that the
centroids of A and B coincide and that a unit moved by 1 um shows. It counts the Metal4 under the
sheet and outside every plate, two pieces for A and nine for B, and checks the refusals and the
netlist lines. ``tests/test_mim_array_bench.py`` runs the bench at tt on the generated netlist,
where both arrays read the kit model and no error, and on cases in ``tests/cases/``: units 2% long
in either device (both orders), one case just past 1% on each array, a missing unit and an open
plate, which both stop the run, and garbled output, which is refused. One case carries the wiring
capacitances that Magic extracted. The bench counts those to the common plate and none of the
others, and the hand figures above bracket each device's capacitance and the ratio.

Area
----

We report the area cost of every primitive as its overhead, the bounding box of its cell over the
area of the devices it holds. The device area is the summed gate area W x L of every finger (the
dummy gates at the row ends of an array are left out), the body of every rppd segment (w x l, the
part under SalBlock) and the MIM of every capacitor (w x l). The bounding box takes every layer that
the primitive draws, so its own taps, implants and NWell are included. An overhead of 1 would mean a
layout of nothing but device. For example, the 10 x 10 um capacitor reads 1.25, because its Metal5
plate reaches MIM.c (0.6 um) past the MIM on every side, (11.2 um)² over 100 um2. The least MOS
reads 76 (NMOS) and 140 (PMOS), because contacts, buses, the gate head, the tap and the NWell take
far more room than a 0.15/0.13 um gate.

Every primitive class gives its device area as ``device_area_um2``. A guard ring and a tap hold no
device and give 0. The report charges such a primitive with the devices placed inside its bounding
box in the same test cell, so a ring's row reads as the cost of ringing those devices (marked
"enclosed" in the table), and a tap with nothing inside reads "no device". The test cell line adds
every device once and takes the bounding box of the whole cell, gaps and labels included, which is
the ``CELL.area_um2`` figure of signoff.

``make area`` (``python3 -m bellow.area``) builds every test cell in ``bellow.testcells.CELLS``,
records what ``layout.place`` put into each one, and reads the bounding boxes from the GDS in
``build/gds``. It fails, naming the cell or primitive, when a GDS is missing or unreadable, when the
GDS does not hold what the generator places now, when a placed primitive has no
``device_area_um2``, and when a test cell holds no device. A new test cell or primitive appears in
the table once it is placed through ``layout.place``, with no list to edit.

The same run writes ``signoff/primitives.area.toml``, one goal per test cell with no bound, whose
value is the cell's ``area_um2`` over its device area. ``signoff/primitives.toml`` includes it, so
every signoff run prints the overheads of the test cells on its figures line (``tc_cmim_overhead``
and so on). Both generated files are checked by signoff's ``rebuilt`` items against the copies that
``make signoff`` first writes into ``build/area``, so after a layout change ``make area`` must be
run and both files committed. The test cell figures below agree with those printed by ``signoff
run signoff/primitives.toml`` (signoff 1.6c) on the layouts of the commit that added this section.
Size names give the lengths in nm (``nmos_w150_l130_nf1_top`` is one 0.15/0.13 um finger).

.. include:: area_table.rst
