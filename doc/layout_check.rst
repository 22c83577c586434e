Layout check
============

Every matched group of MOS devices must sit in a guard ring of its own and end every row in a
dummy gate. The generators draw that, but signoff's DRC and LVS cannot see whether they did,
because a pair without a ring is still legal and still matches its netlist. ``bellow/check.py``
therefore reads the GDS, finds the groups from geometry and connectivity alone, and fails when
one of them lacks its ring or its dummies. It trusts no name, label or parameter that the
generator writes, except that a cell named ``pair_*`` or ``mirror_*`` adds a group of its own.

.. code-block:: sh

   make check-layout                         # every GDS in build/gds, after make cells
   python3 -m bellow.check build/gds/tc_diff_pair.gds

``make test`` runs it after pytest and before signoff.

Extraction
----------

The top cell is flattened and extracted with ``klayout.db.LayoutToNetlist``. Each gate (Activ
under GatPoly) is one finger and no fingers are combined. The layers are derived as follows.

.. list-table::
   :header-rows: 1

   * - layer
     - derived from
   * - NMOS gate and diffusion
     - Activ outside NWell and pSD, with and without GatPoly
   * - PMOS gate and diffusion
     - Activ inside NWell and pSD, with and without GatPoly
   * - substrate tap
     - Activ in pSD, outside NWell and GatPoly
   * - n-well tap
     - Activ in NWell, outside pSD and GatPoly

Diffusion, taps and GatPoly connect through Cont to Metal1 and up the via stack to Metal5, and an
n-well tap connects to its NWell. Texts on Metal1 to Metal5 name the nets. A net that touches a tap
is a supply net.

Groups
------

A finger whose two diffusions are one net is a dummy. The other fingers are gathered into devices,
one per type, W, L, gate net and pair of diffusion nets. Each finger lies on one Activ polygon,
which is its row. Rows whose boxes come within 10 um of each other, across or along the rows, form
one cluster. This covers the bus channel that ``MosArray`` draws between rows (2.9 um in the NMOS
pair of ``tc_diff_pair``, 4.5 um for the four devices of ``tc_mos_array``).

Two devices of one type, W and L, with fingers in one cluster, belong to one group when they share
a diffusion net (the source) and either

* have the same gate, and a device of the same size in the cluster is diode-connected on that gate
  with the same source (a mirror), or
* have different gates, and the source is no supply net (a pair).

Groups are closed over these links, so a mirror with several outputs, or the four devices on one
source in ``tc_mos_array``, is one group. A shared net that is the diffusion of exactly two devices
and nothing else (no gate, no tap, no label) is the inside of a series string, so a cascode never
forms a pair. The non-dummy fingers inside each instance of a cell named ``pair_*`` or ``mirror_*``
form a group too, unless connectivity found the same group already.

Checks
------

For every group, the check looks for closed rings of the tap that its type needs (substrate tap for
NMOS, n-well tap for PMOS). A ring is a hole in the merged tap Activ, and it must enclose every row
of the group. It reports

* ``guard ring missing`` when no such ring exists, which includes a ring with a gap, because the
  tap Activ then has no hole,
* ``its innermost guard ring also encloses ...`` when the smallest enclosing ring holds a finger of
  another group, so that an outer ring around a block does not hide a pair whose own ring was
  deleted,
* ``no dummy gate at the left end of its row`` (or right, bottom, top) when the first or last
  gate of a row that holds the group is not a dummy. The row direction is the one along which its
  gates are spread.

Each finding is one line that names the cell and the group by type, size, gate nets, source and
cell name, for example::

   tc_diff_pair: group nmos pair W=2 L=1 on gates ga1, gb1, source s1 (cell pair_nmos_w2000_l1000_f2_ABBA_BAAB): guard ring missing (no closed substrate-tap ring encloses its rows)

Every file ends with a line giving its number of groups and findings. The exit code is 1 when any
file has a finding. A missing file, a file that is no layout, a file with more or less than one
top cell or an empty top cell ends the run with exit code 2 and one line on stderr, so the check
never passes a file it could not read. A crash of the check itself is a bug and ends the run with
its traceback and exit code 1, which fails as well.

A dummy is recognised only by its diffusions being one net. A dummy whose gate is tied off but
whose diffusions join two different nets is reported as a missing dummy. Our own arrays never draw
one, and the report errs on the strict side.

Cases
-----

``tests/cases/layout_cases.py`` draws the cases from the library's own structures and then damages
them, and ``tests/test_check.py`` runs the check on each. All of them give the expected result in
the pytest run of the commit that added the check.

.. list-table::
   :header-rows: 1

   * - case
     - expected
   * - NMOS pair and NMOS mirror, each clean
     - no finding
   * - each without ring
     - guard ring missing
   * - each with a 1 um gap cut through every ring layer
     - guard ring missing
   * - each without the left dummy, and without the right dummy
     - no dummy gate at that end
   * - outer ring around two pairs, one pair's own ring deleted
     - innermost ring also encloses the other pair
   * - outer ring around two pairs that each keep their ring
     - no finding
   * - PMOS pair in its n-well ring
     - no finding
   * - pair without ring in a cell not named as a pair
     - guard ring missing
   * - clean pair turned by 90 degrees, and a clean pair of 10 um wide fingers
     - no finding
   * - two NMOS on a substrate-tapped source with different gates, separate rows, no ring
     - no group
   * - cascode of two 2-finger NMOS, no ring
     - no group
   * - ``MosString`` of four 0.15/2 um elements, gates alternating on two nets, NMOS and PMOS, no ring
     - no group
   * - two NMOS rows sharing a labelled source, 10.000 um and 10.005 um apart
     - a group (guard ring missing), and no group
   * - missing file, text file, empty top cell, two top cells
     - exit code 2

The built test cells are clean, and connectivity finds two groups in each of ``tc_diff_pair``,
``tc_mirror`` and ``tc_mos_array`` and none elsewhere (``tc_mos_string`` included). The fault ``guard_ring_deleted``
(``tests/faults/guard_ring_deleted.patch``) keeps the rings of both pairs in ``tc_diff_pair`` from
being drawn, and signoff requires ``make check-layout`` to fail on it with "guard ring missing".
The clean ``wur_fe`` layout will be a case once the front end is laid out. Until then it stands as
``brief:check:layout`` in ``signoff/pending``.
