Sizing
======

The front end is sized in code before anything is drawn. The ``sizing`` package first derives the
reference design's closed-form results again, so that we know its expressions are read right,
then characterises the kit's devices and studies the detector on the kit models. ``make sizing``
runs every step.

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
