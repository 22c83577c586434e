Sizing
======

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
