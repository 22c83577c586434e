Design review
=============

This table holds every case found in the design review of the architecture (D1 to D15), in the second review of the plan (R1 and R2), and while probing the controlled resistors (P1). Each front-end item stays open until the bench or test that covers it passes. So far only the MOS device primitive and its test cells ``tc_nmos`` and ``tc_pmos`` are built, and they close none of the front-end items.

Serious cases
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 27 20 13

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - status
   * - D1
     - With diode pseudo-resistors the threshold time constant spans 1.2e9 to 1.2e14 Ohm over the corners, so ``vth`` cannot settle within a frame at tt and ss_cold and follows the data at ff_hot.
     - serious
     - Rth is a controlled MOS resistor with a time constant of 10 to 40 us at every corner, the preamble is 16 bits (64 us) and every decode starts from silence.
     - ``decode`` at three corners, ``decode_mc``, the worst chip margin, a sizing test of the time constant
     - open
   * - D2
     - Gate current, not the bias source, sets every pseudo-resistor node (the detector gate floats to 0.39 V at ss_cold, ``bb1`` moves by 0.3 V at tt, up to 210 mV on ``vth``).
     - serious
     - Every high-value resistor is a controlled MOS resistor of bounded value, the device tables hold gate current, and ``op`` prints every such node.
     - own rows on those DC levels at three corners, ``bandwidth`` at ss_cold
     - open
   * - D3
     - Stage 2 cannot drive a 100 fF test output at a gain of 10, which pulls the chain's -3 dB point to 420 to 460 kHz.
     - serious
     - No test output (benches probe labelled inner nets), gain split 20 to 30 and 3 to 5, every pole above 1.2 MHz with its real load.
     - ``bandwidth`` at ss_cold, a sizing test of the three poles
     - open
   * - D4
     - ``vdet`` rises with RF rather than falling, and an inverted alternating preamble equals the true one a bit late, so a scorer locked on the preamble can score 16 of 32.
     - serious
     - Sense and kdet corrected from the kit models, ``dout`` high on an on chip, an 8-bit sync word found within a window shorter than a bit.
     - scorer tests with an inverted and a one-bit-late ``dout`` (both must fail), ``kdet`` from ``conv``
     - open
   * - D5
     - The layout check's grouping either flags the clean block (the detector sink, spread bias mirrors) or lets an outer ring hide a deleted pair ring.
     - serious
     - Groups are equal units of one type in one row cluster, pairs need a non-supply source, generator-named cells are groups, the innermost ring must hold only its group, and PMOS groups take an n-well ring.
     - layout-check cases (clean block, outer ring without the pair ring, each missing dummy), the ``guard_ring_deleted`` fault
     - open
   * - D6
     - A bench that reads another bench's figure crashes or reads a stale value when signoff runs a faulted row alone.
     - serious
     - Every deck measures in its own run what its figure needs.
     - the ``detector_narrowed`` and ``slicer_lengthened`` faults in every CI run
     - open
   * - D7
     - Decode runs at a 40 MHz carrier put CI at about 92 minutes on 2 cores.
     - serious
     - Simulation carrier of 10 to 20 MHz held by ``carrier_ratio`` (0.98 to 1.02), 2.45 GHz only in the 2 us ``conv`` run, 45 s of CPU per decode run.
     - CPU time of the first decode on the extracted netlist, CI duration printed by ``.ci/run``
     - open
   * - D8
     - The test cells never go through the kit's KLayout LVS deck.
     - serious
     - None, by decision. LVS is signoff's (Magic and netgen against the generated netlist), the specification asks for no own runner, and dummies are written as shorted devices that signoff drops.
     - signoff ``lvs`` on every test cell and on ``wur_fe``
     - settled
   * - R1
     - Rth rectifies the ``bb2`` swing, so ``vth`` settles near the off level. Held for the plan, with ``vth`` 37.8 mV (gate on a fixed reference) and 43.0 mV (gate on ``vth``) below the midpoint at +/-64 mV against 46.3 mV by hand (``rth_rectify_tt.sp``, tt).
     - serious
     - Rth is a PMOS element whose gate and n-well follow half the ``bb2`` swing, biased from a PMOS replica. With ideal followers its offset stays below 0.2 mV at +/-16 to +/-128 mV (``rth_rectify_tt.sp`` at tt, ``rth_fix_ff_hot.sp`` and ``rth_fix_ss_cold.sp``). Sizing must hold the large-signal mean of ``vth`` within 1 mV of the midpoint at every corner.
     - a sizing test of the large-signal mean and time constant at three amplitudes and three corners, ``decode`` worst chip margin
     - open
   * - R2
     - A 3 Hz ``vref`` feed cannot start in 50 us or carry the OTA gate current. Held for the plan, with the node 209 mV short of ``vref`` at 50 us (``vref_feed_tt.sp``, tt) and 519 mV above it in DC at ff_hot (``vref_feed_ff_hot.sp``).
     - serious
     - Complementary feeds of at most 1 GOhm (shift 24 mV at ff_hot) and a bypass switch on the ``vref`` feeds, Rg and Rf that opens about 20 us after power-up (within 0.3 mV at 50 us at three corners, same decks).
     - ``op`` DC levels at three corners, ``startup``
     - open

Minor cases
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 32 30 20 13

   * - id
     - failing case
     - fix, or reason for none
     - covered by
     - status
   * - D9
     - Both OTA inputs tied to ``vref`` leave the stage open loop at DC.
     - Rf across Cf.
     - ``op`` DC level of ``bb1`` and ``bb2``
     - open
   * - D10
     - ``vref`` from one NMOS diode (0.19 V at tt, 0.097 V at ff_hot) leaves the mirror loads out of saturation.
     - Stacked replica inside a 0.3 to 0.5 V window.
     - ``op`` prints ``vref`` at every corner
     - open
   * - D11
     - The kit's PSP models have no layout-dependent effects, so the ratio rows prove unit count and wiring only.
     - Ratio rows kept, centroid coincidence tested geometrically, dummies left to the layout check.
     - structures tests and ratio benches of the structures issue
     - open (structures issue)
   * - D12
     - The decode sees the full noise band, so its SNR at twice the sensitivity is about 22 dB rather than 24 dB.
     - Text corrected, the worst chip margin row added.
     - ``decode`` worst chip margin above 0.5
     - open
   * - D13
     - A blocker 100 MHz below a 40 MHz simulation carrier cannot be placed.
     - Own 120 MHz carrier with the blocker at 20 MHz.
     - ``blocker`` at three corners
     - open
   * - D14
     - ``noisecheck`` rests on one trnoise draw that does not repeat.
     - Record of at least ten high-pass time constants, comparison over the full band.
     - ``noisecheck`` ``trnoise_ratio``
     - open
   * - D15
     - The noise budget left out the bias network (7.2 mV at tt and 9.0 mV at ff_hot with diode pseudo-resistors).
     - Controlled resistors, and a sizing noise model with every resistor and flicker noise at every corner.
     - sizing noise test at three corners, ``sens``
     - open
   * - P1
     - The 0.15/20 um element that the architecture probes for the controlled resistors lies outside the valid range of the kit's MOS model (L 0.13 to 10 um, W 0.15 to 10 um per finger), so its figures rest on an extrapolated model.
     - ``Mos`` refuses a length or finger width outside that range. Long controlled resistors are series strings of elements of 10 um or less.
     - ``tests/test_mos.py`` range cases, the controlled-resistor sizing of the front end
     - fixed in ``Mos``, open for the front end

The probes behind R1 and R2 are described in the controlled-resistor probes document, with what they did not cover.
