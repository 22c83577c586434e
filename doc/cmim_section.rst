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
bench prints ``c_model_ff``, the kit model's capacitance, and ``c_ratio``, the drawn capacitor's
over the model's, once per capacitor.

The ratio therefore includes the MIM and every capacitance of the top plate and its TopMetal1, to
the bottom plate and to the substrate. The bottom plate's own capacitance to the substrate is
shorted and does not count. All top plates move together, so a capacitance between two of them
would not count either, which is why the capacitors stand apart. We drive the top plate because
it is the one users put on the sensitive node, and because its parasitic capacitance is the
smaller one. The row ``cmim_value`` holds every ratio between 0.98 and 1.05 at tt, ss_cold and
ff_hot.

The kit model is an area term of 1.5 fF/um2 (scaled by 0.9 at bcs and 1.1 at wcs) and a perimeter
term of 0.04 fF/um. The probe ``sizing/probes/cmim_model_tt.sp`` ran it alone at tt for five
sizes, and every value equals the hand figure 1.5 w l + 0.08 (w + l) in fF. The perimeter is 8.5%
of the least capacitor (2.141 fF) and 2.1% of a 5 um square. A test runs the bench on the
generated netlist at tt, where every ratio is 1, and compares ``c_model_ff`` with the same hand
figure within 2%. Other tests run it on netlists in ``tests/cases/`` with a capacitor too large,
too small or missing, and with known wiring capacitances, which count or do not count as stated
above.

Results
~~~~~~~

The square and the long capacitor meet the row at every corner, and the least one misses it at
every corner by 16 to 19%.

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

Note that Magic's substrate term is likely pessimistic. It hardly falls where grounded Metal5
lies under and around the TopMetal1 edge. On a scratch layout, a 1.64 um TopMetal1 square over
one via in the middle of the 10 x 10 um capacitor, 4.8 um inside the Metal5 edge on every side,
still got 0.237 fF to the substrate. Even without the substrate term, the 0.139 fF between the
plates is 6.5% of the least capacitor at tt and 7.2% at ff_hot, so the row would still be missed.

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
