Probes
======

The front end relies on controlled MOS resistors in two places where their large-signal behaviour matters more than their small-signal value. Rth sets the slicer threshold ``vth`` from ``bb2``, and the ``vref`` feeds hold the non-inverting OTA inputs. The second review of the plan raised one case for each (R1 and R2 in the design review). We ran the shortest simulation that shows each case on the kit models (ngspice 45, IHP SG13G2 ``cornerMOSlv.lib``), one circuit block at a time, with ideal sources around it. The decks are in ``sizing/probes/`` and print every figure as ``name = value``. They need the kit's ``.spiceinit`` in the run folder and ``PDK=ihp-sg13g2``.

Every controlled resistor below is built from 0.15/20 um elements, the size the architecture uses (Controlled resistors). Note that L = 20 um lies outside the 0.13 to 10 um range for which the kit states its MOS model is valid, so every figure here rests on the model outside its fitted range.

Rth and the threshold offset
----------------------------

Circuit
~~~~~~~

Each variant sits between its own copy of ``bb2`` and a 1 pF capacitor on ``vth``. ``bb2`` is a square wave about 0.5 V with 2 us chips (a 4 us period, 20 ns edges) of +/-16, +/-64 or +/-128 mV, and ``vth`` starts at the off level, as it does after silence. The figures are the mean of ``vth`` over 0.8 to 1.2 ms less the midpoint of ``bb2``, the ripple of ``vth`` over the last 40 us, and the mean error over 60 to 64 us (the end of the preamble). Between 0.4 to 0.8 ms and 0.8 to 1.2 ms the mean moves by at most 0.1 mV in every run, so the offsets are settled.

The variants are:

.. list-table::
   :header-rows: 1
   :widths: 12 58 30

   * - name
     - circuit
     - static current at tt
   * - nfix
     - NMOS element, gate from a 1/1 um replica at 2 nA whose source sits on a fixed 0.5 V
     - 2 nA
   * - nvth
     - as nfix, replica source on an ideal copy of ``vth``
     - 2 nA and the copy
   * - nmean
     - NMOS element, gate on the mean of its two terminals plus the replica voltage (ideal followers)
     - 1 nA and the followers
   * - pmean
     - PMOS element, gate and n-well on the mean of its two terminals (ideal followers)
     - 1 nA and the followers
   * - phalf
     - PMOS element, gate and n-well on half the ``bb2`` swing, ``vth`` not followed (ideal followers)
     - 1 nA and the followers
   * - pair
     - NMOS and PMOS elements in parallel, each a copy of its own replica at 0.5 nA, PMOS 0.15 um wide
     - 1 nA
   * - wide
     - as pair with a 0.3 um wide PMOS element and replica
     - 1 nA
   * - ota
     - unity-gain transconductor, PMOS 2/5 um pair, NMOS 0.15/10 um mirror
     - 2.2 nA tail

The hand result for a fixed gate is U_T ln cosh(a/U_T), which is 4.7, 46.3 and 110.1 mV at 27 C for a = 16, 64 and 128 mV.

Results
~~~~~~~

Offsets are ``vth`` less the ``bb2`` midpoint, in mV, from ``rth_rectify_tt.sp`` (tt, 27 C). Time constants are small-signal values with 1 pF.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 12 14 14 24

   * - variant
     - tau (us)
     - +/-16 mV
     - +/-64 mV
     - +/-128 mV
     - ripple at 64 mV
     - error at 64 us, 64 mV
   * - nfix
     - 88
     - -3.7
     - -37.8
     - -86.7
     - 2.3
     - -40.0
   * - nvth
     - 88
     - -3.8
     - -43.0
     - -106.5
     - 0.6
     - -55.4
   * - nmean
     - 31
     - -0.33
     - -4.5
     - -12.2
     - 4.5
     - -8.6
   * - pmean
     - 36
     - -0.009
     - -0.009
     - -0.009
     - 4.0
     - -8.3
   * - phalf
     - 36
     - -0.005
     - 0.047
     - 0.160
     - 3.9
     - -15.1
   * - pair
     - 30
     - -0.36
     - -6.4
     - -32.8
     - 5.0
     - -12.6
   * - wide
     - 29
     - -0.009
     - -0.008
     - 8.0
     - 5.5
     - -7.6
   * - ota
     - 21
     - -2.4
     - -4.5
     - -7.9
     - 4.0
     - -16.0

With ``bb2`` centred 30 mV above the fixed 0.5 V reference and +/-64 mV of swing, the offset from the new midpoint is 13.7 mV for wide, -0.009 mV for pmean and 0.050 mV for phalf (same deck).

The two mean-following PMOS variants and the wide pair were run at the other corners with ``rth_fix_ff_hot.sp`` (ff, 85 C) and ``rth_fix_ss_cold.sp`` (ss, -40 C). Their replica currents are scaled by 1.31 at ff_hot, the PTAT factor of the architecture (Budgets), and by 0.70 at ss_cold, which is our estimate from the temperature ratio and about 10% higher rppd.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 14 14 14 20

   * - corner, variant
     - tau (us)
     - +/-16 mV
     - +/-64 mV
     - +/-128 mV
     - ripple at 128 mV
     - +/-64 mV, 30 mV off centre
   * - ff_hot, phalf
     - 33
     - -0.012
     - 0.036
     - 0.149
     - 8.9
     - 0.037
   * - ss_cold, phalf
     - 38
     - -0.0004
     - 0.058
     - 0.167
     - 9.1
     - 0.065
   * - ff_hot, pmean
     - 33
     - -0.015
     - -0.015
     - -0.016
     - 9.0
     - -0.015
   * - ss_cold, pmean
     - 38
     - -0.005
     - -0.005
     - -0.004
     - 9.2
     - -0.005
   * - ff_hot, wide
     - 24
     - -0.11
     - -1.6
     - -4.7
     - 15.3
     - 9.5
   * - ss_cold, wide
     - 32
     - 0.038
     - 0.96
     - 29.9
     - 15.2
     - 18.1

What the numbers say
~~~~~~~~~~~~~~~~~~~~

The case holds. A subthreshold MOS resistor with its gate on any bias that does not follow the signal averages exp(-V/U_T) rather than V, so ``vth`` settles 38 mV (fixed reference) to 43 mV (``vth`` reference) below the midpoint at +/-64 mV. The simulated offsets are a little below the hand value because the element leaves weak inversion on the low chips. A complementary pair cancels the error only where its NMOS and PMOS halves match in their large-signal law, which depends on their widths, the corner and how far ``bb2`` sits from the bias reference. The wide pair is clean at tt and +/-64 mV, and it still reaches 30 mV at ss_cold and +/-128 mV.

The element becomes exactly odd when its gate and its n-well both follow the terminal mean, because every term then scales alike in both phases. A PMOS is needed for this, since its well can be driven and an NMOS body cannot. Because ``vth`` hardly moves, the gate and well only need half the ``bb2`` swing (phalf), and its residual offset stays below 0.2 mV at all three corners and with a 30 mV centring error.

An odd law that grows with the swing shortens the large-signal time constant, so the ripple on ``vth`` rises with amplitude (about 9 mV peak to peak at +/-128 mV). It stays small next to the swing. The OTA has the opposite behaviour (a tanh law that slews at large swing) and a systematic offset of a few millivolts from its mirror.

Rule for the front end
~~~~~~~~~~~~~~~~~~~~~~

Rth must be a PMOS element whose gate and n-well follow half the ``bb2`` swing (or the mean of ``bb2`` and ``vth``), biased from a PMOS replica. The sizing must check the settled mean of ``vth`` with a large-signal Manchester input at +/-16, +/-64 and +/-128 mV at every corner, and hold it within 1 mV of the midpoint, together with the time constant of 10 to 40 us.

The review of this rule (S4 in the design review) showed that separate followers cannot hold 1 mV. The rule now asks for one follower on the source and n-well of a diode-connected PMOS replica, and states the limit as 5% of the half swing. The sizing took the other form that the rule allows, a Gm-C filter with an odd transconductor (section "Threshold resistor" of the sizing document), and the ``vref`` feeds became PMOS only after the power-up transient of the whole front end (case PU1).

``vref`` feeds, start-up and gate current
-----------------------------------------

Circuit
~~~~~~~

Each feed node carries the matched capacitor to ``vss`` and a stage-1 input device (PMOS 2/5 um, 10 um2, its own 0.6 uA tail mirrored from ``vdd``, n-well on its source, drain at 0.25 V). ``vdd``, ``vref`` (0.5 V) and the tail current ramp up in 1 us from zero, and the feed node starts at 0 V. Each feed element is a 0.15/20 um device whose gate sits a fixed offset from ``vref``. The offset is found in the same run for the target conductance at that corner, measured with 1 mV either way so that junction leakage cancels. This models a controlled resistor that tracks perfectly, which is the best the plan can expect. The bypass switch is an NMOS of 1/0.13 um from ``vref`` to the node, held on for the first 20 us.

The gate current is taken from the same input device with its gate on an ideal 0.5 V source.

Results
~~~~~~~

``short`` is ``vref`` less the node voltage at 50 us after power-up, and ``shift`` is the settled DC level of the node less ``vref`` (operating point with the switch open). Figures come from ``vref_feed_tt.sp``, ``vref_feed_ff_hot.sp`` (ff, 85 C, 1.32 V) and ``vref_feed_ss_cold.sp`` (ss, -40 C, 1.08 V).

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - feed, capacitor
     - short tt
     - short ff_hot
     - short ss_cold
     - shift tt
     - shift ff_hot
     - shift ss_cold
   * - NMOS 25.3 GOhm, 2.1 pF (3 Hz)
     - 209
     - 247
     - 165
     - 341
     - 519
     - 129
   * - NMOS 17.1 GOhm, 3.1 pF (3 Hz)
     - 218
     - 257
     - 173
     - 322
     - 511
     - 104
   * - NMOS 1 GOhm, 2.1 pF
     - 125
     - 148
     - 99
     - 13.7
     - 54.3
     - 3.4
   * - NMOS and PMOS, 2 GOhm each, 2.1 pF
     - 143
     - 169
     - 113
     - 10.4
     - 23.8
     - 3.1
   * - as above, with bypass switch
     - 0.21
     - 0.05
     - 0.25
     - 10.4
     - 23.4
     - 3.1
   * - NMOS 25.3 GOhm with bypass switch
     - 0.21
     - 0.05
     - 0.26
     - 331
     - 478
     - 128

All values are in mV. The input device draws 10.8 pA at tt, 26.6 pA at ff_hot and 3.2 pA at ss_cold from its gate (out of the gate, so the node is pushed up). These are below the 10, 49 and 2 pA quoted in the architecture, which used a different tail potential, and the sizing tables will fix the exact values.

What the numbers say
~~~~~~~~~~~~~~~~~~~~

The case holds. A 3 Hz feed is still 209 mV short of ``vref`` at 50 us at tt (the hand value was 180 mV) and is drifting by 0.8 mV/us. Its DC shift is not the linear 0.8 V of the review but it is as bad in practice. The NMOS element conducts exponentially only when the node is below ``vref``. In the direction in which the gate current pushes, its current saturates at about U_T/R, so the node rises until the input device itself limits it, by 0.34 V at tt and 0.52 V at ff_hot. Lowering the feed to 1 GOhm brings the NMOS-only shift to 54 mV at ff_hot, still because of that saturation. A complementary feed (NMOS and PMOS elements in parallel) conducts exponentially both ways and holds the shift to 24 mV at ff_hot.

No feed size settles in time alone. Even 1 GOhm with 2.1 pF leaves 125 to 169 mV at 50 us, because the approach to ``vref`` is logarithmic in time. A bypass switch that is opened after 20 us brings every node to within 0.3 mV of ``vref`` at 50 us at all three corners, and that figure includes the step from its charge injection. The switch does not help the 3 Hz feed's DC shift.

Rule for the front end
~~~~~~~~~~~~~~~~~~~~~~

Every ``vref`` feed must be a complementary controlled resistor (NMOS and PMOS elements in parallel) of at most 1 GOhm at tt, sized so that the ff_hot gate current of the device it biases shifts its node by no more than 25 mV, which the ``op`` bench prints at every corner. The ``vref`` feeds, Rg and Rf must each have a bypass switch that is closed at power-up and opened about 20 us later, and the ``startup`` bench must show the nodes within 1 mV of their DC level at 50 us. The review of this rule (S2, S3 and S5 in the design review) replaced that last figure by the worst chip margin of the first frame, because the DC level itself drifts for milliseconds, and added settle buffers and a release sequence. The few-hertz ``vref`` filter is given up. With 1 GOhm and 2.1 pF the corner is about 76 Hz.

Not run
-------

The following were not run, and none of the figures above cover them:

* real followers for the phalf and pmean gates and wells (the probes use ideal controlled sources, so their current and their gain error are not known)
* mismatch of any variant, in particular of the complementary elements and of the OTA
* the Rg with Cc start-up and the Rf feedback resistors, which the review names with the same hazard
* the bypass switch timing logic, and the effect of the switch and feeds on noise
* any corner other than tt, ff_hot and ss_cold, and the ss_cold replica scale of 0.70, which is an estimate

Mirror units in weak inversion
------------------------------

Circuit
~~~~~~~

The decks ``mirror_tt.sp``, ``mirror_ss_cold.sp`` and ``mirror_ff_hot.sp`` run the stand-in of
``tc_mirror`` (``sizing/probes/standin/tc_mirror.spice``) on the kit model at each corner. It holds
a 1:4 NMOS mirror and a 1:4 PMOS mirror built from equal 2/2 um units (two 1 um fingers), with the
reference diode-connected and one shorted dummy at each row end. Each output drain is held at its
reference drain by a unity VCVS, as in the ``mirror`` bench, and the reference current is 1, 10
and 100 nA. Three more copies sit in the same deck:

* one unit of each kind with 0.4 V across it, whose gate is swept to find gm/Id. We take n from the
  peak of gm/Id (the weak-inversion plateau), so gm n U_T/Id reads 1 in weak inversion and falls
  towards moderate inversion.
* the same mirrors with the bulk and the gates of the output units on their own sensed sources,
  so the drain junction current and the gate current can be read apart from the channel current.
* the same mirrors with both outputs held at vdd/2 instead of at the reference drain.

Results
~~~~~~~

Figures at 10 nA per reference unit (W/L = 1), each from the deck of its corner (ngspice 45). The
ratio error is abs(Iout/(4 Iref) - 1) in percent.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12

   * - corner
     - n, NMOS
     - gm n U_T/Id, NMOS
     - reference gate, NMOS (V)
     - n, PMOS
     - gm n U_T/Id, PMOS
     - reference gate, PMOS (V)
   * - tt
     - 1.22
     - 0.994
     - 0.117
     - 1.21
     - 0.970
     - 0.263
   * - ss_cold
     - 1.22
     - 0.990
     - 0.233
     - 1.19
     - 0.956
     - 0.368
   * - ff_hot
     - 1.23
     - 0.996
     - 0.027
     - 1.24
     - 0.983
     - 0.152

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14

   * - corner
     - ratio error, NMOS (%)
     - ratio error, PMOS (%)
     - ratio at vdd/2, NMOS
     - ratio at vdd/2, PMOS
   * - tt
     - 0.0006
     - 0.013
     - 1.49
     - 1.006
   * - ss_cold
     - 0.0003
     - 0.0039
     - 1.31
     - 1.004
   * - ff_hot
     - 0.0016
     - 0.039
     - 2.69
     - 1.014

At 100 nA gm n U_T/Id falls to 0.89 to 0.91 for the NMOS unit and 0.71 to 0.80 for the PMOS unit,
so 10 nA is the reference current of the ``mirror`` bench. At ff_hot and 10 nA the drain junction
current of an output unit is 5.3e-7 of its drain current for the NMOS and 2.0e-4 for the PMOS, and
its gate current is 3.1e-6 and 7.8e-5. At 1 nA the PMOS shares grow to 9.9e-4 and 3.3e-4.

What the numbers say
~~~~~~~~~~~~~~~~~~~~

With equal drain voltages the ratio error on the kit model is the gate current of the five gates
that the reference feeds. By hand, 5 x 7.8e-5 = 0.039% for the PMOS mirror at ff_hot, which is the
figure printed, and 5 x 2.6e-5 = 0.013% at tt. The drain junction current does not enter, because
every unit has the same drain and the share scales with the unit count. In a drawn mirror it
enters only as far as the drain areas of reference and output units differ, and a whole unit of
difference at ff_hot costs 0.02% for the PMOS. Both errors are far below the 1% of ``mirror_ratio``.

Equal drains hide a larger effect. The NMOS unit's current depends strongly on its drain voltage
in weak inversion, so an NMOS output at vdd/2 carries 1.3 to 2.7 times its share, while the PMOS
mirror stays within 1.4%. At ff_hot the NMOS reference gate sits at 27 mV, about 0.9 U_T, where
the reference diode is not even saturated, and at 1 nA the NMOS ratio at vdd/2 reaches 14. A
weak-inversion NMOS mirror in the front end must therefore hold its output drain near the
reference drain (a cascode or a matched load), or be longer than 2 um, and the sizing must show
its ratio at the real drain voltage at every corner. ``mirror_ratio`` does not test this, because
the specification states it at equal drain voltages.

Pair mismatch
-------------

How signoff applies mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The scratch configuration ``sizing/probes/standin/standin.toml`` lists the stand-ins of
``tc_mirror`` and ``tc_diff_pair`` with no layout, the ``mirror`` and ``diff_pair`` benches, and the
row ``diff_pair_offset``. Its run folders show what signoff does for ``samples = N`` on
ihp-sg13g2. Sample k is one ngspice run of the deck with the kit's ``mos_tt_mismatch`` library
section (and the matching mismatch sections of the other device libraries) in place of
``mos_tt``, and with ``.option seed=k``. Nothing else changes, and no global process variation is
drawn. The mismatch section draws, for every instance of ``sg13_lv_nmos``, four independent
Gaussian values:

.. list-table::
   :header-rows: 1

   * - parameter
     - one sigma, NMOS
     - one sigma, PMOS
     - scales with
   * - delvto
     - 3.9 mV
     - 2.2 mV
     - 1/sqrt(m w l), w and l in um, w the instance's whole width
   * - factuo
     - 0.005
     - 0.0033
     - 1/sqrt(m w l)
   * - w
     - 4 nm
     - 4 nm
     - fixed
   * - l
     - 2 nm
     - 2 nm
     - fixed

Each instance draws its own values, so the sigma of a device depends on how the netlist splits
it. ``signoff extract`` on ``tc_nmos`` writes one instance for each finger (``XM3``, two 1/0.5 um
fingers, becomes ``X0`` and ``X11``, each ``w=1u``), and the extracted netlist is what the row
simulates. For delvto and factuo the split does not matter, because n fingers of area a/n average
to the same sigma as one device of area a. For w and l it does. Split fingers make the width term
sqrt(n) larger and the length term sqrt(n) smaller than one instance of n fingers would.

Pair 1 and its terms
~~~~~~~~~~~~~~~~~~~~

Pair 1 has eight 2/1 um fingers a side once extracted. The deck ``pair_terms_tt.sp`` runs it in the
``diff_pair`` bench's circuit with every A finger moved by one parameter at a time, the kit's PSP
card under our own instance line so that delvto and factuo can be set. The offset moves by
1.000 mV for 1 mV of delvto, -0.322 mV for 1% of factuo (Id/gm = 32.4 mV), -0.428 mV for
1% of width and -0.022 mV for 1% of length. The last two differ from the -0.322 mV that W/L alone
would give, because the model's threshold moves with width and length as well. Taking n from the
2/2 um mirror unit (n U_T = 31.6 mV at tt), gm n U_T/Id of the pair is about 0.98, so it runs near
weak inversion. With the kit's
sigmas, sqrt(8) fingers a side and sqrt(2) for the two sides, the terms are:

.. list-table::
   :header-rows: 1

   * - term
     - sigma of the offset (mV)
   * - delvto
     - 1.379
   * - factuo
     - 0.057
   * - w
     - 0.043
   * - l
     - 0.002
   * - all four
     - 1.381

Runs
~~~~

``signoff sim sizing/probes/standin/standin.toml diff_pair --schematic`` (signoff 1.6c) ran the
row's 40 samples on the stand-in and gave a sigma of 1.426 mV (offsets from -2.81 to 2.23 mV).
The same command with ``--samples 300`` gave 1.409 mV, with a mean of 0.012 mV. The stand-in
writes one instance per unit (``w=4u ng=2``), not per finger, which changes only the small w and l
terms. On the extracted ``tc_diff_pair`` the 40 samples gave 1.603 mV and 1000 samples 1.391 mV
(Layout primitives, section "Mirror and pair benches"). The sigma of 40 samples is itself known only to
about 11% (one sigma), so a cell that matches the kit exactly reads above a max equal to the
prediction about half the time. The seeds are fixed, so every run of the row reads the same.

Not run
~~~~~~~

* mismatch of the mirrors, whose row is systematic
* the pair at any corner other than tt, and pair 2
* the mirror ratio with unequal drain voltages on the drawn cell (only the stand-in above)
