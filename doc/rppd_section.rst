Poly resistor
-------------

``Rppd`` draws a kit ``rppd`` (unsalicided p+ poly) as one or more straight segments in series.
Each segment is a GatPoly strip w wide with a contact head at both ends, and each is one kit
device in the netlist. The segments stand side by side and are joined head to head in Metal1,
first at the top, then at the bottom, and so on, so the current never turns inside the poly. No
bend enters the extracted length, and the drawn resistor is the plain sum of its segments.

Magic recognises the resistor body as GatPoly under EXTBlock, SalBlock and pSD, without nSD, and
takes the poly outside that region as the terminals. The generator therefore draws SalBlock over
the body alone, from y = 0 to y = l, and the head poly beyond it stays salicided. One SalBlock
covers the bodies of all segments, and one pSD and one EXTBlock box covers the whole resistor. The
bulk is the substrate under the resistor, which the caller names in the netlist and ties with a
substrate tap of its own.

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
