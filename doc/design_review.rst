Design review
=============

This table holds every case found in the design review of the architecture (D1 to D15), in the second review of the plan (R1 and R2), in the review of the start-up and controlled-resistor change that followed it (S1 to S6), and while probing the controlled resistors (P1). Each front-end item stays open until the bench or test that covers it passes. So far the device primitives (``Mos``, ``Tap``, ``Rppd`` and ``Cmim``), the structures ``GuardRing``, ``MosArray``, ``DiffPair``, ``Mirror``, ``MosString``, ``ResArray`` and ``MimArray`` with their test cells, the layout check and the area report are built, and they close none of the front-end items. Cases P2 to P5 were found while building the passive devices, P6 while building the guard ring, M1 to M5 while building the matched structures and their benches, L1, L2, A1, RA1 and MA1 while building the layout check, the area report and the arrays, Z1 in the detector study, C1 to C3, SL1 and SL2 in the signal-chain and slicer sizing, RS1 in the controlled-resistor sizing, PU1 to PU5 in the power-up transient of the whole front end, P7 when the kit's own LVS deck was run on the resistor test cells, SZ1 to SZ6 in the review of the sizing outcome, REF1, FE1 and FE2 while the chain was swept and the feeds were made one, SC1 to SC4 in the review of the schematics drawn from the sizing, and SN1 in runs of the whole schematic with the carrier and ``.noise``.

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
     - own rows on those DC levels at three corners (met on the schematic, ``doc/sizing.rst``), ``bandwidth`` at ss_cold
     - open until ``bandwidth`` and the layout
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
     - built in ``bellow/check.py``, and every case of ``tests/test_check.py`` and the fault pass; open until the clean ``wur_fe`` layout is a case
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
     - Rth is a PMOS element whose gate and n-well follow half the ``bb2`` swing, biased from a PMOS replica. With ideal followers its offset stays below 0.2 mV at +/-16 to +/-128 mV (``rth_rectify_tt.sp`` at tt, ``rth_fix_ff_hot.sp`` and ``rth_fix_ss_cold.sp``). Real drive is one follower on the source and n-well of a diode-connected PMOS replica whose gate is the element's gate (S4), or a Gm-C filter with an odd transconductor. Sizing must hold the settled mean of ``vth`` within 5% of the half swing of the midpoint at +/-16, +/-64 and +/-128 mV at every corner.
     - a sizing test of the large-signal mean and time constant at three amplitudes and three corners (``tests/test_rth.py``: Rth is sized as a Gm-C filter, worst settled mean 1.35, 3.12 and 1.61% of the half swing at tt, ss_cold and ff_hot), ``decode`` worst chip margin
     - sized; the decode fails on the schematic at ss_cold (sizing page, section "Threshold and decode margin"); open until ``decode`` passes
   * - R2
     - A 3 Hz ``vref`` feed cannot start in 50 us or carry the OTA gate current. Held for the plan, with the node 209 mV short of ``vref`` at 50 us (``vref_feed_tt.sp``, tt) and 519 mV above it in DC at ff_hot (``vref_feed_ff_hot.sp``).
     - serious
     - Complementary feeds of at most 1 GOhm (shift 24 mV at ff_hot) and a bypass switch on the ``vref`` feeds, Rg and Rf that opens about 20 us after power-up (within 0.3 mV at 50 us at three corners, same decks). The switches are fed from settle buffers and released in sequence (S2, S5). The sized feeds are PMOS only (case PU1), 0.83 GOhm at tt, with node shifts of at most 3.5 mV at ff_hot.
     - ``op`` DC levels at three corners, ``startup``; the resistor sizing (``tests/test_resistors.py``)
     - sized; open until ``op`` and ``startup`` pass
   * - S1
     - Rth has no bypass, so ``vth`` starts at 0 V and climbs at about 1 mV/us through the element's replica-limited current. It needs 280 to 410 us to reach even the off level, and ``dout`` stays high meanwhile.
     - serious
     - A bypass switch from ``bb2`` to ``vth``, released last.
     - ``startup`` (``t_valid_us``, release times, worst chip margin of the first frame); the power-up transient of the whole front end (``sizing/frontend.py``), where ``vth`` ends within 1.4 mV of ``bb2`` at every corner
     - built; open until ``startup`` passes
   * - S2
     - The ``vref`` and ``vbd`` replicas (50 nA) cannot charge the 2 to 3 pF that the closed bypasses hold. A two-diode stack came within 1 mV only at 29 us (tt) and 52 us (ss_cold), which leaves the feed node 101 mV short at 50 us.
     - serious
     - Settle buffers (small OTA followers of ``vref`` and ``vbd``) drive the bypasses while they are closed and are switched off after release.
     - the sizing transient of the release sequence at three corners (``sizing/powerup.py``), ``startup``. The ``vbd`` buffer misses its own 1 mV at ss_cold and ff_hot (4.0 and 3.3 mV systematic offset), and the ``vref`` buffer at ff_hot (1.5 mV).
     - built with misses; open until ``startup`` passes
   * - S3
     - A row holding every bypassed node within 1 mV of its DC level at 50 us cannot pass, because the DC level includes the gate-current shift (3 to 23 mV) and the node relaxes to it over about 2 ms.
     - serious
     - The row is replaced by the worst chip margin of the first frame after power-up (above 0.5), since ``vth`` follows the slow drift and only the decision matters.
     - ``startup``; the power-up transient of the whole front end prints ``bb2`` less ``vth`` over the 230 us after the last release (at most 13 mV, at ff_hot)
     - open until ``startup`` passes
   * - S4
     - Separate gate and well followers for the Rth element leave ``vth`` 3.4 mV high at +/-64 mV and 10 mV at +/-128 mV (follower gain 0.88), and their lag on the gate and well capacitance adds 3 to 22 mV more.
     - serious
     - One follower drives the source and n-well of a diode-connected PMOS replica whose gate is the element's gate, sized from its lag at the real edges, or a Gm-C filter with an odd transconductor. The limit is stated against the swing (within 5% of the half swing).
     - the sizing test of the large-signal mean at three amplitudes and three corners (``tests/test_rth.py``, the Gm-C form), ``decode`` worst chip margin
     - sized; open until ``decode`` passes
   * - M5
     - A weak-inversion NMOS mirror whose output drain is not at its reference drain voltage copies far more than its ratio. In the 1:4 units of ``tc_mirror`` at 10 nA, an output held at vdd/2 carries 1.49, 1.31 and 2.69 times its share at tt, ss_cold and ff_hot (14 times at 1 nA and ff_hot), because the reference diode sits at only 27 mV at ff_hot, well below the 4 U_T that saturation needs. The PMOS mirror stays within 1.4%.
     - serious
     - None in the structure, whose ``mirror_ratio`` holds both drains equal as the specification states. Every bias mirror of the front end needs its reference at a drain voltage of 0.1 V or more at ff_hot (a higher current density, a longer unit or a stacked reference) or a cascode that holds the output at the reference drain.
     - ``sizing/probes/mirror_*.sp`` (kit model, the stand-in cell), and later ``op`` DC levels at three corners
     - open
   * - Z1
     - The plan's stage-1 gain of 20 to 30 with the 100 fF Cf1 of case S5 makes Cin1 2 to 3 pF. With that load the 300 nA follower's pole falls to about 0.5 to 0.8 MHz instead of 1.2 MHz, and Cin1 alone exceeds the 1.5 pF of MIM in the area budget. The detector study shows the pole at 1.45 to 2.18 MHz only because it loads the follower with 1 pF.
     - serious
     - Cf1 of one 40 fF unit, stage 1 at the floor of its gain window, stage 2 on 10 fF units, and the current the poles need (sizing page, section "Signal chain"). Cin1 is 1.60 pF, the detector carries 415 nA at tt, and every pole is at or above 1.2 MHz with the -3 dB frequency at 624 kHz or more (``python3 -m sizing.chain``). Cin1 still exceeds the 1.5 pF of the area budget.
     - the poles and the predicted -3 dB frequency in ``sizing/wur_fe.json`` at three corners, ``tests/test_chain.py`` against the AC run of each block
     - sized; open until ``bandwidth`` passes on the extracted block
   * - C1
     - Stage 1 needs a gain-bandwidth of about 28 MHz into 144 fF at ss_cold, so its tail takes 2.05 uA at tt where the plan budgeted 0.8 to 1.2 uA. The supply current is predicted at 4.36 uA at ff_hot by the sum of the blocks and 4.74 uA by the power-up transient of the whole front end, 0.86 and 1.24 uA above our 3.5 uA margin (inside the 5 uA limit), and 3.26 and 3.38 uA at tt against the 2 uA stretch row.
     - serious
     - The chain sweep of case SZ3 replaces the first point: a low stage-1 gain, a small stage-2 unit and a lower stage-1 pole with the other two raised. With Cin in pairs of units the chosen point has a stage-1 gain of 10, tails of 0.825 and 0.625 uA and a 215 nA detector. The whole front end on the schematic draws 2.338, 1.559 and 3.298 uA at the end of its power-up run (``sizing.frontend``), inside our 3.5 uA margin at every corner.
     - ``op`` ``idd_ua`` at three corners
     - met on the schematic (3.25 uA worst, ff_hot at 1.2 V); open until the layout is extracted
   * - C2
     - The estimated worst chip margin at twice the sensitivity is 0.26 to 0.34, below the 0.5 of the project's decode margin row. At that amplitude the half swing at ``bb2`` is 7.96 times the 500 kHz noise by definition, the full band adds about a quarter, so noise at three sigma alone takes half the half swing, and the slicer and Rth offsets at three sigma with the trip shift (from the slicer and Rth sizings) take 0.16 to 0.19 more.
     - serious
     - None in the chain sizing. Larger input pairs in the slicer and in the Gm-C Rth (1.76 mV sigma) narrow the second part. The first follows from the row's definition and needs a decision on the row or on how its margin counts noise.
     - ``decode`` worst chip margin at three corners
     - open
   * - SN1
     - On the schematic ``vdet`` carries part of the carrier, and the sink's diode feed adds noise that the chain model omits, so the sensitivity row fails at tt and ff_hot.
     - serious
     - None yet. The ``sens`` bench comes first.
     - ``sens`` at three corners
     - open
   * - PU1
     - The NMOS half of each complementary ``vref`` feed (64 elements) injects 37 pA of gate current into the feed node at tt. After release the node ramps towards its DC level, and stage 1 turns the ramp of its non-inverting input into an output error of Rf1 Cin1 times the slope (3.2 ms), about 60 mV at ``bb1``. In the first power-up transient ``bb2`` sat at 0.05 V from 40 to 80 us at tt. Its gate line also needed about 40 us to come up.
     - serious
     - Every feed is PMOS only (4 elements, 8 replica units at 1 nA, 0.83 GOhm at tt). The PMOS input's gate current flows out of the gate at every corner, so the node sits above ``vref`` where the element conducts, and the shifts stay at most 3.5 mV. This departs from the architecture's complementary feed.
     - the power-up transient of the whole front end (``python3 -m sizing.frontend``), ``tests/test_resistors.py``
     - fixed in the sizing
   * - PU2
     - Every replica line rose to ``vref`` through its own diode before its nanoampere copy existed (``vnn`` needed about 10 us with 0.5/5 um units) and then came down on that copy in 20 to 100 us, so the strings were open when their bypasses released and ``bb2`` drifted freely.
     - serious
     - 0.15/3 um nano units (a fifth of the gate area) and a 0.15/10 um PMOS on the bias block's start-up gate that charges ``vnn`` while the core starts. The copies then read up to 1.37 times their hand value at ff_hot (drain-voltage error), which the resistor sizing takes as it comes.
     - the power-up transient of the whole front end, ``tests/test_distribution.py``
     - fixed in the sizing
   * - PU3
     - With over a picofarad of mirror gates on ``vp`` the bias block started 8.5 us late at ss_cold, and the last release came at 37 us after vdd at 90%.
     - serious
     - A second start-up device (PMOS 1/1 um on the start-up gate) pulls ``vp`` down until the core runs. The last release is now 29.4 us at ss_cold and 10.6 us at ff_hot, 0.6 us inside the window at either end, because the timer spreads 2.8 times over the corners against the window's 3.
     - the power-up transient of the whole front end, ``tests/test_frontend.py``, ``tests/test_bias.py``
     - fixed; the thin margin stays open until the corner crossings are run
   * - P7
     - ``Rppd`` and ``ResArray`` drew no PolyRes (128/0), and the kit's KLayout LVS deck finds an rppd only under that marker. Its extraction of ``tc_rppd``, ``tc_rppd_sweep`` and ``tc_res_array`` held no resistor (0 of 9, 17 and 14), although Magic, and so signoff's LVS, found every one. A user who runs the kit's LVS on a chip with our resistors gets a mismatch.
     - serious
     - One PolyRes box over exactly each body, under the SalBlock, as the kit's rppd PCell draws it, on every ``ResArray`` unit and dummy as well. Magic's extraction is unchanged. One run of the kit's deck after the fix found 9, 17 and 10 rppd with its series and parallel merging off (the four dummies of the array have both heads on ``vss``).
     - the PolyRes tests in ``tests/test_rppd.py`` and ``tests/test_res_array.py``, signoff ``drc``, ``lvs`` and ``pex`` on every test cell, ``rppd_value`` and ``res_array_ratio``
     - fixed
   * - SZ1
     - A noiseless decode margin taken without mismatch leaves out the slicer and Gm-C offsets, so a bound of 0.5 on it would pass a design whose noisy decode fails at random (about 14% of noisy runs at a chip error rate of 1.9e-3).
     - serious
     - The ``decode`` bench runs the frame with and without trnoise in one run, and our row holds ``margin_sigma`` (noiseless worst chip margin over the run's full-band noise rms) at 4.7 or more at every corner and over 40 samples.
     - ``decode`` ``margin_sigma`` at three corners and 40 samples
     - open, bench not built
   * - SZ2
     - A MIM plate couples about 0.05 fF per um to a 0.2 um Metal4 wire below it, so a 1.2 V edge under the stage-1 input plate moves ``bb2`` by about 4 mV per um, and an extractor that couples a plate only to the layer below would hide it.
     - serious
     - The area plan (``doc/floorplan.rst``, ``python3 -m sizing.floorplan``) names the nets under every plate and refuses a large-swing net under a plate of ``gate``, ``vdet``, a stage input, ``pos`` or ``vth`` without a Metal4 shield on ``vss``, and a ``vss`` plate on top. The own extractor's plate coupling is not built.
     - ``tests/test_floorplan.py``, the layout of ``wur_fe`` and its benches after extraction
     - planned; open until the layout is extracted
   * - SZ3
     - The gain split alone was estimated by hand to reach only 3.9 to 4.3 uA at ff_hot, over our 3.5 uA margin.
     - serious
     - ``sizing.chain`` sweeps the gain split, the stage-2 unit and the split of the poles at constant ss_cold bandwidth and takes the least ff_hot supply within our margins (stage-1 gain 10, stage-2 gain 8.2, stage-1 pole 0.9 MHz, the others 1.54 MHz). The sum of the blocks gives 2.18, 1.53 and 2.93 uA at tt, ss_cold and ff_hot, and signoff's ``op`` on the schematic reads 2.34, 1.57 and 3.30 uA at each corner's own supply. The second lever, a reference that spreads less, was studied on the kit models and not adopted (sizing page, section "Gain split, stage loads and poles").
     - the sweep in ``tests/test_chain_sweep.py``, ``op`` at ff_hot on the schematic and the extracted block
     - met on the schematic; open until ``op`` passes on the extracted block
   * - REF1
     - The bias core's own mismatch is 7.2% sigma of its current at tt (20 samples, ``sizing/probes/reference_spread/``). Every gm of the chain follows it, so at three sigma the -3 dB frequency at ss_cold falls by about 20%, past our 550 kHz margin and near the 500 kHz limit.
     - serious
     - None yet. Larger core devices (the 4/4 um units and the 1/4 um PMOS mirror) narrow it at little area. The chain's bandwidth margin is sized for the nominal reference only.
     - a mismatch run of the bias block, ``bandwidth`` over the mismatch samples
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
   * - S5
     - The charge-injection step was taken on a 2.1 pF node. A minimum switch across the 100 fF Cf steps ``bb1`` by 1.0 mV, and a switch on the detector gate steps it by 0.23 mV, about 18 mV at ``bb2`` through the chain.
     - The switches open in sequence (gate and feeds, then Rf1, then Rf2, then Rth), so each step is stored while the next stage is still a follower.
     - ``startup``; the power-up transient of the whole front end prints the step of each release at ``bb1`` and ``bb2`` (at most 9.2 mV at ``bb1`` and 15 mV at ``bb2``, both at the first and second release)
     - built; open until ``startup`` passes
   * - S6
     - Two ``MosString`` elements with their gates on two nets share a node that is no supply, so the layout check would take them for a pair.
     - A node that is the diffusion of exactly two devices and nothing else (no gate, tap or label) is the inside of a string, not a shared source. A device is every finger with the same gate and diffusion nets, because with several fingers a string node touches more than two finger terminals.
     - layout-check cases with such a string (``cascode_of_two_fingers``, and ``nmos_string_two_gates`` and ``pmos_string_two_gates`` drawn by ``MosString``, each of which gives a false group without the rule), the clean ``wur_fe`` case
     - built; open until the clean ``wur_fe`` layout is a case
   * - P2
     - The least MIM (1.14 by 1.145 um) reads 1.16 to 1.19 of the kit model with its wiring, against the 1.05 of ``cmim_value_least``. TM1.a forces a 1.64 um TopMetal1 square over it, whose overhang on the Metal5 ring and whose edges add 0.38 fF to 2.14 fF.
     - None found. No TopMetal1 that the rules allow has less area or edge, and the plate-to-plate part alone is 6.5% at tt. Three other drawings were run (off centre, wide Metal5, turned by 45 degrees), the best at 1.18 at ff_hot, each recorded under ``sizing/probes/cmim_least/``. The size stays in ``tc_cmim`` under its own row, which names the three records as out of reach and stays on the pending list with the best figure, while ``cmim_value`` holds every other size. The front end uses MIM capacitors of 100 fF and more, where the wiring adds 1 to 4%.
     - ``cmim_value_least`` and ``cmim_value`` on ``tc_cmim`` at three corners
     - out of reach, listed
   * - P3
     - With wire resistance extracted (``parasitics = "rc"``), the 0.5/0.5 um rppd reads 1.025 to 1.036, because Magic adds 15 Ohm for each single-contact head while the model's post-layout mode takes only 9 Ohm out of its own head term.
     - None in the primitive. Every test cell is extracted with capacitance only, as configured, and the document says that a short resistor whose value matters to a few percent should be wider.
     - one uncommitted run of ``signoff run`` with ``"rc"`` on ``tc_rppd``
     - open, named
   * - P4
     - signoff's LVS compares a ``cap_cmim`` by its area alone, so a schematic with w and l swapped, or with 4 by 10 um in place of 2 by 20 um, passes.
     - Own geometry tests hold the drawn MIM to exactly w by l of the netlist line.
     - ``tests/test_cmim.py``
     - stands in
   * - P5
     - The kit's KLayout DRC deck checks no Vmim size, spacing or enclosure, only that every MIM has one via.
     - Own geometry tests hold every drawn capacitor to TV1.a, TV1.b, MIM.d and TV1.d.
     - ``tests/test_cmim.py``
     - stands in
   * - P6
     - A guard ring is the only tie of what it encloses, so diffusion more than 20 um from it breaks LU.b (N+ Activ in a substrate ring) or LU.a (P+ Activ in a well ring). A block more than about 40 um across in both directions cannot be ringed alone.
     - ``GuardRing.around`` refuses such shapes, naming the rule. A larger array needs ties inside it or several rings.
     - ``tests/test_guard_ring.py`` latch-up cases (a 39.58 um square of diffusion passes, 39.59 um is refused)
     - stands in
   * - M1
     - Units of a ``MosArray`` share their source diffusion, so every device of one array has the same source net. A pair and its tail, or two mirrors on different rails, cannot share a row.
     - None needed. ``MosArray`` refuses a drain on the source net, and devices with other sources go into separate arrays, each with its own ring.
     - ``tests/test_mos_array.py`` refusals
     - closed
   * - M2
     - A dummy's gate sits on the array's source, so in a pair the dummy gates add gate capacitance on the tail node (in ``tc_diff_pair`` four dummy fingers of 2/1 um, at most about 100 fF, an estimate from an oxide capacitance near 13 fF/um2, not extracted). The mirror's dummies sit on its rail, where it does not matter.
     - None. The tail is a common-mode node, and the front end works at baseband, where the extra capacitance changes nothing. A pair that needs a light tail can tie its dummies to the bulk in a later version.
     - not covered
     - open, named
   * - M3
     - A ``Mirror`` with an odd n cannot place its reference at the centre of its outputs, so it stands half a unit off.
     - None. The kit models have no gradient (D11), and an even n gives a common centroid. The primitives page says so.
     - ``tests/test_matched.py`` orders
     - open, named
   * - M4
     - A ``Mirror`` is one row, so a large ratio or a long unit gives a long, narrow layout (the 1:4 mirrors of ``tc_mirror`` are 29 um long and 4 um high inside their rings).
     - None yet. A mirror of more rows needs a unit order that keeps the reference in the middle, which comes with the area overhead report.
     - the area figures of ``signoff run`` (``tc_mirror.area_um2``)
     - open
   * - L1
     - The layout check takes a gate as a dummy only when its two diffusions are one net. A dummy whose gate is tied off but whose diffusions join two different nets is reported as a missing dummy.
     - None. Our arrays tie every dummy's diffusions to the source, and a false finding errs on the safe side. The layout check page says so.
     - not covered by a case
     - open, named
   * - L2
     - Rows more than 10 um apart form no cluster, so two halves of a pair drawn far apart in a cell not named as a pair are no group, and the check asks them for no ring.
     - None. The architecture defines a group within one row cluster, and such a layout fails matching anyway. A generated pair is found by its cell name as well.
     - ``rows_past_cluster_gap`` and ``rows_at_cluster_gap`` in ``tests/test_check.py``
     - open, named
   * - A1
     - A guard ring holds no device, so its own overhead would be undefined.
     - The area report charges a ring with the devices placed inside it in the same test cell, and marks that row "enclosed".
     - ``tests/test_area.py``
     - closed
   * - RA1
     - ``ResArray`` built from a ratio of 2:6 gives BBBAABBB, with both A units together. The centroids coincide, but a curved gradient averages out less well than with A spread.
     - None yet. An order can be given as a pattern instead, and the kit models have no gradient (D11).
     - ``tests/test_res_array.py`` orders
     - open, named
   * - C3
     - The front end holds about 9 pF of MIM (6000 um2), not the 1.5 pF of the area budget: the two vref feed filters of 2.1 pF, Cth of 1 pF and a Cc of about 2.1 pF (an estimate for the Rg noise) come on top of the 1.71 pF of the stage capacitors.
     - One feed filter for both stages, and Cc and Cfeed sized from the noise of Rg and Rfeed, so the list of ``sizing/wur_fe.json`` (case SZ4) holds much less MIM. The area plan of ``doc/floorplan.rst`` gives the bounding box.
     - ``wur_fe.area_um2``
     - open
   * - MA1
     - Only 3 by 3 grids of ratio 1:8 of ``MimArray`` have been through drc, lvs and pex. Other grids are covered by unit tests of their geometry only.
     - None yet. A grid used by the front end goes through signoff as part of ``wur_fe``.
     - ``tc_mim_array`` in ``signoff run signoff/primitives.toml``, ``tests/test_mim_array.py``
     - open
   * - SL1
     - Each slicer edge kicks the shared bias lines ``vbp`` and ``vbn`` by 6 to 17 mV even with a 14 x 14 um MIM on each, and by about 36 mV without (``sizing/probes/slicer_kick_ff_hot.sp``). Tails of the stages on the same lines would carry the kick into the signal.
     - The bias block gives the slicer lines of its own, or decouples them further. To be settled with the bias block.
     - the slicer bench's ``vbp_kick_mv`` and ``vbn_kick_mv`` in ``sizing/data/slicer.json``
     - open
   * - SL2
     - The slicer's falling edge takes up to 188.8 ns at a 0.5 V common mode and misses 200 ns at 0.6 V, and its average current is about 211 nA at tt, 6% over the plan's 0.2 uA.
     - The chain holds ``vref`` and so ``bb2`` near 0.4 V, with DC shifts of up to 18 mV. The 11 nA over the slicer budget is counted in the chain's supply table.
     - ``tests/test_slicer.py``, the supply table of ``python3 -m sizing.chain``
     - open
   * - RS1
     - The sized controlled resistors differ from what the chain sizing assumes: Rf1 and Rf2 come out 26% and 36% below its 2.54 and 10.3 GOhm at tt (high-pass corners 2.1 and 2.4 kHz, still inside 1 to 5 kHz), and each vref feed is 0.30 GOhm, so its corner is about 250 Hz rather than 76 Hz, which raises the feed noise that the chain's model carries.
     - The chain reads ``sizing/data/resistors.json`` and takes every sized value, per corner, for its high-pass corners and noise model. With the resistors as finally sized (PMOS feeds, 20-element Rf2) its chain high-pass lies at 2.58, 1.92 and 4.52 kHz (tt, ss_cold, ff_hot), inside 1 to 5 kHz, and its sensitivity moved by under 0.1 mV.
     - ``python3 -m sizing.chain`` after ``python3 -m sizing.resistors``, ``tests/test_chain.py``
     - fixed
   * - PU4
     - The ``vref`` settle buffer's input pair kicks ``vref`` when the buffer is disabled. At the second release the kick reached ``bb1`` through the n-well and gates of the ``Rf1`` string (-17 mV at tt), and at the first release it turns the feed strings on hard and pulls the feed nodes (-15 mV at ``bb2`` at ff_hot, still there with the fix).
     - The buffers are disabled two inverters after the first release and the ``vref`` pair is 2/4 um, which halves the kick. The remaining step relaxes over about 1 ms and is the largest drift after the last release (13 mV at ff_hot). A softer turn-off was tried (the tail switch gate pulled up over about 2 us by a starved PMOS onto one MIM unit, then tied at the second release). It removed the step (-0.5 mV at ``bb1`` at ff_hot) but raised the worst drift after the last release to 19.7 mV at tt (from 11.4 mV), so it was not kept. A decoupling MIM on ``vref`` was not tried, because by hand 0.5 pF charged by the 47 nA of the ``vref`` diode needs about 4 us for 0.4 V, later than the first release at ff_hot (3.1 us).
     - the power-up transient of the whole front end
     - open
   * - PU5
     - The detector sink and the slicer's bias lines, copied by single lv NMOS at unequal drain voltages, drew 0.82 and 0.55 uA at ff_hot against 0.62 and 0.30 uA, and with silent input the slicer sits near its trip point and draws its starved inverters' current.
     - Sink devices stacked two in series, the slicer's ``vbn`` line from PMOS units and its ``vbp`` line from stacked nano units. The whole front end still draws 4.74 uA at ff_hot against 4.36 uA for the sum of its blocks (C1).
     - the power-up transient of the whole front end, ``tests/test_frontend.py`` (supply against an operating point)
     - open with C1
   * - SZ4
     - The MIM count left out the slicer bias capacitors and the enclosure, and sharing one filtered ``vref`` node was said to add no offset, release step or drift.
     - One feed node ``pos`` feeds both stages. Every capacitor is listed in ``sizing/wur_fe.json`` with its plates and footprint, 3.62 pF and 3422 um2 in all. The power-up transient contradicted the claim on the release step: with one feed, disabling the ``vref`` buffer stepped ``bb2`` by -60 mV at ff_hot. The buffers now sample their inputs on ``hold1``, park their pair gates and are disabled by an enable skewed low, and the first-release step is held to 5 mV. The drift after the last release is not yet back to its former 13 mV (case FE1).
     - ``wur_fe.area_um2``, the power-up transient of the whole front end
     - open with FE1
   * - SZ5
     - The xschem batch line lacked the empty-HOME and parallel-run precautions.
     - ``$HOME/.xschem`` is made first and ``--tcl 'set undo_type memory'`` is passed.
     - ``make netlist`` in ``.ci/run`` with an empty HOME; ``tests/test_xschem.py`` netlists two sheets at once with an empty HOME
     - closed
   * - SZ6
     - The kit's rppd symbol puts the body on ``sub!``, so the whole-front-end transient would bias RB's body from a floating net that signoff does not compare.
     - ``body=vss`` on every rppd instance. The drawing refuses an rppd line whose body is not ``vss``.
     - ``tests/test_schematic.py`` (every rppd of the netlist on ``vss``)
     - closed
   * - FE1
     - In the power-up transient on the schematic (stage-1 gain 10, stage-2 gain 8.2), ``bb2`` less ``vth`` after the last release reaches 34.5, 43.8 and 8.4 mV at tt, ss_cold and ff_hot, against 13 mV in the first sizing. The releases step ``bb1`` by up to 5.5 mV at the second release and ``bb2`` by up to 8.1 mV at the third, which the old buffer kick had partly cancelled.
     - None yet. A PMOS beside the Rf1 bypass did not remove it. The charge of the Rf1 bypass onto ``inn1`` is the suspect, which was not simulated on its own.
     - the power-up transient of the whole front end, ``startup``
     - open
   * - FE2
     - At the sizes that the sweep picks (stage-1 gain 7.5, tails of 0.815 and 0.69 uA, detector 135 nA), the power-up transient of the whole front end stops at ss_cold: the measure of ``bb1`` 2 us after the first release falls outside the run, so the step figures cannot be taken. ``make sizing`` therefore does not reproduce ``sizing/data/frontend.json``, which holds the run of an earlier trial point.
     - The run had stopped 1.2 us after the first release with "timestep too small" on ``vp``, a failure of the trapezoidal rule. The deck now uses the gear method. Gear at ``reltol=1e-4`` and the trapezoidal rule at ``reltol=1e-3`` agree there within 0.04 us on every release and 0.01 nA on the supply.
     - ``python3 -m sizing.frontend`` at three corners in ``make sizing``
     - closed
   * - SC1
     - The sheets are generated from the sizing's device lines, so a sizing change that is not drawn again would leave the schematic, and every bench on its netlist, at old sizes.
     - ``make sizing`` draws the sheets before the power-up transient and again after the chain. A test draws them from today's sizing and compares every committed sheet and symbol with it.
     - ``tests/test_schematic.py``
     - closed
   * - SC2
     - xschem exits 0 on a missing symbol (it writes ``IS MISSING`` into the netlist) and on a garbled sheet (it writes an empty netlist), and 10 when its rule check prints a finding, so its exit status alone says nothing.
     - ``bellow.xschem`` parses the sheet first, refuses a netlist that holds ``IS MISSING``, a malformed record, an unconnected pin, a short, status 10 without a finding and any other status than 0 or 10.
     - ``tests/test_xschem.py``
     - closed
   * - SC3
     - The sizing's decks sense currents with zero-volt sources, which would be ideal elements in the block.
     - The drawing joins the two nets of each such source under the port's name and refuses every other ideal element, a device line of no kit device and an ``m=`` other than 1.
     - ``tests/test_schematic.py``
     - closed
   * - SC4
     - Vectored instances give net names with brackets (``rb_n[4]``), which ngspice reads as an index inside ``.control`` unless they are quoted.
     - Every net that a bench or the sizing probes is a plain name on the top sheet. A bracketed net must be quoted in a probe.
     - ``tests/test_schematic.py`` (probed names), ``tests/test_xschem.py``
     - closed

The probes behind R1 and R2 are described in the controlled-resistor probes document, with what they did not cover.
