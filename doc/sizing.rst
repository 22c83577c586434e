Sizing
======

The front end is sized in code before anything is drawn. The ``sizing`` package first derives the
reference design's closed-form results again, so that we know its expressions are read right,
then characterises the kit's devices, studies the detector on the kit models and sizes the signal
chain from the detector to the slicer input. ``make sizing`` runs every step.

Every step writes its decks, its JSON file and its table into the checkout by default, and
``--decks``, ``--json`` and ``--table`` (``--netlist`` for the slicer netlist, ``--csv`` for the
detector study) put them elsewhere. A deck names the kit's model libraries without a path, for
example ``.lib cornerMOSlv.lib mos_tt``, and every run folder gets the kit's ``.spiceinit``, whose
``sourcepath`` finds them under ``$PDK_ROOT``. A committed deck or probe is therefore the same on
every machine, and a probe runs in any folder that holds that ``.spiceinit`` with
``PDK=ihp-sg13g2`` set. Each step prints one line to stderr as each ngspice run ends
(``build/rth/mismatch: 12 of 20 ngspice runs done``). The JSON files hold every figure to six
significant digits, as ngspice prints them, so that the last bits of the arithmetic cannot change a
committed file from one run to the next.

Thesis results
--------------

``sizing/thesis.py`` takes the expressions of Sect. 2.4.1 of the thesis (Nilsson, "Applying
Microwave Technology in Short Range Radio Communication and Sensing Systems") as they are written
there and solves them in sympy with the thesis's own parameter set (2.5 GHz, Cmin = 1 fF, a voltage
gain of 10). The two bias splits are found as the stationary point of the noise term along
Id1 + Id2 = Itot, and the sign of the second derivative there must show a minimum.

.. list-table:: Results of ``python3 -m sizing.thesis``
   :header-rows: 1

   * - result
     - expression
     - sizing
     - thesis
   * - active-inductor LNA gm for Av = 10
     - Av = (gm / (omega C))²
     - 49.67 uS
     - 50 uS
   * - resistive-load LNA gm for Av = 10
     - Av = gm / (omega C), eq. (2.7) with RL = 1 / (omega C)
     - 157.08 uS
     - 157 uS
   * - RC tank at 2.5 GHz, 1 fF
     - R = 1 / (omega C), Table 2.2
     - 63.66 kOhm
     - 63.7 kOhm
   * - LNA share of the current
     - least first term of eq. (2.6), 1 / (Id2 Id1⁴)
     - Id1 = 4/5 Itot
     - 4/5 Itot
   * - baseband share without LNA
     - least second term of eq. (2.4), 1 / (Id3 Id2²)
     - Id3 = 1/3 Itot
     - 1/3 Itot

The thesis rounds 49.67 uS to 50 uS, which is the largest difference (0.65%). The tests in
``tests/test_thesis.py`` hold every result to 1% of the thesis and check each against a case just
past it that must fail: a gain of 10 taken as a power ratio (27.9 and 49.7 uS), the frequency
taken as the angular frequency (400 kOhm), and splits of 0.75, 2/3 and 0.85, which are no minimum.
The first term of eq. (2.6) is also evaluated on both sides of 4/5 to show that it rises.

Device tables
-------------

The sizing code reads the kit's MOS models through tables rather than through a simulator call
for every guess. ``python3 -m sizing.tables`` (or ``make tables``, which also redraws the plots)
runs ngspice on ``sg13_lv_nmos`` and ``sg13_lv_pmos`` at the three corners of the specification
and writes one CSV file per device and corner to ``sizing/data/``, for example
``sg13_lv_pmos_ss_cold.csv``. The files are committed, and the first line of each names the
command and the model section, temperature and supply it was run at.

How the tables are made
~~~~~~~~~~~~~~~~~~~~~~~

Each run places seven devices of one type, each 1 um wide with one finger, at the lengths 0.13,
0.2, 0.5, 1, 2, 5 and 10 um, which covers the model's length range. Every drain sits on its own
source at vdd/2, and source and bulk are at 0 V. The gate is swept from -0.2 V to the corner's
vdd in 10 mV steps (PMOS voltages are applied with the opposite sign). The sweep starts below
zero because a long NMOS at ff_hot still carries about 20 nA per square at Vgs = 0, so its
weak-inversion plateau lies at negative Vgs.

The corners are read from ``signoff/primitives.limits.toml``:

.. list-table::
   :header-rows: 1

   * - corner
     - model section of ``cornerMOSlv.lib``
     - temperature
     - vdd, drain at
   * - ``tt``
     - ``mos_tt``
     - 27 C
     - 1.2 V, 0.6 V
   * - ``ss_cold``
     - ``mos_ss``
     - -40 C
     - 1.08 V, 0.54 V
   * - ``ff_hot``
     - ``mos_ff``
     - 85 C
     - 1.32 V, 0.66 V

The kit's ``sg13_lv_nmos`` is a subcircuit around one PSP 103.6 instance (OSDI), which it names
``Nsg13_lv_nmos``. We save that instance's operating-point values at every sweep point (for
example ``@n.x3.nsg13_lv_nmos[gm]``) and write them with ``wrdata``. Every run gets the kit's
``.spiceinit`` and ``PDK=ihp-sg13g2`` in a folder of its own under ``build/tables/``, runs on
one thread, and at most two runs go at a time. A run that exits with an error, prints an ngspice
error, or leaves a file with a wrong header, a wrong number of points or a value that is no
number stops the tool with ``TableError`` before any table is written. The six runs take about
a second together.

Three points about the model's values decide what the columns mean.

* ``cgg`` is the intrinsic gate capacitance only. The overlap terms ``cgsol`` and ``cgdol`` are
  added, and the sum agrees with an AC run of the gate current (drain, source and bulk at AC
  ground, so without Miller effect) to 0.3% or better.
* ``gm`` is the slope of ``ide``, the drain current that includes the gate tunnelling current
  that leaves by the drain, not of the channel current ``ids``. The table therefore uses ``ide``
  as Id. The two agree wherever the channel carries more than a few pA. In the leakage floor at
  the low end of the sweep the drain current is mostly gate current, Id rises again as the gate
  goes more negative, and gm can be zero or negative (long PMOS at ss_cold up to Vsg = 0.04 V).
  gm/Id and V0 mean nothing there, and the lookup never reads that part. The probe
  ``sizing/probes/psp_gm_slope_ss_cold.sp`` shows this on the 1/10 um PMOS at ss_cold. At
  Vsg = 10 mV gm is -6.42e-14 S, the slope of ``ide`` is the same, and the slope of ``ids`` is
  +1.73e-14 S. At 90 mV gm is 4.06e-13 S against 4.06e-13 S and 4.73e-13 S.
* ``sfl`` is the flicker drain-noise density at 1 Hz. The kit sets ``efo = 1`` for both devices,
  so the value at 1 kHz is ``sfl/1000``. The total drain noise also adds the white channel noise
  ``sid``, impact ionisation, drain junction and gate-drain tunnelling shot noise, and the edge
  terms (zero in this kit), which are every source that ends on the drain. Induced gate noise
  is left out, because it flows into the gate's source and is negligible at 1 kHz.

Columns
~~~~~~~

The second line of every file is the header. Voltages and currents are given in the conducting
sense, so for the PMOS ``vgs_v`` is Vsg and ``id_a`` is the current out of the drain.

.. list-table::
   :header-rows: 1

   * - column
     - unit
     - meaning
   * - ``l_um``, ``w_um``
     - um
     - drawn length and width (width 1 um)
   * - ``vds_v``
     - V
     - drain-source voltage, vdd/2 of the corner
   * - ``vgs_v``
     - V
     - gate-source voltage, -0.2 V to vdd in 10 mV steps
   * - ``id_a``
     - A
     - drain current, PSP ``ide``
   * - ``id_per_square_a``
     - A
     - Id L / W
   * - ``gm_s``
     - S
     - transconductance, PSP ``gm``
   * - ``gm_over_id_per_v``
     - 1/V
     - gm / Id
   * - ``v0_v``
     - V
     - effective voltage Id / gm (n U_T in weak inversion)
   * - ``cgg_f``
     - F
     - gate capacitance, ``cgg + cgsol + cgdol``
   * - ``ig_a``
     - A
     - gate current, PSP ``ige``, positive into an NMOS gate and out of a PMOS gate
   * - ``sid_flicker_1khz_a2_per_hz``
     - A²/Hz
     - flicker drain-noise density at 1 kHz
   * - ``sid_total_1khz_a2_per_hz``
     - A²/Hz
     - total drain-noise density at 1 kHz
   * - ``svg_flicker_1khz_v2_per_hz``
     - V²/Hz
     - flicker noise referred to the gate, divided by gm²
   * - ``svg_total_1khz_v2_per_hz``
     - V²/Hz
     - total noise referred to the gate

Note that the gate current changes sign at low Vgs. With the drain at vdd/2 the gate-drain
overlap tunnels out of the gate until the channel takes over, near 0.08 to 0.17 V for the 1/10 um
NMOS and 0.18 to 0.23 V for the PMOS. From 0.5 um up it keeps one sign over the working range
of 0.3 to 0.6 V at every corner, but for the 0.13 and 0.2 um NMOS the sign change falls inside
that range. It also depends on the drain voltage, so a device biased far from vdd/2 needs its own
run.

Lookup
~~~~~~

``load_table(device, corner)`` reads a file and checks every line. A missing file, an unknown
device or corner, a first line that names no ``sizing.tables`` command, a wrong header, a row with
the wrong number of fields, or a value that is no finite number raises ``TableError`` with the
file and line.

``lookup(table, l_um, given, value, wanted)`` interpolates one column where another takes a given
value at one of the table's lengths. For example, the gate voltage of a 0.5 um NMOS at tt with
gm/Id = 20 is::

    from sizing.tables import load_table, lookup
    table = load_table("sg13_lv_nmos", "tt")
    lookup(table, 0.5, "gm_over_id_per_v", 20, "vgs_v")     # 0.306 V

``vgs_for_gm_over_id``, ``density_for_gm_over_id`` and ``gm_over_id_at_density`` wrap the common
cases. gm/Id is read only on its falling branch above the weak-inversion peak, and Id and Id per
square only above their least value, where each is single-valued. A column that is still not
monotonic over that part is refused. Interpolation is logarithmic for a positive column that
spans more than a decade and linear otherwise. A value outside the table, a length that is not in
the table, or a value that is no number raises ``TableError``. Nothing is extrapolated.

Plots
~~~~~

``python3 -m sizing.plots`` draws the figures below from the committed tables with the headless
Agg backend, and writes the key figures that follow.

.. image:: img/gm_over_id.png

gm/Id against current per square at 0.13, 1 and 10 um. The long devices reach 31.8 (NMOS) and
32.0 (PMOS) at tt, 41 to 42 at ss_cold and about 26 at ff_hot. At 10 um gm/Id has fallen to 90%
of its peak at about 120 nA per square for the NMOS and 30 to 50 nA per square for the PMOS. The short devices stay lower at every current because of their larger slope factor. The
low-current end of each curve is the leakage floor, where the gate current takes over.

.. image:: img/gate_current.png

Magnitude of the gate current of the 1/1 and 1/10 um devices. The shaded band is the working
range of 0.3 to 0.6 V, and the dip is the sign change described above.

.. image:: img/flicker_noise.png

Flicker noise at 1 kHz referred to the gate, for the same devices, drawn where gm is positive.
Its power scales as one over the gate area, and the PMOS is about 1.6 times noisier than the NMOS at
0.5 V.

Key figures
~~~~~~~~~~~

Every figure below is read from the ``sizing/data`` table of its device and corner, written by
``python3 -m sizing.tables``. The 10/0.5 um figures are read from the 1/0.5 um sweep at the same
current per square (0.5 nA and 50 nA per square). A separate run of a 10/0.5 um device in
``tests/test_tables.py`` agrees within 1.5% at every corner, and the test holds it to 3%. The
gate-current and noise rows are read directly at 1/10 um.

.. include:: device_figures.rst

The 10 um2 PMOS draws 9.1 pA from its gate at tt, 2.0 pA at ss_cold and 38.6 pA at ff_hot with
its drain at vdd/2. The ``vref`` feed probe (the probes page, section "vref feeds, start-up and
gate current") measured 10.8, 3.2 and 26.6 pA on a 2/5 um device with its drain at 0.25 V, which
shows how much the drain voltage and the shape of the device move this figure.

Checks
~~~~~~

``tests/test_tables.py`` holds the tables to separate ngspice runs that it writes itself. At 1/10
um and 0.5 V for both devices at tt, and at 1/0.5 um and 0.3 V for the NMOS at ss_cold and the
PMOS at ff_hot, an operating point gives Id and Ig from the source currents, an AC run at 1 MHz
gives gm from the drain current and Cgg from the gate current, and a noise run at 10 Hz and 1 kHz
gives the total drain noise, its flicker part from the difference of the two frequencies, and the
total referred to the gate. Every value must agree within 1%, and they agree within 0.1% except
Cgg of the PMOS, which reads 0.3% below the AC run. The same comparisons must fail when the NMOS
table is held to the PMOS run and the other way round. The tests also regenerate the 0.5 um sweep
of every table and compare it with the committed file, so a stale table fails.

Detector study
--------------

The detector turns the RF envelope at its gate into a baseband step at ``vdet``. A MOS device in
weak inversion carries a current that is exponential in its gate voltage, so an RF amplitude A on
the gate raises the average current by I A²/(4 n² U_T²). This is the square law of the envelope
detector (Applying Microwave Technology in Short Range Radio Communication and Sensing Systems,
Sect. 2.3.1). The plan's detector is a source follower on a constant sink, where the rectified
current has nowhere to go and the source rises by A²/(4 n² U_T) instead. The plan keeps a
common-source detector with a slow DC servo as the alternative, because it gives more gain ahead of
stage 1 (Risks). We simulated both at the same current and load on the kit models and compared
their conversion, noise and bandwidth.

Circuits
~~~~~~~~

Both detectors use one 10/0.5 um ``sg13_lv_nmos`` at 300 nA and a 1 pF load at the output. The
load stands for ``Cd`` plus the input of stage 1. The plan asks for a detector pole near 1.2 MHz or
above at every corner, and at 300 nA the follower's output conductance (9.2 to 13.9 uS) allows
about 1.2 pF at ff_hot, so 1 pF is the largest round value that keeps that pole.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - detector
     - circuit
     - bias
   * - source follower
     - drain on ``vdd``, gate on 0.7 V plus the RF, source into the load and a 2/4 um NMOS sink
     - the sink gate is set by an ideal integrator of the sink current error, so the sink carries
       300 nA at DC and is a plain transistor above 0.01 Hz
   * - common source
     - source on ``vss``, gate on the servo output plus the RF, drain into the load and a 2/4 um
       PMOS current source
     - both gates start from replicas swept for 300 nA with their drains at vdd/2, and an ideal level
       servo trims the detector gate to hold the output at vdd/2

The level servo is an integrator with a corner of 0.98 to 1.06 kHz, the low edge of the chain's
1 to 5 kHz high-pass window, so it removes no more of the band than the chain does. It adds no noise,
and it can move the gate by at most 100 mV from the replica's value. That limit matters. An
unlimited servo started 0.27 V away from the right gate voltage settled with the gate at -3.5 V and
the load current flowing through the detector's leakage (``sizing/probes/detector_cs_servo_tt.sp``).

Method
~~~~~~

``python3 -m sizing.detector`` writes one deck per detector and corner from ``sizing/decks/`` into
``build/detector/``, runs them two at a time on one thread each, and writes
``sizing/data/detector.csv`` and the table below. Every run holds:

- an operating point, from which n = I/(g_m U_T) and the output conductance are taken,
- an AC analysis from the gate, for the output pole (and the servo corner of the common-source form),
- ``.noise`` at the output from 10 Hz to 500 kHz, integrated over that band, with the density at 100 kHz,
- two transients of 2 us with the carrier at 2.45 GHz, at 10 and 5 mV on the gate.

The transients use a step of 12.755 ps (32 points a carrier cycle, at least 156800 steps a transient) with
``reltol=1e-5`` and ``abstol=1e-13``. kdet is the mean output shift over the last 20 carrier cycles
divided by A². The study fails when the two amplitudes give kdet values more than 3% apart. Each deck
is run a second time with ngspice's default tolerances, to check the plan's statement about them.

The gate amplitude for 12 dB SNR follows from the square law as A = (3.98 v_n / kdet)^1/2, where
v_n is the integrated output noise of the detector alone. Note that the common-source figure is its
step at the end of one 2 us chip, because its output is still rising then (see below).

Results
~~~~~~~

Every figure in the table comes from the run named in its column, in the study written to
``sizing/data/detector.csv``.

.. include:: detector_table.rst

The follower reproduces the plan. kdet is 6.73, 8.63 and 5.70 per volt at tt, ss_cold and ff_hot,
against 6.7, 8.6 and 5.7 in the plan, and the 5 mV runs agree with the 10 mV runs within 0.8%. The
hand value 1/(4 n² U_T) with n from the operating point (1.20 to 1.22) lies 2 to 3% below the
simulation. The plan's remark on default tolerances holds in kind but not in size. At 10 mV the
default runs read 0.8 to 5.9% low, and at 5 mV 7 to 13% low, so at the defaults the square-law check
itself would fail. The noise is the shot noise of the detector and the sink, 4qI over the square of
the output conductance (g_m + g_mb + g_ds + the sink's g_ds), which the tests hold to the simulated
density at 100 kHz within 2%. The detector's own flicker noise adds little, so the band noise is
22 to 32 uV.

The common-source detector converts the same rectified current into its output resistance
(3.1 to 4.5 MOhm) in parallel with the 1 pF. Its output pole therefore lies at 36 to 52 kHz, and a
2 us chip ends at 1 - exp(-T/R_out C) = 36 to 48% of the settled step. Its kdet at the end of a chip is
79 to 171 per volt, which the hand value I R_out (1 - exp(-T/R_out C))/(4 n² U_T²) matches within
3.3%. The shot noise of the detector and the load into the same impedance matches the density at
100 kHz within 7%. Over the band the noise is 1.4 times that shot noise, because below 10 kHz the
detector's flicker noise sees the full R_out.

Choice
~~~~~~

The detector's own SNR at 10 mV is similar for both forms (24, 39 and 18 for the follower against
19, 33 and 13 at tt, ss_cold and ff_hot), because both set the same rectified current against the
same shot noise. On its own noise the follower is even slightly better (4.0, 3.2 and 4.7 mV against
4.6, 3.5 and 5.6 mV). What differs is the gain ahead of stage 1. The plan estimates the input noise of
stage 1 at about 42 uV rms referred to ``vdet`` at 1 uA. That estimate is 1.3 to 1.9 times the follower's own
noise, but only 7 to 8% of the common-source detector's, whose kdet is 14 to 20 times larger. With the
estimate added, the follower needs 5.4, 4.7 and 6.1 mV and the common-source detector 4.6, 3.5 and
5.6 mV (last row of the table, which holds no flicker or resistor noise of the chain).

We keep the source follower. The common-source gain comes from its low output pole, and at 36 to
52 kHz that pole sits an order of magnitude under the 500 kHz bandwidth row, so chips smear into each
other and the chain's -3 dB point fails. Pulling the pole to 1.2 MHz with a load resistance in
parallel (about 130 kOhm with 1 pF) gives most of the gain back. By hand at tt, that detector
reaches kdet of about 9.5 per volt with about 51 uV of shot and resistor noise, and needs about
5.3 mV with the stage-1 estimate, against 5.4 mV for the follower. These three numbers are estimates
and were not simulated. The follower meets the plan's pole with no loop. With it, the
margin to the 10 mV limit is set mostly by the noise of stage 1, which is where the sizing must look
next.

The common-source gain survives the bandwidth only if the detector drives a transimpedance stage,
whose low input impedance moves the pole to the stage's own feedback network. This is the detector
and amplifier of Sect. 2.4.1 of the thesis, whose amplifier noise term grows with Cd² B³, and it is
the route to the 5 mV goal. It changes stage 1 and was not simulated here.

Should the common-source form be taken up, its DC servo needs the following, taken from these runs
where a run is named:

- Range. The detector gate sits at 0.019 V at ff_hot, 0.134 V at tt and 0.256 V at ss_cold for
  300 nA (runs ``cs_ff_hot``, ``cs_tt``, ``cs_ss_cold``), so the servo output must reach within
  20 mV of ``vss``.
- Gain. The detector's own gain from gate to output is 30.7 to 31.4 dB, so 10 mV of gate error moves
  the output by about 350 mV. Only an integrator (a small OTA into a capacitor) holds the output in its window
  at every corner.
- Corner and stability. The servo's crossover must lie below the chain's high-pass corner and well
  below the output pole (36 kHz at ff_hot). If the servo feeds the gate through ``Rg``, the pole of
  ``Rg`` with ``Cc`` and the gate, which the plan puts far below the baseband, is a second pole in
  the same loop and must lie either well above the crossover or be bypassed.
- Noise. In band, the servo's noise on the gate must stay well under the detector's own
  gate-referred shot noise, about (4qI)^1/2/g_m = 47 nV/rtHz at tt (a hand value).
- Start. A rail-limited servo with a defined start avoids the false operating point. At power-up a
  switch diode-connects the detector (gate to drain), which brings the gate near its bias within
  C/g_m, about 0.1 us, while the servo capacitor is preset from the same node. That switch opens first
  in the release sequence, and the servo then moves the output from about V_GS to vdd/2 by a few
  millivolts at the gate. The release step of a gate switch (0.23 mV in design review S5) becomes about
  8 mV at the output through the 31 dB gain, which stage 1 stores while it is still a follower.

Signal chain
------------

``python3 -m sizing.chain`` (the last step of ``make sizing``, about 45 s) turns the detector study
into a chain of numbers that the schematics can be drawn from. It sizes the detector and both
stages, runs each block alone in ngspice at every corner, integrates the noise model with scipy,
and writes ``sizing/wur_fe.json`` and the tables below (``doc/chain_tables.rst``). Every figure in
the tables comes from that command with the run folder ``build/chain``, and every run named in a
caption lies there. A figure marked as an estimate was not simulated.

The design
~~~~~~~~~~

The chain is the one of the architecture. The detector ``MD`` is the 10/0.5 um NMOS follower of the
detector study on a 2.5/5 um sink. Both stages are capacitive-feedback OTAs with a PMOS pair in its
own n-well (well on the tail), a long NMOS mirror load and a PMOS tail. The gain split, the size of
the stage-2 capacitor unit and the split of the poles come from a sweep (section "Gain split, stage
loads and poles" below). One filtered ``vref`` node ``pos`` (``Rfeed`` with ``Cfeed``) feeds the
non-inverting inputs of both stages.

.. include:: chain_tables.rst
   :start-after: .. part: devices
   :end-before: .. part: capacitors

The sizes are picked from the device tables and the currents follow from the poles. The stage-1
pair sits at gm/Id of 93% of its weak-inversion peak at every corner and the detector at 98%. The
mirror loads are 10 um long and sized for Vgs = 0.4 V at tt in stage 2, which balances them at
``vref``, and 0.3 V in stage 1, which leaves more room below ``bb1``, and the
tails for gm/Id = 15, so their widths follow the tail current. ``vref`` is 0.4 V and ``vbd``
0.7 V, as in the detector study.

Bias currents
~~~~~~~~~~~~~

Every current is a copy of the PTAT constant-gm reference over RB, so it moves as
(T / T_tt) (RB_tt / RB). RB is taken from an op of the kit's rppd (``cornerRES.lib``, sections
``res_typ``, ``res_wcs`` and ``res_bcs`` at the corner's temperature), drawn as 27 segments of
0.5/25 um, about 350 kOhm. A controlled resistor is about U_T over a PTAT copy, so it follows RB.

.. include:: chain_tables.rst
   :start-after: .. part: bias
   :end-before: .. part: devices

In weak inversion gm is I / (n U_T), so gm moves with RB and not with temperature. The tables show
it for the stage-1 pair. Its gm at ss_cold and ff_hot is within 10% of 1/1.089 and 1/0.910 of its
tt value (``tests/test_chain.py``), although the current itself moves by 0.71 and 1.31. The poles
therefore move with RB and the MIM corner, and ss_cold is the slow corner for all three.

Poles and gains
~~~~~~~~~~~~~~~

Each closed-loop pole is computed with its real load:

- detector: the output conductance gm + gmb + gds + gds(sink) over Cin1, the wiring and the two
  devices' own capacitance, taken from an op of the follower,
- stages: (beta gm + go) / (2 pi C_L), with beta = Cf / (Cin + Cf + Cgg) and
  C_L = Cin of the next stage + Cf (1 - beta) + the OTA's output capacitance + the Rf element end +
  wiring. Stage 2 carries the slicer input (17.6 fF, the largest that the slicer sizing gives over the corners and output states) and Rth with its drive (15 fF, an
  estimate) instead of a next stage. gm is read from the tables, the output conductance go and the
  overlap and junction capacitance from an op of the stage,
- mid-band gain: Cin / Cf times A0 beta / (1 + A0 beta), with A0 = gm / go.

Two things a plain reading of the plan misses were shown by the probe
``sizing/probes/ota_gain_ss_cold.sp`` (a 20/0.5 um pair at 1.3 uA with Cin = 1.1 pF and Cf = 44 fF).
The kit's NMOS has gm/gds of only 56 even at L = 10 um (a 10/4 um device at 250 nA shows 5.7 MOhm),
so A0 is about 120 and beta A0 about 4. And the pair's gate-drain overlap (9.5 fF) lies across
Cf, so it is part of the feedback capacitance. The hand gain with Cf alone is 20.4, with the overlap
17.3, and the AC run gives 17.29. The model therefore counts the overlap in Cf.

Each current is sized for its pole target at ss_cold, and the unit count of each Cin for its gain
target at every corner. The targets are those of the point that the sweep below picks.

.. include:: chain_tables.rst
   :start-after: .. part: poles
   :end-before: .. part: noise

The model holds the AC runs within 1% for the gains and the detector pole. The stage poles read 4
to 7% (stage 1) and 12 to 16% (stage 2) low, because the mirror pole and the tail node, which the
single-pole model leaves out, widen the band. The model is therefore on the safe side. Every pole is
at or above 1.2 MHz and the chain's -3 dB frequency is at least 624 kHz at every corner, against our
550 kHz and the 500 kHz limit. With the sized controlled resistors the high-pass corner of the chain
lies at 1.9 to 4.5 kHz, inside 1 to 5 kHz.

Gain split, stage loads and poles
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first sizing put 2.05 uA into stage 1 and predicted 4.74 uA at ff_hot for the whole front end
(review case C1). The chain sizing now sweeps the design instead of taking one point. Each point is
sized by the same code (currents for the poles at ss_cold, unit counts for the gains, Cc and Cfeed
for their noise) and evaluated at every corner with the Rf targets and the detector study's kdet:

- the stage-1 gain target from 7.5 to 25, stage 2 taking the rest of the chain's gain floor of 82
  (the 20.5 x 4.0 of the first sizing), and the stage-2 unit of 1.8, 2.55 or 3.6 um, all at three
  equal poles of 1.22 MHz at ss_cold,
- then, at the best of those, the stage-1 pole from 0.7 to 1.22 MHz with the detector and stage-2
  poles raised so that the three poles keep the -3 dB frequency of the equal ones.

The best point is the one of least supply at ff_hot (sum of the blocks) that keeps a sensitivity of
at most 8 mV and a -3 dB frequency of at least 550 kHz at every corner. It is then sized again with
the sized resistors and the simulated kdet, and should it miss a margin there, the next point in
order of supply is taken. We stop the stage-2 unit at 1.8 um, because Rf2 grows as one over Cf2,
and a 43-element Rf2 string (18 GOhm for a 1.3 kHz corner) found a second operating point at
ss_cold, 0.3 V off, on the input pair's gate current. Stage 2 therefore takes the higher high-pass
corner (1.85 kHz against 1.2 kHz at tt), which keeps Rf2 at 30 elements.

.. include:: chain_tables.rst
   :start-after: .. part: sweep-split
   :end-before: .. part: sweep-poles

.. include:: chain_tables.rst
   :start-after: .. part: sweep-poles
   :end-before: .. part: noise-check

.. image:: img/chain_sweep.png

A low stage-1 gain wins, because Cin1 is then small, and both the detector current (its pole is
gm over Cin1) and stage 1's gain-bandwidth fall with it. Stage 2 takes the gain at a small unit,
where its larger current is cheap. Lowering the stage-1 pole and raising the other two saves
current again, because stage 1 costs the most per megahertz. Cin is sized in pairs of units, so
that each Cin array holds its one Cf unit at its centre (``doc/floorplan.rst``). With that step the
gain of 7.5 rounds Cin2 up to 20 units, and the least supply moves to a stage-1 gain of 10 with the
1.8 um stage-2 unit (3.09 uA at ff_hot at equal poles). Its pole sweep picks a stage-1 pole of
0.9 MHz with the other two at 1.54 MHz (2.93 uA at ff_hot, sum of the blocks), which the final
sizing keeps: Cin1 of 16 and Cin2 of 14 units, tails of 0.825 and 0.625 uA and a 215 nA detector.
The chain model predicts a sensitivity of 6.60, 5.45 and 7.43 mV and a -3 dB frequency of 729, 630
and 871 kHz at tt, ss_cold and ff_hot. These sensitivities are the model's, and the block on the
schematic fails the sensitivity row at tt and ff_hot (section "Noise and sensitivity").

The second lever, a reference whose current spreads less over the corners, was studied on the kit
models (``sizing/probes/reference_spread/``). No candidate built from our devices is worth its cost:
a reference without a resistor spreads 1.04 at ff_hot but has a 32% mismatch sigma, and a PTAT plus
CTAT sum needs about 16000 um2 of rppd. The study also found that the present core's own mismatch is
7.2% sigma at tt in 20 samples (review case REF1).

Review case Z1
~~~~~~~~~~~~~~

With the plan's Cf1 = 100 fF a gain of 20 needs Cin1 of 3.6 pF, because the low A0 and the overlap
eat about a third of Cin / Cf. We sized the ways out with the same code at the targets of the first
sizing (gains 20.5 and 4.0, equal poles of 1.22 MHz, the detector study's kdet). They are kept as
the record of that case, and the sweep above supersedes them.

.. include:: chain_tables.rst
   :start-after: .. part: options

We take Cf1 = 40 fF (one MIM unit of 5.11 by 5.11 um, about 26 um2), stage 1 at the floor of its
gain window, and more current. The planned 100 fF unit costs 1.45 uA more at tt and draws 6.2 uA at
ff_hot, above the 5 uA limit. A 30 fF unit saves 0.22 uA at tt, but it is below the size at which MIM units
match well and it steps ``bb1`` by about 3.3 mV at the Rf1 release, against 2.5 mV at 40 fF (both
scaled from design review S5, estimates). The gain moves no further, because stage 1 already sits at
20.8 to 23.6 over the corners, and what moved instead is the size of the stage-2 capacitors. Cin2 is
stage 1's largest load, so stage 2 uses 10 fF units (2.55 um square). With 40 fF units in stage 2 the
stage-1 current doubles. Stage 2's gain needs no precision, only its window of 3 to 5, so we accept
the poorer matching there. A cascoded stage-1 mirror raises A0 and shrinks Cin1 to 1.28 pF, but the
plain mirror's output conductance adds to the closed-loop bandwidth, so the supply current stays the
same (3.29 uA at tt). We keep the plain mirror, which needs no cascode bias and keeps 250 mV of room
below ``bb1``. The cascode is the route to take if the MIM area becomes the limit.

Capacitors
~~~~~~~~~~

``sizing/wur_fe.json`` lists every MIM capacitor of the front end with its plates (top plate first,
as cap_cmim takes them), its footprint and the step that sized it. Units in parallel share one
Metal5 plate, and every unit of a ratio has a plate of its own, as ``MimArray`` draws it
(``sizing/mim.py``). Cc and Cfeed are single plates, each the smallest square, in 0.5 um steps,
whose resistor (Rg or Rfeed) raises the rms of every other noise term at ``vdet`` by at most 5% at
any corner. The two are sized in turn until neither moves, because each is part of the other's rest.

.. include:: chain_tables.rst
   :start-after: .. part: capacitors
   :end-before: .. part: resistors

Noise and sensitivity
~~~~~~~~~~~~~~~~~~~~~

Every term is a density at its source and a transfer to ``bb2`` through the chain's own high-pass
corners and poles. The output noise is integrated from 10 Hz to 500 kHz with ``scipy.integrate.quad``
and referred to ``vdet`` by the mid-band gain. The terms are:

- the detector and its sink, with the white and flicker drain noise of each from the tables at its
  current density, over the output conductance (the white part agrees with the 4qI of the study),
- ``Rg`` with ``Cc`` at the gate, through the follower (``Rg`` as sized in section "Controlled
  resistors", ``Cc`` as sized above),
- stage 1, its pair and mirror load from the tables, referred to its input, so that it reaches
  ``vdet`` through (Cin1 + Cf1 + Cgg) / Cin1, with its flicker part falling as 1/f from the
  tables' 1 kHz value,
- Rf1 and Rf2, and the vref feed with Cfeed, each at the value its own sizing simulated at the
  corner (section "Controlled resistors"). The feed node drives both non-inverting inputs, so its
  two paths to ``bb2`` are added as phasors, and they partly cancel, because stage 2 inverts what
  stage 1 passes on. Each is a controlled MOS
  resistor at zero bias, so its noise is 4kT/R. In subthreshold that equals 2qI per direction, because
  at zero drain-source voltage the forward and reverse currents are each U_T / R,
- stage 2 with its Rf2 and feed, referred back through the gain of stage 1.

The tail devices are left out, because their noise is common mode.

.. include:: chain_tables.rst
   :start-after: .. part: noise
   :end-before: .. part: supply

The gate amplitude for 12 dB SNR is A = (3.98 v_n / kdet)^1/2 with kdet simulated at the chosen
current, size and load (the detector study's deck, runs ``build/chain/kdet_<corner>``). kdet is
6.74, 8.74 and 5.66 per volt, within 2% of the study at 300 nA into 1 pF, because n hardly moves
with the current in weak inversion. The sensitivity is 6.60, 5.45 and 7.43 mV, inside our 8 mV and
the 10 mV limit at every corner. Stage 1 is the largest part of the noise. The architecture's
estimate of 6.3 mV at tt is missed by 0.3 mV.

These are the model's figures, and the block does not reach them. The model's kdet comes from a
detector whose output is loaded by 1 pF to vss. In the block the only load on ``vdet`` is Cin1,
whose other plate ``inn1`` is no AC ground at 2.45 GHz, so ``vdet`` carries part of the carrier and
the block converts less. The model also holds the sink's bias noiseless, while in the block the
PMOS unit that feeds the sink's diode adds its noise, which the diode mirrors into the sink. Runs of
the whole schematic netlist with the carrier at 2.45 GHz and ``.noise`` at ``bb2`` fail the
sensitivity row at tt and ff_hot and pass it at ss_cold. They are not a bench of the project yet,
and the ``sens`` bench will measure the row.

The model is compared once with ngspice. The detector and stage 1 alone (real transistors, the sink
on the study's noiseless servo, ideal supply, ``vbd``, ``vref`` and tail reference, and ideal
resistors for Rf1 and the feed, with their thermal noise) give by ``.noise`` at ``bb1``:

.. include:: chain_tables.rst
   :start-after: .. part: noise-check
   :end-before: .. part: options

The model reads 10% high there, and the test holds it to 25%.

Threshold and decode margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The threshold time constant is taken from the Rth sizing (section "Threshold resistor"), 17.5,
20.9 and 14.8 us at tt, ss_cold and ff_hot, inside 10 to 40 us. The Gm-C filter's tail is a copy of
the PTAT current, so its time constant follows Cth and n over the corners, not RB.

The worst chip margin at twice the sensitivity is estimated from the on/off step at ``bb2``, with the
threshold at the midpoint. The least chip-centre level comes from Manchester data (200 random bits)
through the chain's poles and high-pass corners (``scipy.signal.lsim``). From it we take the noise
of ``bb2`` less ``vth`` over the full band at three sigma, the slicer offset at three sigma (the
larger of its hand value and its 40-sample mismatch run, 1.80 mV sigma) with its trip point shift at
the corner (up to 1.5 mV at ff_hot), both from the slicer sizing, and the settled mean of ``vth``
that the Rth sizing leaves at its worst amplitude (1.4 to 3.1% of the half swing). The Gm-C Rth
offsets ``vth`` by its own mismatch, 1.76 mV sigma over 20 samples at tt, which adds to the slicer
offset in quadrature. The stage offsets do not enter, because they move ``bb2`` and ``vth``
together. They are listed with the DC levels and the room at each output.

.. include:: chain_tables.rst
   :start-after: .. part: margin
   :end-before: .. part: noise-check

The estimate is 0.26 to 0.34, short of the 0.5 that the project's own decode margin row asks for by 0.16 to 0.24. At
twice the sensitivity the SNR is fixed by the definition, so the half swing is always 7.96 times the
500 kHz noise, and the chain's band above 500 kHz adds about a quarter to the noise
that the decision sees. Noise at three sigma alone then
takes half the half swing, and the slicer and Rth offsets with the trip shift take another 0.16 to
0.19. No sizing of the chain changes the first part. The second shrinks with larger input pairs in
the slicer and in Rth.

The estimate takes ``vth`` at the midpoint of ``bb2``, which the block does not reach in time. On
the schematic a frame from silence at twice the sensitivity, with no noise, loses the sync word and
ID bits at ss_cold and the sync word at tt, because ``vth`` is still far from the midpoint at the
end of the 64 us preamble (review case R1). The schematic therefore fails the decode row at
ss_cold, and a receiver that frames on the sync word loses the frame at tt as well.

Supply current
~~~~~~~~~~~~~~

Every block is listed at vdd = 1.2 V, as the specification takes the row. The slicer's current is
the mean of its two output states from its own sizing, which runs at the corner's supply; its
current is set by the bias, so the difference to 1.2 V is small but not simulated. The bias core
with its vref and vbd replicas is taken from the bias block's sizing in the same way (section "Bias
block"), the controlled-resistor replicas from theirs (section "Controlled resistors"), the Rth
drive from the Rth sizing and the timer and settle buffers after the last release from the
power-up sequence. Note that these rows are the currents of ideal copies. The power-up transient
of the whole front end on the schematic (section "Supply on the schematic") draws 2.338, 1.559 and
3.298 uA at the end of its run, and that figure is the ``idd_ua`` of ``sizing/wur_fe.json``.

.. include:: chain_tables.rst
   :start-after: .. part: supply
   :end-before: .. part: margin

The total is 2.175 uA at tt, 1.525 uA at ss_cold and 2.934 uA at ff_hot, inside our 3.5 uA
margin at every corner. The 2 uA stretch row is taken at vdd = 1.2 V at each corner's process and
temperature. The whole front end grows by 1.41 from tt to ff_hot, so that row would need about
1.4 uA at tt, where it now draws 2.34 uA. Stage 1 (0.825 uA) and stage 2 (0.625 uA) are two thirds of the total, and both are
set by their poles, so the stretch row would cost bandwidth or sensitivity. It is not pursued here.

Estimates that are not sized here
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each of these is a named constant in ``sizing/chain.py`` and is listed under ``estimates`` in the
JSON file, so that the figures can be run again once the block exists. The plan's budget for the
replicas, the Rth drive and the timer, and the 5% Rth mean error, are now used only for the options
of case Z1.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - wiring at every signal node, each controlled-resistor end, Rth with its drive at ``bb2``
     - 15 fF, 5 fF, 15 fF
   * - ``Cc``
     - 2.1 pF
   * - noise peak in the decode margin
     - three sigma
   * - release step of a minimum switch across Cf (design review S5)
     - 1.0 mV across 100 fF, scaled as 1/Cf

Rf2 is 11.7 GOhm at tt because Cf2 is one 1.8 um unit (5.1 fF), so its element is a string of 30
elements. The release step across Cf2 reaches 8.1 mV at ``bb2`` in the power-up run, which is
stored while Rth is still bypassed.

Sizing models
~~~~~~~~~~~~~

The chain's own decks (``build/chain``: each stage alone, the detector, the noise run of the
detector with stage 1, the kdet runs and the sweep) are models. They hold ideal elements where the
block has circuits: the supply, ``vref`` and ``vbd`` as sources, a reference current for each tail,
``Rf`` and the ``vref`` feed as resistors with their thermal noise, a servo that sets the detector
sink, and fixed wiring capacitors. The decks of the detector study and of the slicer's sizing do
the same. Their figures (poles, gains, noise and the predicted sensitivity and bandwidth) choose
the sizes, and no row of the specification relies on them. The rows are measured by signoff's
benches on the netlist of the schematic, which holds kit devices only.

Checks
~~~~~~

``tests/test_chain.py`` runs stage 1, stage 2 and the detector alone at ss_cold from the sizes in
``sizing/wur_fe.json`` and holds each gain to 3%, the detector pole to 3% and each stage pole to
between 0.8 and 1.02 of its AC value. It holds the noise model to the ``.noise`` run within 25% and
checks that half or twice the model would fail. It also checks RB against 260 Ohm/sq and the head
resistance, a MIM unit against the kit model at tt and ss_cold, the integration against closed forms,
and the refusals: a pole at 1.19 MHz, a time constant of 41 or 9.9 us, a stage-1 gain of 19 or 31,
a stage-2 gain of 2.9 or 5.1, and a missing or garbled device table or JSON file. The whole file
takes about 3 s.

Slicer
------

The slicer compares ``bb2`` with ``vth``, its low-passed copy, and drives ``dout`` high while
``bb2`` lies above ``vth``. A PMOS pair with an NMOS mirror load and a PMOS tail makes the decision,
and two current-starved inverters turn the first stage's slow output into CMOS levels on the 20 fF
of ``dout``. ``python3 -m sizing.slicer`` (part of ``make sizing``) writes the netlist
``sizing/decks/slicer.spice`` from the sizes in ``sizing/slicer.py``, runs the decks in
``sizing/decks/`` into ``build/slicer/`` and writes ``sizing/data/slicer.json`` and the tables below.
A full run takes about 80 s on two threads.

Circuit
~~~~~~~

Every current is a whole number of unit devices (0.5/1 um) on the bias block's lines ``vbp`` and
``vbn``, each of which comes from one diode-connected unit. We assume 10 nA per unit at tt, which is
an estimate until the bias block is sized. The reference is PTAT over RB, so every current scales as
T/T_tt x RB_tt/RB at each corner, with RB taken from the kit's rppd (a 0.5/675 um stand-in, deck
``slicer_rb.sp``). Every unit is its own instance, as the extraction will see it.

.. list-table:: Devices of the slicer
   :header-rows: 1

   * - device
     - type
     - w/l (um)
     - units
     - job
   * - ``pair_a``, ``pair_b``
     - PMOS
     - 1/2
     - 4 each
     - input pair, gates on ``bb2`` and ``vth``, n-well on the common source
   * - ``tail``
     - PMOS
     - 0.5/1
     - 18
     - 180 nA at tt
   * - ``mirror_ref``, ``mirror_out``
     - NMOS
     - 0.5/10
     - 1 each
     - mirror load, the output on the ``vth`` side
   * - ``starve1_p``, ``starve1_n``
     - PMOS, NMOS
     - 0.5/1
     - 6, 12
     - first inverter, 60 and 120 nA
   * - ``switch1_p``, ``switch1_n``
     - PMOS, NMOS
     - 0.15/0.13, 0.15/2
     - 1 each
     - first inverter
   * - ``starve2_p``, ``starve2_n``
     - PMOS, NMOS
     - 0.5/1
     - 24, 48
     - second inverter, 240 and 480 nA
   * - ``switch2_p``, ``switch2_n``
     - PMOS, NMOS
     - 0.3/0.13, 0.15/0.13
     - 1 each
     - second inverter, drives ``dout``
   * - ``Cbp``, ``Cbn``
     - ``cap_cmim``
     - 14/14
     - 1 each
     - decoupling of ``vbp`` to ``vdd`` and ``vbn`` to ``vss``

Two choices are not obvious. The first inverter's switching point must sit a little above the level
of the first stage at balance, which is the mirror's gate voltage. With equal starve currents the
switching point is undefined, so the NMOS starve current is twice the PMOS one, and the switching
point is where the 0.15/2 um NMOS switch carries the PMOS starve current. A short switch keeps the
load on the first stage small, but it does not track the long mirror at ff_hot, where its switching
point falls close to the balance level (the trip point shift below shows it). The second inverter switches 72 starve units,
whose gate overlap kicks ``vbp`` and ``vbn``. Without decoupling this kick pushed the first stage
back over its threshold, and the probe ``sizing/probes/slicer_kick_ff_hot.sp`` shows ``dout`` stopping
at 0.90 V and returning high before its real falling edge. The MIM capacitors hold the kick to 6 to
17 mV (table below), and the bench checks that ``dout`` never crosses vdd/2 again once it has reached
90% of its swing.

The first probe, ``sizing/probes/slicer_first_cut_tt.sp`` (100 nA tail, a 2/4 um mirror, equal starve
currents), never switched ``dout`` at 10 mV overdrive, because its first stage rose to only 0.54 V,
below the first inverter's switching point.

Offset and the decode margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The slicer's share of the decode margin is its 3 sigma offset, at most a fifth of the half swing of
``bb2`` in the smallest case. The step at ``bb2`` is the chain gain times kdet times the square of
the decode amplitude, which is twice the sensitivity. We take a chain gain of 100 and a sensitivity
of 5 to 8 mV, both estimates that the chain sizing will settle, and kdet from the detector study.

.. list-table:: Step at ``bb2`` (mV) and its half swing, gain 100
   :header-rows: 1

   * - corner
     - kdet (1/V)
     - step at 10 mV on the gate
     - step at 16 mV on the gate
   * - tt
     - 6.7
     - 67.0 (half 33.5)
     - 171.5 (half 85.8)
   * - ss_cold
     - 8.6
     - 86.0 (half 43.0)
     - 220.2 (half 110.1)
   * - ff_hot
     - 5.7
     - 57.0 (half 28.5)
     - 145.9 (half 73.0)

The smallest half swing is 28.5 mV at ff_hot, so the offset sigma may be at most 28.5 / 5 / 3 = 1.90 mV.

The hand prediction follows the pair offset of the primitives page, with the kit's mismatch
parameters (PMOS 2.2 mV um and 0.0033 um, NMOS 3.9 mV um and 0.005 um, 4 nm in w and 2 nm in l)
and gm/Id from the device tables at the bias of each device. Each unit draws its own values. The
pair's threshold acts on the input directly, the mirror's through gm_n/gm_p, and every current term
through Id/gm_p. With gm/Id of 27.7 for the pair and 15.2 for the mirror, the terms for both sides
are:

.. list-table:: Offset sigma by hand at tt (mV)
   :header-rows: 1

   * - term
     - pair, 4 x 1/2 um a side
     - mirror, 0.5/10 um a side
   * - threshold (delvto)
     - 1.100
     - 1.358
   * - mobility (factuo)
     - 0.060
     - 0.114
   * - width
     - 0.102
     - 0.409
   * - length
     - 0.026
     - 0.010

Their sum in quadrature is 1.80 mV, so 3 sigma is 5.4 mV against the 5.7 mV allowed. The mirror
runs at 1.8 uA per square, in moderate inversion, because a lower gm/Id makes its threshold count
less at the same area and the diode node faster at the same offset. A larger mirror would lower the
offset but slow the first stage, whose delay is set mostly by the mirror's diode node.

The mismatch run (deck ``slicer_offset.sp``, the slicer alone with ``mos_tt_mismatch`` and
``.option seed`` = 1 to 40, run ``build/slicer/mismatch``) gives a sigma of 1.668 mV, 0.93 times the
hand value, with a mean of -0.37 mV. ``make sizing`` fails when the two differ by more than a factor
of 1.3.

Note that the trip point also moves with the corner. The bench finds it from a DC sweep, and it lies
0.18 mV below ``vth`` at tt, 0.38 mV above at ss_cold and 1.47 mV below at ff_hot, where the first
inverter's switching point sits close to the balance level. ``vth`` follows the mean of ``bb2``, not
the slicer's trip point, so this shift adds to the offset. With it, the ff_hot case reaches
5.4 + 1.5 = 6.9 mV against 5.7 mV, which the chain sizing must cover with gain or which a switch
that tracks the mirror better must remove.

Delay, levels, current and input capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench ``slicer_bench.sp`` holds ``vth`` at 0.4 V, the low end of the levels the chain can give,
and steps ``bb2`` from 10 mV below it to 10 mV above and back with 1 ns edges. The delay runs from
the input crossing ``vth`` to ``dout`` crossing vdd/2, with a transient of 1 ns steps (4200 steps).
The same deck sweeps ``bb2`` from -25 to +25 mV around ``vth`` in 0.05 mV steps for the trip point,
the output levels and the supply current at -10 and +10 mV and the peak supply current, and finds
the input capacitance from an AC run at 1 MHz in each of the two states. The figure given for each
input is the larger of the two states. Every run is on one thread, and the bias diodes have their
own supply, so the current is the slicer's alone.

.. include:: slicer_table.rst

The delay is at most 165.9 ns (ss_cold, rising edge), inside the 200 ns limit at every corner. At
a common mode of 0.5 V the falling edge takes up to 188.8 ns, and at 0.6 V it misses the limit at
every corner, because the first stage then rests higher and has further to fall. The chain must
therefore hold ``bb2`` at 0.5 V or below.

The current is 182 nA at tt with ``dout`` low and 240 nA with ``dout`` high, because the first
inverter's PMOS switch stays on while the first stage rests below vdd minus a PMOS threshold. The
plan's budget is 0.2 uA, so with Manchester data the average of about 211 nA is 6% over it. At ff_hot
the slicer draws 42 nA above its tail with ``dout`` low, because the first inverter's NMOS switch is
not off with the first stage resting near 0.1 V. The ff_hot device table gives a 2 um NMOS about
200 nA per square at 0.11 V. The peak over the threshold (464 nA at tt) flows only while ``bb2``
sits within a millivolt or so of the trip point.

The slicer puts at most 17.6 fF on ``bb2`` and 56.6 fF on ``vth``. The ``vth`` input is the side of
the first stage's output, so its figure holds the Miller effect, and it adds to ``Cth``. The ``bb2``
figure is the load for the pole of stage 2.

Checks
~~~~~~

``tests/test_slicer.py`` holds the committed figures to hand calculations and to second
simulations:

- the margin and the allowed sigma by hand, the pair's threshold term by hand (1.100 mV) and the
  mirror's through gm_n/gm_p, the hand gm/Id within 3% of the bench's operating point, and the
  committed hand value equal to a fresh one,
- the mismatch run within a factor of 1.3 of the hand value, with cases at 2, 0.5, 1.31 and 1/1.31
  that must fail and 1.29 and 1/1.29 that pass,
- seeds 1 and 2 run again and equal to the committed samples, and different from each other,
- the tt bench run again and equal to the committed figures, and again with 0.5 ns steps, whose
  delays agree within 2%,
- the input capacitance on ``bb2`` from the charge that a 5 mV step draws, within 15% of the AC
  figure (17.6 against 17.0 fF),
- RB against the kit's sheet resistances (286 and 234 against 260 Ohm/sq) and its temperature
  coefficients within 0.2%, and the supply current against the tail and the first inverter's starve
  current,
- a delay of 200.1 ns on either edge refused and 199.9 ns kept, the slower edge picked in both
  orders, a second crossing of ``dout``, weak output levels, and missing, repeated or garbled
  figures refused, a run that fails in ngspice refused, and every edit of the JSON that breaks it
  refused.

The slicer is sized on the kit models alone. It has no layout and no extraction yet, the input is an
ideal step rather than the edge that stage 2 gives, the noise of the slicer is not in the chain's
noise model, the mismatch run is at tt only, and the corner crossings have not been run.

Bias block
----------

The bias block is a constant-gm reference (beta multiplier) in weak inversion with an rppd resistor
``RB``. ``python3 -m sizing.bias`` (part of ``make sizing``, before the chain) writes one deck per
corner to ``sizing/decks/bias_<corner>.sp``, runs them in ``build/bias/<corner>`` (one thread each,
two at a time), checks every figure against the limits below and writes ``sizing/data/bias.json``
and the table ``doc/bias_table.rst``. The three runs take about 3 s. Only the supply is ideal.

Circuit
~~~~~~~

The core has two branches. A unit NMOS (4/4 um) is diode-connected on node ``vn``, and K = 3 units
of the same size share its gate with ``RB`` under their common source. A 1:1 PMOS mirror (two 1/4 um
units a side, gate line ``vp``) closes the loop. ``RB`` is the chain's resistor, 27 rppd segments
of 0.5/25 um in series (about 350 kOhm).

Both NMOS sides carry a 2/1 um cascode, diode-connected on the unit side. Without it the K units sit
at 0.8 V of drain voltage and the unit at 0.12 V, and the kit's lv NMOS carries 1.64 times more
weak-inversion current at the higher drain voltage (a single 10/2 um device at 0.12 V of gate, probe
``sizing/probes/bias_drain_tt.sp``). An uncascoded first cut (K = 4, 10/2 um units) therefore ran at
155 nA, 1.48 times its hand value at tt.
With the cascodes the two drains sit within 25 mV of each other.

The start-up device is a 0.15/10 um PMOS from ``vdd`` into ``vn``. Its gate is held at ``vss`` by a
40 fF MIM unit while ``vdd`` comes up, so it feeds the core out of its zero-current state, and a
mirror unit on ``vp`` then pulls the gate to ``vdd`` and turns it off. The probe
``sizing/probes/bias_no_startup_ss_cold.sp`` shows that the zero state is real: without the start-up
device the core carries 1.8 pA at ss_cold 20 us after the ramp. Note that the gate stays at ``vdd``
after start-up, so a supply dip that stops the core does not re-arm it, the same limitation as the
power-up timer.

A second start-up device, a 0.15/1 um PMOS on the same gate, pulls ``vp`` towards ``vss`` until the
gate is released. In the whole front end ``vp`` carries over a picofarad of mirror gates (the stage
tails alone are 50 PMOS units), and the core alone pulled it down at about 30 mV/us at ss_cold, so
the first release of the power-up timer came 8.5 us later than in the timer's own deck. The bias
block's own runs start up in 0.84, 1.13 and 0.66 us with it.

``vref`` and ``vbd`` come from one mirror unit each, so each gets half the core current.
``vref`` is the drop of a diode-connected 0.25/40 um NMOS (two 0.25/20 um segments in series on one
gate) and ``vbd`` that of a diode-connected 0.15/20 um PMOS with its n-well on its source. A stack of
weak-inversion diodes, as the plan had it, moves far too much over the corners. The probe decks
``sizing/probes/bias_diodes_<corner>.sp`` fed several stacks from an ideal 50 nA (PTAT) source. Two
1/10 um NMOS diodes in series gave 0.469, 0.609 and 0.339 V at tt, ss_cold and ff_hot, because the
lv NMOS threshold falls by about 0.2 V from ss_cold to ff_hot. A single long device near its
zero-temperature-coefficient current spreads much less: 0.369, 0.400 and 0.345 V for a 0.3/40 um
NMOS, and 0.692, 0.691 and 0.678 V for the 0.15/20 um PMOS.

Results
~~~~~~~

.. include:: bias_table.rst

Every row comes from the runs ``build/bias/<corner>`` (``cornerMOSlv.lib``, ``cornerRES.lib`` and
``cornerCAP.lib`` sections of the corner, kit ``.spiceinit`` in each run folder). ``RB`` is read in
the circuit as the voltage across it over the core current. It comes out 1.2%, 0.4% and 1.8% below
the chain's own RB runs (``build/chain/rb_<corner>``), which apply 0.1 V to the same segments.

The core draws 94 nA a branch at tt. The hand value for a beta multiplier whose K units have their
bulk on ``vss`` is I = U_T ln(K) / RB, with no slope factor n, because the source enters the
bulk-referred weak-inversion current as exp(-V_S / U_T). The runs read 1.13, 1.12 and 1.13 times
that value. The excess is the unit device's moderate inversion (94 nA on one square, where the device tables
put gm/Id about 10% below its weak-inversion peak), and it is nearly the same at every corner, so it cancels in the ratio to tt. That ratio is 0.696 at
ss_cold and 1.312 at ff_hot, where the chain's PTAT/RB law assumes 0.713 and 1.311, so the chain's
scaling holds to 2.4%. The core current spreads by a factor of 1.88 from ss_cold to ff_hot.

The block draws 281 nA at tt (two core branches and two half-branch replicas), 196 nA at ss_cold
and 368 nA at ff_hot, at the corner's own supply. The plan budgeted 0.3 uA for the core and the
generators, so the simulated block is 6% below that budget at tt. The chain's supply table takes
these figures directly.

``vref`` reads 0.389, 0.423 and 0.361 V. The window that keeps every tail and mirror load saturated
follows from the chain's headroom at 0.4 V, because a shift of ``vref`` moves each stage's output
and tail node with it. It is 0.193 to 0.749 V at tt, 0.137 to 0.577 V at ss_cold and 0.263 to
0.926 V at ff_hot, and the sizing holds ``vref`` to the tighter 0.3 to 0.5 V within it. ``vbd``
reads 0.680, 0.679 and 0.663 V, 20 to 37 mV below the 0.7 V that the detector study and the chain
use, and is held to 0.6 to 0.8 V.

From a 1 us ramp of ``vdd`` with every node at 0 V, the core current reaches 90% of its final value
0.84 us (tt), 1.13 us (ss_cold) and 0.66 us (ff_hot) after the ramp starts, and is settled within 1%
at 15 us. The transient runs 4000 fixed steps of 5 ns. Afterwards the start-up device draws 0.4 pA,
0.5 pA and 0.8 pA.

Limits
~~~~~~

The sizing stops with ``BiasError`` if any of these is missed at any corner:

.. list-table::
   :header-rows: 1

   * - figure
     - limit
   * - core current against U_T ln(K) / RB
     - within 20%
   * - core current over its tt value against the chain's PTAT/RB scale
     - within 10%
   * - ``vref``
     - 0.3 to 0.5 V and inside the chain's headroom window
   * - ``vbd``
     - 0.6 to 0.8 V
   * - time to 90% of the core current after the start of the ramp
     - at most 5 us
   * - core current at 15 us and 20 us, and against its operating point
     - within 1%
   * - start-up device current after settling
     - at most 100 pA

Checks
~~~~~~

``tests/test_bias.py`` runs the tt deck again and holds its current to the hand value, and checks
that half or twice the hand value is refused. It runs the ``vref`` and ``vbd`` diodes alone on an
ideal copy of half the core current (both within 15 mV of the block), the ss_cold power-up again
with 2.5 ns steps (within 5%), and holds the supply current to three times the branch current. It
refuses a ``vref`` or ``vbd`` 1 mV outside its window on either side, a headroom window taken from
either stage order, a start-up 1% slower than its bound, a core that has not settled or settled
elsewhere, a start-up leak above 100 pA of either sign, a PTAT ratio 10.5% off at ss_cold or
ff_hot in either direction, a missing or garbled figure in a run, and a missing, partial or garbled
chain JSON file. The file takes about 6 s.

Not done
~~~~~~~~

The bias block is sized on the kit models alone, with no layout, extraction or mismatch run, and
the corner crossings have not been run.

Bias distribution
-----------------

Every current of the front end is a copy of the bias block's PMOS unit (1/4 um on ``vp``), which
carries half the sensed core current. The probes ``sizing/probes/distribution/distribution_<corner>.sp`` ran
the candidates on the bias block at each corner:

.. list-table:: Copies of the core current, ratio to the sensed core current (drain 0.4 V from the rail)
   :header-rows: 1

   * - copy
     - tt
     - ss_cold
     - ff_hot
   * - PMOS unit on ``vp``
     - 0.500
     - 0.502
     - 0.499
   * - nine PMOS units in series on ``vp``
     - 0.0548
     - 0.0546
     - 0.0551
   * - NMOS 4/4 unit on ``vn``, drain at vdd
     - 1.67
     - 1.60
     - 1.80
   * - PMOS 0.15/10 on ``vp``
     - 0.031
     - 0.018
     - 0.048
   * - NMOS 0.15/10 on ``vn``
     - 0.042
     - 0.013
     - 0.087

The PMOS units copy within 0.5% at every corner, and units in series divide within 1.5%. The NMOS
copies on ``vn`` carry the same drain-voltage error as the core (section "Bias block"), and the
narrow devices spread by a factor of seven against the 1/4 um unit, so neither is used. Tails and
sinks are whole numbers of PMOS units, and nanoamperes come from two lines made in
``sizing/distribution.py``: nine PMOS units in series feed an NMOS diode of one 0.15/3 um unit
(``vnn``, 5.2 nA at tt), and one NMOS unit on ``vnn`` feeds a PMOS diode of the same size
(``vpp``). A sink or source is then branches of equal 0.15/3 um units in series on one of the
lines, chosen as the fewest units within 5% of the target. The units are narrow and short so that
``vnn`` carries little gate capacitance. With 0.5/5 um units it needed about 10 us to come up, and
every replica line had risen to ``vref`` by then (section "Power-up of the front end"). For the
same reason a 0.15/10 um PMOS on the bias block's start-up gate charges ``vnn`` while the core
starts.

The probes ``sizing/probes/distribution/nano_lines_<corner>.sp`` ran such copies against a drain
0.2 V from the rail. A sink of one branch of ten units reads 0.98, 0.93 and 1.37 times its hand
value at tt, ss_cold and ff_hot, and two branches of one unit 1.00, 0.96 and 1.39 times. The sources
on ``vpp`` read 1.15, 1.07 and 1.61 times theirs, because the NMOS unit that feeds ``vpp`` works at
a drain near vdd while the ``vnn`` diode sits at its own gate voltage. The ff_hot error is the lv
NMOS drain-voltage dependence again, which grows at 85 C. The sizing takes the copies as the runs
give them and reports the currents that each replica carries. ``tests/test_distribution.py`` holds
the choice of copies and runs the ``vnn`` line and a ten-unit sink at tt against their hand ratios
(within 3% and 15%).

Controlled resistors
--------------------

Every high-value resistor of the chain is a string of equal MOS elements in weak inversion whose
gate line comes from a replica. The replica is a set of diode-connected units of the element's own
size, with its source on the potential at which the element works (``vbd`` for ``Rg``, ``vref``
for the rest) and fed a fixed share of the PTAT core current. A PMOS replica and its elements have
their n-well on that potential too. Each element at zero drain-source voltage then has a
conductance of its forward current over U_T, so a string of N elements whose replica of P units
carries I has a value of about N U_T P / I, and it follows ``RB`` over temperature as the core
current does.

``python3 -m sizing.resistors`` (part of ``make sizing``, after the bias block and before the
chain) writes one deck per resistor and corner to ``sizing/decks/resistor_<name>_<corner>.sp``,
runs them in ``build/resistors/<name>_<corner>`` (one thread each, two at a time, operating
points only), checks the limits below and writes ``sizing/data/resistors.json`` and the table
``doc/resistors_table.rst``. The 12 runs take about 7 s. Every deck holds the bias block of
section "Bias block" and the distribution of section "Bias distribution", so the potential, the
replica currents and the bias of the neighbouring device come from real devices. The supply and
the AC test source are the only ideal sources.

Circuit
~~~~~~~

Every element and every replica unit is one 0.15/10 um device, so the copy does not rely on the
models' scaling with width and length, and each string is drawn as a ``MosString`` of that element
(the cell names are kept in the JSON file). The replica current is a copy off the nanoampere lines
of the bias distribution. Its branches and units are chosen at tt as the fewest units within 5% of
the target below, and the current each replica actually carries is read from the run at every
corner.

.. list-table:: Controlled resistors as sized
   :header-rows: 1

   * - resistor
     - elements
     - replica
     - works at
     - capacitor
     - biases
   * - ``Rg``
     - 4 PMOS
     - 4 units, 0.5 nA (1/10 of a line)
     - ``vbd``
     - ``Cc``
     - ``MD`` gate
   * - ``Rf1``
     - 8 PMOS
     - 8 units, 0.9 nA (1/6)
     - ``vref``
     - ``Cf1`` (40 fF)
     - stage 1 input
   * - ``Rf2``
     - 20 PMOS
     - 8 units, 0.5 nA (1/10)
     - ``vref``
     - ``Cf2`` (10.2 fF)
     - stage 2 input
   * - ``Rfeed``
     - 4 PMOS
     - 8 units, 1 nA (1/5)
     - ``vref``
     - ``Cfeed``
     - both non-inverting inputs (node ``pos``)

One feed serves both stages. Its node ``pos`` carries the non-inverting inputs of stage 1 and
stage 2 and the one capacitor ``Cfeed`` to vss. The capacitors are read from
``sizing/wur_fe.json``, where each is a number of ``cap_cmim`` instances of one size. The runs
quoted in this section had ``Cc`` and ``Cfeed`` as one 25 um plate each (0.94 pF). With the two
nanoampere lines the replicas draw 14.1 nA at tt, 9.3 nA at ss_cold and 23.2 nA at ff_hot in all
(the replica currents and the lines as the runs read them).

The element type follows from the leakage floor. A replica must keep its gate-source voltage above
about 100 mV at ff_hot. The PMOS element holds that up to about 80 pA a unit at ff_hot (``Rf2``
reads 115 mV at 117 pA), but the lv NMOS at ``vref`` gave only 12 mV at 160 pA and 66 mV at 2 nA a
unit at ff_hot in first runs of these decks with other sizes. Its per-element value at a safe
current is therefore small (about 7 MOhm at 4 nA), so every string is PMOS. The feeds were first
complementary, as the architecture plans them, with 64 NMOS elements beside the PMOS ones. The
power-up transient of the whole front end showed two faults of that NMOS half (review case PU1).
Its elements' gate current (37 pA into the feed node at tt) ramps the feed node after release, and
stage 1 turns a ramp of its non-inverting input into an output error of Rf1 Cin1 times the slope,
3.2 ms times 18 mV/ms or about 60 mV at ``bb1``. Its gate line also needed about 40 us to come up
on its nanoampere copy. The PMOS gate current of the OTA inputs flows out of the gates, so the feed
node sits above ``vref`` at every corner, where the PMOS element conducts, and its shift stays at
4.1 mV or less (table below).

Each deck measures the value as the small-signal conductance at 0.01 Hz of one copy of the string
with both ends on the potential, through an AC source in series, so that no DC step and no
junction leakage enters it. The node shift is the settled level of a second copy whose far end
carries the gate of the neighbouring device less the potential. That device is the stage's PMOS
input (``M1P`` or ``M2P``) on a tail of PMOS units of the bias block, with a diode of its stage's
mirror load as drain, or the detector ``MD`` on a sink of its own size copied from PMOS units.
The ``Rfeed`` deck places both inputs on its node, each with its own tail and load, and its gate
current is the sum of the two. A third copy with nothing on its node gives the string's own share
of the shift. Every deck lowers ``gmin`` to 1e-18 S, because the default would swamp the
picoampere currents.

Results
~~~~~~~

.. include:: resistors_table.rst

Every value lies within 10% of its hand value taken with the replica current of the same run
(``Rf2`` at ff_hot reads 0.90 of it, where its replica is nearest the floor). The high-pass
corners are 1.6 to 3.1 kHz for ``Rf1`` and 1.6 to 3.3 kHz for ``Rf2``, so both stay inside 1 to
5 kHz at every corner. ``Rf2`` has 20 elements because with 16 the chain's own high-pass corner
reached 5.01 kHz at ff_hot. The chain sized its stages for 2.54 GOhm and 10.3 GOhm at tt (about
1.55 kHz), and its figures are taken with the sized values, 1.99 and 8.03 GOhm (review case RS1).

``Rfeed`` reads 0.835 GOhm at tt, under the 1 GOhm limit, and 1.06 and 0.544 GOhm at ss_cold and
ff_hot. With the 0.94 pF plate of ``Cfeed`` its corner lies at 159 to 311 Hz. Its node shift at
ff_hot is 4.1 mV against 25 mV, from 8.4 pA out of the two input gates together. ``Rf1`` shifts
its node by 7.4 mV and ``Rg`` by 4.0 mV at ff_hot, both from the gate current of the device they
bias (7.2 pA out of the stage 1 input and 8.2 pA out of ``MD``). The ``Rf2`` deck reads 1.2 pA for
the stage 2 input, and the two inputs together account for the 8.4 pA of the feed.

Limits
~~~~~~

The sizing refuses a result that misses any of these, at every corner unless named:

.. list-table::
   :header-rows: 1

   * - figure
     - limit
   * - high-pass corner of ``Rf1`` with ``Cf1`` and ``Rf2`` with ``Cf2``
     - 1 to 5 kHz
   * - feed value at tt
     - at most 1 GOhm
   * - feed node shift from the gate current of both inputs, either sign
     - at most 25 mV
   * - replica gate-source voltage
     - at least 100 mV
   * - element length
     - at most 10 um

Checks
~~~~~~

``tests/test_resistors.py`` runs the tt deck of ``Rf1`` again and holds its value to the hand
value N U_T P / I (0.8 to 1.25), and refuses twice or half the value. The committed figures are
held to their hand values the same way at every corner, and their corner frequencies to 1/(2 pi R C).
A second pair of ff_hot runs of ``Rf1``, one without the input device, holds the device's part of
the shift to its gate current times the value (0.7 to 1.4), and the run without the device to the
deck's own figure for the bare string. A pair of ff_hot runs of ``Rfeed``, with and without its two
inputs, holds the shift to their summed gate current times the value in the same way, and the
``Rfeed`` deck must place ``M1P`` and ``M2P`` on the node and again at the potential. The tests
refuse a corner of 0.99 or 5.01 kHz, a shift of 25.1 mV of either sign, a feed of 1.001 GOhm, a
replica at 99 mV and an element of 10.01 um, both alone and inside a full evaluation, and a missing
or garbled figure in a run and a missing or partial input file. A capacitor of the chain that is
missing, given by value alone, of no whole count or not of its unit's size is refused too. The tt
run also holds the replica current of ``Rf1`` within 15% of its target. The file takes about 6 s.

Not done
~~~~~~~~

There is no layout, extraction, mismatch or corner-crossing run of the resistors, and no noise run
of the strings. The chain takes their values from these runs.

Threshold resistor
------------------

``vth`` is a low-passed copy of ``bb2``, and the slicer compares the two. We build Rth as a Gm-C
follower. A PMOS differential pair in weak to moderate inversion takes ``bb2`` on one gate and
``vth`` on the other, an NMOS mirror returns the difference of its two currents into ``vth``, and
Cth holds ``vth``. The pair's tanh law is odd in ``bb2`` less ``vth`` by construction, so a
Manchester input with equal on and off time leaves the mean of ``vth`` on the midpoint of ``bb2``
instead of rectifying it. The small-signal time constant is Cth over the gm of one pair device at
half the tail, 2 n U_T Cth / Itail in weak inversion.

We chose this form over a PMOS element with a driven gate and n-well because the probe below
showed it within the limits at one corner with nothing but a tail current from the bias block,
whereas the element needs its own follower sized against its lag. Its price is the mismatch offset
of the pair and mirror, which a resistor does not have.

``python3 -m sizing.rth`` (part of ``make sizing``, after the controlled resistors and before the
chain) writes one deck per corner to ``sizing/decks/rth_<corner>.sp`` and runs them in
``build/rth/<corner>``, then 20 mismatch samples at tt in ``build/rth/mismatch/seed<n>``. It
writes ``sizing/data/rth.json`` and ``doc/rth_table.rst``. The three corner runs take about
three minutes each, two at a time. The only ideal sources are the supply, the ``bb2`` stimuli and the
1 mV test levels. The bias block is the one from ``sizing/bias.py``, in the same deck.

Circuit
~~~~~~~

``rth_lines(prefix, bb2, vth)`` returns the element as SPICE lines, so that the power-up run can
place it next to the rest of the chain.

.. list-table:: Rth as sized
   :header-rows: 1

   * - part
     - devices
     - note
   * - tail
     - 9 PMOS 1/4 um units in series, gates on ``vp``
     - about one mirror unit's current over 9 (5.15 nA at tt)
   * - pair
     - 2 x 2 PMOS 0.3/10 um units in series, n-well on ``vdd``
     - input on ``bb2``, the other side diode-connected to ``vth``
   * - mirror
     - two levels of 3 NMOS 0.6/10 um units in series a side
     - input side two stacked diodes, output side cascoded
   * - Cth
     - 25 ``cap_cmim`` units of 5.11 x 5.11 um
     - 1.0 pF at tt

Three details came from the probes.

- The mirror's input drain must sit near ``vth``, or the pair and mirror see unequal drain voltages.
  A single 0.5/10 um NMOS diode sat at 0.12 V, and it left ``vth`` 4.7 mV low at +/-16 mV
  (``rth_gmc_tt.sp``). Two stacked diodes cut the systematic offset to 0.15 mV and three to
  0.001 mV at tt (``rth_gmc_stack2_tt.sp``, ``rth_gmc_stack3_tt.sp``), but three reached 0.73 V at
  ss_cold (``rth_gmc_stack3_ss_cold.sp``). With two levels of long, narrow strings the input drain
  sits at 0.36, 0.54 and 0.19 V at tt, ss_cold and ff_hot in this sizing's runs. A 2/10 um mirror collapsed to 0.05 V at ff_hot and left a
  systematic offset of 19 mV (``rth_wide_mirror_ff_hot.sp``).
- The pair's n-well sits on ``vdd``. The tail node moves with the lower of the two inputs, and a
  well tied to it pumps its charge into the mirror on every edge. With the well on ``vdd`` the
  offset at +/-64 mV fell from 1.93 to 0.41 mV at tt (``rth_gmc_well_tt.sp``).
- The pair is long and narrow, so that it leaves weak inversion and its tanh law does not
  saturate at +/-128 mV. A 2/4 um pair in weak inversion was still 14 mV low and drifting at
  ss_cold after 740 us (``rth_gmc_ss_cold.sp``), and a 0.15/10 um pair settled at -1.5 mV
  (``rth_gmc_long_ss_cold.sp``). The 0.15/10 um pair with a 0.5/5 um mirror met every limit
  at tt and ss_cold in runs of the sizing's own decks (``rth_narrow_pair_tt.sp``,
  ``rth_narrow_pair_ss_cold.sp``), but its mismatch offset is about 5.4 mV sigma by the Pelgrom
  estimate, so the final pair and mirror carry four and seven times that area.

The ``rth_gmc`` probes drive a 4 us square wave with 0.5 us edges, not the Manchester frames.

Method
~~~~~~

Each corner deck holds two copies of the element with ``bb2`` 1 mV above and below ``vth``, which
is held at ``vref``. The difference of their output currents gives gm, and their mean, divided by
gm, the systematic offset. An AC run at 100 kHz gives Cth (a copy of the MIM units alone) and the
capacitance that the element puts on ``bb2``, and the supply current is the current into the tail
string. The time constant is Cth over gm.

The transient drives four further copies, one for each case, from a PWL copy of ``bb2`` around the
corner's ``vref``. Every frame is a 16-bit preamble of alternating data, the sync word 11100100 and
a fixed 32-bit ID, Manchester coded with 2 us chips (1 is on, then off). Edges are linear with the
10-90 % time of a single pole at the chain's -3 dB frequency (``sizing/wur_fe.json``). Five
frames (1.12 ms) are run with a fixed 20 ns step. Two frames would hold six of the longest allowed
time constants, but at +/-128 mV the pair works near the ends of its tanh law and settles more
slowly. In an eight-frame run of that case at ss_cold (``rth_settle_ss_cold.sp``, frame means
averaged from its waveform as below) the mean of ``vth`` moved by 1.6 mV from the second frame to
the third, 0.27 mV to the fourth, 0.06 mV to the fifth and less than 0.01 mV after that, and it
settled at -3.77 mV. So four frames are run before the measured one. The run starts from the operating point with
``vth`` at ``vref``, as the Rth bypass leaves it after the bias block has started. The offset is the
trapezoidal mean of ``vth`` over the last frame less the ``bb2`` midpoint, and the drift is that
mean less the one of the frame before.

Results
~~~~~~~

.. include:: rth_table.rst

Every limit is met at every corner. The time constant is 14.8 to 20.9 us, within 5% of the hand
value that takes gm/Id from the device tables. The worst offset is 3.0% of the half swing
(-3.9 mV at +/-128 mV, ss_cold), and no frame mean moved by more than 0.07 mV from the frame before. At +/-16 mV the systematic offset of the mirror sets the figure,
1.6% at ff_hot. The element draws 3.6 to 6.8 nA and loads ``bb2`` with 19 to 21 fF, where the
chain's supply table assumed 30 nA for the Rth drive and timer and its load estimate 15 fF. The
chain has not been run again with these values.

The mismatch offset is 1.76 mV sigma in 20 samples of the kit's mismatch models at tt (operating
point only, ``bb2`` held at ``vref``), against 2.08 mV by the Pelgrom estimate from the kit's
mismatch parameters, with the bottom mirror level and the pair at their table gm/Id. It is not part
of the 5% limit. It moves ``vth`` against ``bb2`` like a slicer offset and must be added to the
slicer's 1.80 mV in the decode margin.

Limits
~~~~~~

The sizing records every miss in the JSON file and ends with an error if there is one.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
   * - small-signal time constant
     - 10 to 40 us
   * - settled offset of ``vth`` at each case
     - at most 5% of the half swing
   * - systematic offset, either sign
     - at most 0.8 mV (5% of 16 mV)
   * - time constant and tail current against their hand values
     - 0.7 to 1.4
   * - mismatch sigma against the Pelgrom estimate
     - 0.7 to 1.4

Checks
~~~~~~

``tests/test_rth.py`` runs the tt deck without its transient (about a second) and holds the time
constant to the table hand value, the tail current to a mirror unit over the string length and the
supply current to the tail. Cth is held to its units' tt value within 5%, and the load on ``bb2``
to between half and all of the input gate's cgg. Each comparison refuses twice or half the value.
The averaging is checked on a square wave and on a step of known mean, and the Manchester PWL on the
balance of its frame. The tests refuse a time constant of 9.9 or 40.1 us, an offset of 5.01%, a
systematic offset of 0.81 mV of either sign, a run without its waveform file, a missing, garbled or
repeated figure, and a garbled waveform or input file. The worst case is picked in either order.

Not done
~~~~~~~~

There is no layout, extraction or corner-crossing run. The mismatch run covers the operating point
at tt only, not the frames. The element has not been run with the chain's own ``bb2``, with the Rth
bypass and its release, or from power-up, which the power-up transient will do with
``rth_lines``.

Power-up sequence
-----------------

At power-up every node behind a controlled resistor is held by a closed bypass switch and then let
go in four steps: the ``Rg`` bypass and the feed bypass first, then the ``Rf1`` bypass, the
``Rf2`` bypass and, last, the ``Rth`` bypass from ``bb2`` to ``vth``. ``sizing/powerup.py`` holds
the timer, the two settle buffers and the switches as functions that return SPICE lines
(``timer_lines``, ``enable_lines``, ``buffer_lines`` and ``switch_lines``), which the power-up
transient of the whole front end places (section "Power-up of the front end"). ``python3 -m sizing.powerup --run build/powerup`` runs one transient per corner
from a 1 us ramp of vdd, checks the limits below and writes ``sizing/data/powerup.json`` and the
table ``doc/powerup_table.rst``. The three runs take about 12 s. Every current comes from the bias
block of ``sizing.bias.circuit_lines()``, which is in every deck, and the only ideal elements are
the supply ramp and two zero-volt sources that sense the supply of the timer and of the buffers.

Timer
~~~~~

Each of the four stages is a MIM ramp charged by a narrow PMOS on ``vp`` and read by a Schmitt
inverter and a plain inverter. The Schmitt output is ``hold<k>``, high while switch group k is
closed, and the inverter gives its complement ``release<k>``. A stage's ramp is held at vss by an
NMOS on ``hold<k-1>`` until the stage before it has fired, so the stages run one after the other.
Stage 1 starts with the supply and has twice the capacitance, which gives the settle buffers time
before the first release. Once the last stage has fired every ramp sits at vdd and its source
carries no current.

.. list-table:: Timer as sized (every ramp unit is the 5.11 um square MIM unit of ``wur_fe.json``)
   :header-rows: 1

   * - part
     - devices
   * - ramp source
     - PMOS 0.3/3.6 um on ``vp``
   * - ramp capacitor
     - 2 units in stage 1, 1 unit in stages 2 to 4
   * - ramp reset
     - two NMOS 0.15/1 um in series
   * - Schmitt inverter
     - PMOS and NMOS 0.15/1 um, feedback PMOS 0.15/1 um, feedback NMOS two 0.15/1 um in series
   * - Schmitt starve
     - NMOS 1/4 um on ``vn`` under the NMOS side
   * - inverter
     - PMOS 0.3/0.5 um, two NMOS 0.15/1 um in series

The NMOS side of each Schmitt inverter is starved by a copy of the bias current. The ramp crosses
the threshold over microseconds, and without the starve device the cell drew several microamperes
through its feedback device meanwhile. The PMOS side is not starved, so that the hold lines follow
vdd at power-up before the bias block runs. Note that this puts the rising threshold close to vdd
(1.19, 1.08 and 1.30 V in stage 2 at tt, ss_cold and ff_hot), where the ramp source is leaving
saturation, so each stage time depends on the source's output conductance as well as on its
current. The NMOS that are off after the last release are stacks of two, because the lv NMOS at
ff_hot still conducts several nanoamperes at Vgs = 0 (6 nA in a single 0.15/2 um reset device in
an earlier run of this deck).

Each stage time is checked against a hand value. The run gives the mean current of the ramp source
while the ramp rises from 50 mV to the threshold, and the simulated ramp time is 1.12 to 1.19 times
C (V_threshold - 50 mV) / I with the nominal MIM value at every stage and corner. We take the
difference to be the gate and junction capacitance on the ramp, which was not run on its own.
The rest of each spacing is the 0.35 to 0.8 us that the previous hold line needs to turn the reset
device off.

Settle buffers and switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each settle buffer is a five-transistor follower whose tail runs through a switch, so that it draws
no current once it is disabled and its output then floats. The buffers are disabled at the first
release, after the first group of switches has opened. When the tail opens, the pair's source falls
and its gate capacitance takes about 56 fC with it. To keep that charge off ``vref`` and ``vbd``,
each buffer reads its input through a sample switch on ``hold1`` and parks the pair's gate once it
is disabled (the ``vref`` pair to vdd, the ``vbd`` pair to vss), so the charge lands on the parked
gate.

The timing matters because ``hold1`` falls over about 1 us (its Schmitt inverter is starved). A plain
inverter trips near 0.7 V at ff_hot, where the feed and sample switches still conduct, and the
pair's charge then reached ``vref`` through them. The first inverter of the enable is therefore
skewed low and trips at 0.36, 0.41 and 0.31 V of ``hold1`` at tt, ss_cold and ff_hot (a DC sweep of
that inverter alone), below ``vref`` at every corner. Disabled at the second release instead, the
``vref`` pair kicked ``vref`` by 40 mV while ``Rf1`` opened.

.. list-table:: Settle buffers as sized
   :header-rows: 1

   * - buffer
     - pair
     - mirror load
     - tail
     - tail switch
   * - ``vref``
     - PMOS 2/4 um
     - NMOS 1/8 um
     - 6 PMOS 2/1 um on ``vp``
     - PMOS 1/0.13 um, with its own inverter of the enable
   * - ``vbd``
     - NMOS 4/4 um
     - PMOS 1/4 um
     - 6 NMOS 4/1 um on ``vn``
     - NMOS 0.3/4 um

.. list-table:: Sample, park and enable devices
   :header-rows: 1

   * - part
     - devices
   * - sample switch
     - NMOS 0.15/0.13 um on ``hold1``, with a PMOS 0.15/0.13 um on ``release1`` for ``vbd``
   * - park
     - PMOS 0.15/0.13 um to vdd on the enable (``vref``), NMOS 0.15/0.13 um to vss on its complement (``vbd``)
   * - first enable inverter
     - two PMOS 0.15/1 um in series, NMOS 0.3/0.5 um

The ``vbd`` buffer has an NMOS pair because ``vbd`` (about 0.68 V) leaves a PMOS tail no room at
ss_cold. The ``vref`` buffer drives the feed node ``pos`` and the ``vbd`` buffer drives the
detector gate. Every switch is a minimum NMOS (0.15/0.13 um) on ``hold<k>``, and the ``Rg``
bypass adds a minimum PMOS on ``release1`` because ``vbd`` sits above vdd/2.

The loads are the caps of ``wur_fe.json``: ``Cc`` on the detector gate, ``Cfeed`` on ``pos``,
``Cin1`` and ``Cf1`` on the ``Rf1`` bypass, ``Cin2`` and ``Cf2`` on the ``Rf2`` bypass, and ``Cth``
on the ``Rth`` bypass. Each is placed as its count of ``cap_cmim`` instances of its own size, with
the first net of its ``plates`` on the first pin (the top plate). ``rf`` and ``vdet`` are driven
from outside this deck, so a plate on either of them is tied to vss. In the runs quoted below
``Cc`` and ``Cfeed`` were one 25 um plate each (0.94 pF) and ``Cth`` 25 units of 5.11 um (1 pF).
The stages themselves are not in the deck, so the ``Rf1``, ``Rf2`` and ``Rth`` bypasses carry only
their capacitors and serve here as the load of the release lines.

Results
~~~~~~~

.. include:: powerup_table.rst

Times are measured from vdd at 90%. A node counts as settled from the last time it was more than
1 mV from its source before the first release. The supply before the first release is the mean over
the 1 us before it, and the supply after the last release is the mean over the last 2 us of the
45 us run. After the last release the supply is the bias block's own (0.281 uA at tt in
``doc/bias_table.rst``) plus the timer's and buffers' leakage. While the buffers run they draw
2.8 uA at tt, 1.4 uA at ss_cold and 4.5 uA at ff_hot. They were sized to slew the 4.2 pF of two
feed filters in time. With one feed plate ``pos`` is within 1 mV of ``vref`` 1.4, 1.9 and 1.9 us
after vdd at tt, ss_cold and ff_hot and 0.31, 0.18 and 0.90 mV from it at the first release, so
the ``vref`` buffer now has room to spare. Its pair is 2/4 um rather than the 4/4 um of the first
cut, whose gate capacitance kicked ``vref`` by 40 mV or more when the buffer was disabled.

The release times and their spacing meet their limits at every corner, with the last release
0.37 us inside the limit at ff_hot (10.37 us) and 3.7 us inside it at ss_cold (26.28 us) in this
deck. The whole front end starts later (section "Power-up of the front end"), and there the
margins are 0.48 us at ff_hot and 0.70 us at ss_cold. No release line crosses back in any run.
These figures miss:

* The ``vbd`` buffer holds the detector gate 3.0 mV (ss_cold) and 3.3 mV (ff_hot) from ``vbd``,
  so that node is within 1 mV only 8.6 us after vdd at ss_cold and never at ff_hot (0.45 mV at
  tt). The offset is systematic. The mirror diode sits at vdd less a PMOS Vsg while the output
  sits at ``vbd``, and that drain-voltage difference moves with vdd. A longer pair (4/8 um) made it
  worse at ss_cold (4.4 mV), and a wider load traded tt against ff_hot.
* The timer draws 41 nA after the last release at ff_hot (1.4 nA at tt), all of it NMOS leakage at
  85 C, over our own 5 nA.
* The buffers draw 11 nA after the last release at ff_hot, over the same 5 nA.

Limits
~~~~~~

The limits hold for a 1 us ramp of vdd, the only ramp that the sizing runs. With a 1 ms ramp at
ff_hot the timer releases every node before vdd is up, and the nodes are still far from their
levels well after vdd reaches 90%. At tt and ss_cold that run did not reach its end. The sizing
records a miss of any of these in ``misses`` of the JSON file and in the list above, at every
corner unless named:

.. list-table::
   :header-rows: 1

   * - figure
     - limit
   * - last release after vdd at 90%
     - 10 to 30 us
   * - spacing of the releases, which must come in order
     - at least 2 us
   * - buffered node within 1 mV of its source, ss_cold
     - at most 5 us
   * - buffered node from its source at the first release
     - at most 1 mV
   * - timer supply and buffer supply after the last release, each
     - at most 5 nA
   * - release line crossing back
     - never

Checks
~~~~~~

``tests/test_powerup.py`` runs the tt deck again and holds its release times to the committed ones,
and holds every ramp time, committed and rerun, to C V / I (0.7 to 1.4), which refuses twice or half
the value. The tests refuse a last release at 9.9 and 30.1 us, a spacing of 1.9 us, a settle time of
5.1 us at ss_cold, a node 1.01 mV off at the release, 5.1 nA after the last release, a release
order swapped either way and a release line that crosses back, both alone and in a full evaluation
of the committed runs. They pick the least spacing and the worst corner with unequal values in both
orders, and fail on a missing or garbled figure in a run and on a missing or partial input file.
The deck must have one feed bypass, from the ``vref`` buffer to ``pos`` at the first release, and
every load as its count of ``cap_cmim`` instances of its own size on its own plates, top plate
first. A load that is missing, given by value alone, of a size that is not its unit's, or with a
plate on a net the deck does not hold is refused. The committed runs evaluate again to the same
misses, and the test that they meet every limit is an expected failure with the misses as its
reason. The file takes about 6 s.

Not done
~~~~~~~~

This deck runs the block with its loads as capacitors. The steps of the releases at ``bb1`` and
``bb2`` and the drift over the following 230 us come from the whole front end (section "Power-up of
the front end"). There is no layout, extraction, mismatch or corner-crossing run, and a supply dip
does not re-arm the timer, which is a limitation of the block.

Power-up of the front end
-------------------------

The power-up transient runs on the netlist of the schematic ``design/wur_fe/wur_fe.sch``
(``doc/schematics.rst``), so there is one netlist of the block. ``make sizing`` draws the sheets
from the sizing files (``python3 -m sizing.schematic``), netlists them into
``build/xschem/wur_fe.spice`` and then runs ``python3 -m sizing.frontend --run build/frontend``.
The deck places the block as ``xdut`` between the supply ramp and a silent ``rf`` source, which
are its only ideal elements, and probes inner nets as ``v(xdut.bb2)``. It runs one transient per
corner from a 1 us ramp of vdd, 270 us long, writes the decks to
``sizing/decks/frontend_powerup_<corner>.sp`` and the figures to ``sizing/data/frontend.json`` and
``doc/frontend_table.rst``. The three runs take about 85 s.

Every tail and sink is a whole number of PMOS units of the bias block (18 for stage 1 and 13 for
stage 2 at 47 nA a unit), and the detector sink is five copies of two 2.5/5 um devices in series,
fed through a diode of the same kind from one PMOS unit. The slicer's ``vbn`` line is fed from five
PMOS units in series and its ``vbp`` line from four branches of two nano units.

The runs use ``reltol=1e-4`` and the gear method. With the default tolerance ngspice lost its time
step on ``vp`` after the last release (at ff_hot near 91 us, and at tt near 141 us with gear), and
the release times moved by 0.4 us with the tolerance. With the trapezoidal rule the ss_cold run
stopped 1.2 us after the first release with "timestep too small" on ``vp`` (review case FE2). Gear
at ``reltol=1e-4`` and the trapezoidal rule at ``reltol=1e-3`` gave the same releases there within
0.04 us and the same supply within 0.01 nA, so we take gear.

.. include:: frontend_table.rst

Each step is ``bb1`` or ``bb2`` 2 us after a release less its value 100 ns before it. The drift is
``bb2`` less ``vth`` over the 230 us after the last release, which is what the slicer decides on
with no signal. The supply is the mean over the last 20 us of the window.

Every release lands inside 10 to 30 us, with 1.57 us to spare at ss_cold (28.44 us) and 0.57 us at
ff_hot (10.57 us). The steps of the first release stay under 1.3 mV, because the settle buffers
sample their inputs and park their pair gates when they are disabled. The largest steps are those
of the second and third releases (``bb1`` by 5.5 mV and ``bb2`` by 8.1 mV), which the next stage's
bypass removes, as S5 intends.

The drift after the last release is still large. ``bb2`` less ``vth`` swings between 25 and -34 mV
at tt and between 26 and -44 mV at ss_cold before it settles (4.5 and -0.1 mV at the end), and stays
within 8.4 mV at ff_hot (review case FE1, open). Whether the first frame still decodes is for the
worst chip margin of the ``startup`` bench (review case S3).

The first runs of this deck found five faults of the blocks as they were sized alone, each fixed
in the block's own sizing and named in the design review (PU1 to PU5):

.. list-table:: Faults found by the power-up transient
   :header-rows: 1

   * - case
     - first run
     - fix
   * - PU1
     - the NMOS half of each feed ramped its node with 37 pA of gate current, and ``bb2`` sat at
       0.05 V from 40 to 80 us at tt
     - every feed is PMOS only
   * - PU2
     - every replica line rose to ``vref`` before its nanoampere copy existed and needed 20 to
       100 us to come down, so the strings were open at their release
     - 0.15/3 um nano units and a start-up charge of ``vnn``
   * - PU3
     - with a picofarad of mirror gates on ``vp`` the bias block started 8.5 us late at ss_cold, and
       the last release came at 37 us
     - a second start-up device pulls ``vp`` down
   * - PU4
     - disabled at the second release, the ``vref`` buffer kicked ``vref`` by 40 mV while ``Rf1``
       opened, and the kick reached ``bb1`` through the string's n-well and gates (-17 mV)
     - buffers disabled just after the first release, and a 2/4 um pair
   * - PU5
     - the detector sink and the slicer lines, copied by single lv NMOS at unequal drain voltages,
       drew 0.82 uA and 0.55 uA at ff_hot instead of 0.62 and 0.30 uA
     - stacked sink devices and slicer lines from PMOS units

The corner figures that ``sizing/wur_fe.json`` carries for the whole design are, from the runs
named in each section:

.. include:: chain_tables.rst
   :start-after: .. part: corners
   :end-before: .. part: margin

The settled mean of ``vth`` is at most 3.1% of the half swing (5% allowed), the worst feed shift
3.5 mV (25 mV allowed) and the last release inside 10 to 30 us at every corner.

Supply on the schematic
~~~~~~~~~~~~~~~~~~~~~~~

The whole front end draws 2.338 uA at tt, 1.559 uA at ss_cold and 3.298 uA at ff_hot at the end of
the run above (``sizing.frontend``, run ``build/frontend``). That meets our 3.5 uA margin at every
corner and leaves 34% to the 5 uA limit at ff_hot. The chain's sum of its blocks predicts 2.175,
1.525 and 2.934 uA, so the schematic draws 7.5%, 2.2% and 12.4% more. To see where, the probe
``sizing/probes/supply_split/`` puts a zero-volt source in the ``vdd`` pin of every sub-block of
the same netlist and averages each over the same window (tt and ff_hot, decks written by its
``make_decks.py``).

.. list-table:: Supply by sub-block at the end of the power-up run, probe ``sizing/probes/supply_split``
   :header-rows: 1

   * - sub-block
     - tt (nA)
     - ff_hot (nA)
     - chain's model, tt and ff_hot (nA)
   * - bias, replicas and distribution
     - 291.5
     - 384.5
     - 280.7, 367.5 (core with replicas)
   * - detector
     - 306.2
     - 418.2
     - 215.0, 281.8
   * - stage 1
     - 839.9
     - 1102.8
     - 825.0, 1081.2
   * - stage 2
     - 605.8
     - 795.8
     - 625.0, 819.1
   * - slicer
     - 287.6
     - 533.2
     - 211.1, 299.4
   * - Rth
     - 5.2
     - 6.8
     - 5.2, 6.8
   * - timer and settle buffers
     - 1.8
     - 57.1
     - -1.0, 55.3
   * - whole front end
     - 2338
     - 3298
     - 2175, 2934

The detector and the slicer make the difference. The model counts the detector's sink current,
while the block also feeds the sink's diode from one PMOS unit and rounds the sink to five whole
units (235 nA against 215 nA). The slicer's model counts its tail and inverters at their hand
value, while the block also carries its two bias branches (``vbp`` from four branches of two nano
units, ``vbn`` from five PMOS units), whose nano copies read up to 1.6 times their hand value at
ff_hot (section "Bias distribution"). The stage tails agree within 3%. The signoff ``op`` bench
measures the same supply from its own run (section "Sign-off figures of the schematic" below).

Sign-off figures of the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff holds the specification to the netlist of ``wur_fe.sch`` until the block is laid out
(``signoff/wur_fe.toml``, cell ``wur_fe`` with no layout). Its ``op`` bench (``bench/op.sch``)
powers the block up from 0 V like the run above and reads it at 1 ms, because ngspice finds no
dependable operating point for the block. At ss_cold the plain operating point was reached only
through ngspice's transient fallback, with the timer not released, and at ff_hot it failed. With
node sets on the timer it converged at tt and ff_hot but found the unreleased state at ss_cold. The
bench prints the mean supply over the last 20 us (``idd_ua``), how much it moves over that window,
the drop across RB as a guard against the reference's zero-current state, and the shift across
every controlled resistor. It stops with an error when the last release has not fired. One run takes
about 2 to 2.5 minutes of CPU, and signoff runs it six times (the supply row at 1.2 V adds the
ss_cold and ff_hot runs at 1.2 V).

.. list-table:: op bench on the schematic, ``signoff run signoff/wur_fe.toml`` (shifts in mV)
   :header-rows: 1

   * - corner
     - ``idd_ua``
     - Rg
     - feed
     - Rf1
     - Rf2
     - Rth
     - RB drop
   * - tt, 1.2 V
     - 2.337
     - 0.05
     - 1.04
     - 8.82
     - 2.86
     - 0.18
     - 32.2
   * - ss_cold, 1.08 V
     - 1.572
     - 0.95
     - 0.25
     - 5.27
     - 4.00
     - 0.21
     - 24.6
   * - ff_hot, 1.32 V
     - 3.300
     - 4.99
     - 3.62
     - 15.53
     - 5.43
     - 0.00
     - 38.2
   * - ss_cold, 1.2 V
     - 1.598
     - 0.05
     - 0.30
     - 0.78
     - 1.85
     - 0.12
     - 24.8
   * - ff_hot, 1.2 V
     - 3.252
     - 7.87
     - 3.42
     - 15.99
     - 6.15
     - 0.05
     - 37.8

The supply row (taken at 1.2 V) passes on the schematic at every corner, worst 3.25 uA at ff_hot
against the 5 uA limit. The sizing's power-up run read 2.338, 1.559 and 3.298 uA at the corners'
own supplies, and the bench agrees within 0.8%. The 2 uA stretch row is missed at tt and ff_hot.
Our own rows hold the Rg and feed shifts to 25 mV (the feed limit of the resistor sizing), the
``Rf1`` and ``Rf2`` shifts to 50 mV (inside the least output headroom of the stages, 87 mV at
ff_hot in the chain sizing), the Rth shift to 0.8 mV (its systematic-offset limit), the RB drop to
at least 12 mV (half the least that the bias sizing found) and the supply's movement over the
window to 2%. Every one passes at every corner. Note that at 1 ms the feed and ``Rg`` nodes still
relax with millisecond time constants. Where a plain operating point converged, the ff_hot shifts
across ``Rf1`` and ``Rf2`` read 18.9 and 10.9 mV, against 15.5 and 5.4 mV at 1 ms, both still
inside their rows. ``tests/test_op_bench.py`` runs the bench's own control code on a stand-in block
with known levels (``tests/cases/op_standin.spice``) and holds every figure to its hand value, a
shift of either sign, and the stop when the timer has not released or a probed net is missing.

Checks
~~~~~~

``tests/test_schematic.py`` holds the netlist of the schematic to ``sizing/wur_fe.json`` and to
the sizing's own device lines (doc/schematics.rst). ``tests/test_frontend.py`` checks that the deck
places that netlist with the port order of ``wur_fe`` and probes inner nets through ``xdut``, that
the settle buffers read their inputs through their sample switches, and that a missing netlist, one
without ``wur_fe`` and one with other ports are refused. It refuses a last release at 9.9 and 30.1
us, a spacing of 1.9 us and releases out of order, both alone and in an evaluation of the committed
figures, which collects the miss instead when asked to. It picks the worst corner and the larger
side of the drift with unequal values in both orders, and fails on a missing or garbled figure in a
run and on missing or garbled input files. Three figures are compared with a second source. The
stage-1 output error at the end of the tt run (``bb1`` less ``inn1``, -2.9 mV) is held within 30%
of Rf1 Cin1 times the slope of ``inn1`` less ``vdet`` less the Rf1 node shift of the resistor sizing
(-3.5 mV by hand). The spacing of the releases is held within 10% of the timer's own deck at every
corner. The supply is held within 15% of the chain's sum of its blocks at every corner (the table
above explains the difference). Each comparison also refuses twice or half the value.

Not done
~~~~~~~~

The run has silent input, so it shows the drift and the steps but not the decode of the first
frame, which is the ``startup`` bench's. It has no layout, extraction, mismatch or corner-crossing
run. The hand check of the stage-1 error holds at tt only. At ss_cold and ff_hot the simulated
error is 0.43 and 0.15 times the hand value, which leaves out the leakage of the open switches and
the diffusions on ``inn1``. Both figures are small there (-2.5 and 1.7 mV simulated, -5.9 and
11.1 mV by hand).
