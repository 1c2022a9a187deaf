Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each row gives the
failing case they showed, its severity, the fix now in the design, and the test or run that covers
it. A second review of the plan added cases S1 to S3. A review of the first landing added cases L1
to L9. "Pending"
in the last column means that the covering bench is listed in ``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The target C_cal*vref/T moves with the MIM corner while a PTAT reference moves the other
       way, so slow and cold against fast and hot needs 2.48 to 1 and the 5-bit DAC pins at 0 or 31.
     - serious
     - Temperature-compensated reference (PTAT plus CTAT); K0 = 30 gives codes of 30 to 61 units.
     - ``cal`` bench: ``ideal_code``, ``untrimmed_err_pct``, row ``dac_span`` at -40, 27 and 125 C
   * - R2
     - A minimum sg13_lv reset switch leaks 0.5 to 3 nA into C_cal at ff and 125 C.
     - serious
     - sg13_hv reset switch on the ramp node.
     - ``cal_leak`` bench, project row ``ramp_leak``
   * - R3
     - The ramp source drops out of saturation between windows and dumps about 20 fC into C_cal.
     - serious
     - The copy current is steered to a dump node near vref/2 outside the window.
     - ``cal`` bench, project row ``ramp_charge`` (0.3% target)
   * - R4
     - The search rounds down, up to a whole step low.
     - serious
     - Half-unit cell; see S1 for the side on which it must act.
     - ``sar_bench``: every target from 28 to 64 units in quarter units; ``cal_round`` on transistors
   * - R5
     - The comparator loads C_cal with 15 to 85 fF and kicks it by about 14 mV at the strobe.
     - serious
     - Ramp input held at vref during the window and joined to C_cal only for the strobe; matched
       MIM on the vref input.
     - ``cal_cmp`` bench, project row ``cmp_attach``
   * - R6
     - Mirror mismatch of small devices and the model's absolute width error exceed the 6% budget.
     - serious
     - Every mirror device between the ramp copy and an OTA tail has at least 80 um2 of gate and
       2 um of width, built from fingers of one unit size.
     - row ``bias_trim`` over 10 mismatch seeds
   * - R7
     - Delay-line noise reaches several taps; with Ci = 4 Cu the output reaches 410 to 440 uVrms.
     - serious
     - Ci = 12 Cu in H1 to H3, 6 Cu in H4 and H5, Cf = 20 Cu; noise carried through the slot table.
     - ``noise`` bench, each cell's share printed (pending: 614 uVrms estimated at tt)
   * - R8
     - Slewing was budgeted at the full tail; each output slews at half of it.
     - serious
     - Slewing budgeted at half the tail; tails of 5 Iu (H1 to H3), 3 Iu (H4, H5), 6 Iu (R, S0, S1).
     - project rows ``hd_linear_settle``, ``hd_slew`` and their small-cell pair (bias 6% low; the
       slew rows are pending)
   * - R9
     - 200 ns of non-overlap would take about 1,500 kit cells.
     - serious
     - Gaps of a few kit-cell delays: 2.3 ns at fast, early phases 1.2 ns ahead.
     - project rows ``clock_gap`` and ``clock_early`` at every corner
   * - R10
     - About 1,400 MOS and 2 ms runs would take too long in CI.
     - serious
     - CMFB switches single devices; a search of 17 cycles and windows of 0.5 ms from 0.344 ms, so
       each whole-circuit run simulates 0.85 ms.
     - ``make count`` (1,161 MOS, 428 MIM units) and the core-minute ledger that ``.ci/run`` prints
   * - R11
     - The 1/10 grid cannot reach 45 dB.
     - minor
     - 1/20 grid (Cf = 20 Cu); 46.8 dB designed.
     - ``rayleigh`` bench, ``tests/test_design.py``
   * - R12
     - 3 pA of leakage on Ci droops 159 uV per slot.
     - minor
     - T-switched reset, at most 2 pA into each virtual ground.
     - ``settle`` bench droop figure (``droop_uv``) at each corner
   * - R13
     - Switch-gate power and the output multiplexer's 200 kOhm on 1 pF.
     - minor
     - Each switch sized to its capacitor at L = 0.3 um; multiplexer switches twice the cell's.
     - row ``power``
   * - R14
     - The bias line cannot settle in one reset slot; the MSB is decided 9% low.
     - serious
     - The ramp copy sits on its own light line (vbr), which settles within a slot for the later
       bits, so each of their trial codes is held one slot. The MSB trial, the largest step, is
       applied at reset release and held four slots.
     - ``cal`` bench: ramp current at the start of each window (``i1_first`` to ``i5_first``)
       against its end; the same currents as with a four-slot hold, within 0.07% at tt
   * - S1
     - The half-unit cell on during the windows rounds the wrong way: a target of 32.4 units ends
       at 31, 4.3% low.
     - serious
     - The half-unit cell is off in every window and on once the code is frozen, so the final
       current (30.5 + code units) lies within half a step of the target.
     - ``sar_bench`` (largest code below the target, half unit off in every window and on once done);
       ``cal`` bench ``trim_step_err_lsb``
   * - S2
     - S0 and S1 leave reset at zero and the multiplexer joins them to the 1 pF load at once, so
       the output slews back in every slot while a settled-sample THD still passes.
     - serious
     - The multiplexer joins a summer only in the second half of its slot, after it has settled,
       while the load holds the previous sample; ``thd_db`` is taken from the continuous output
       over a whole period.
     - ``tone`` bench, ``thd_db``
   * - S3
     - Nothing limits the bias drift after the code is frozen: calibrated at -40 C, the bias can be
       15% low at 125 C.
     - serious
     - A drift limit at a frozen code belongs in the bias and settling budgets, with a bench that
       applies the code found at -40 C at 125 C and the reverse.
     - pending (``drift`` bench not built yet)
   * - L1
     - The noise bench gave the H cell's negative output the net of the hold-level source, so that
       cell sat railed and the estimate read 614 uVrms.
     - serious
     - The phase levels have nets of their own, every output common mode is held at vcm, and each
       cell is simulated in both of its slots. With lower-noise folding sources and the summers on
       a 1.5 times larger unit the estimate is 325 uVrms at 27 C and 385 uVrms at 125 C.
     - ``noise`` bench
   * - L2
     - CI used about 272 core-minutes, over the 120-minute limit on a 2-core machine.
     - serious
     - Shorter search and windows (see R10), and trapezoidal integration in the whole-circuit
       benches; a core-minute ledger with a 200 core-minute budget and no run over 25 minutes.
     - ledger printed by ``.ci/run`` and recorded in the README; the final run read 216.8
       core-minutes with a longest run of 28.3 minutes, over the budget (pending ``ci_budget``)
   * - L3
     - The CMFB join switches are PMOS only; at slow the common-mode refresh stops once an output
       swings 0.14 V low, and a half-delay cell held at 0.15 V per side settled 11.5 mV low.
     - serious
     - Complementary join and refresh switches. The output common mode shifts 3.5 mV at the largest
       swing at slow with the old OTA and 5.3 mV on the schematic with the new folding sources, and
       2.5 mV with the extracted cell, on which the row is judged (design notes, failure 43).
     - ``settle`` bench, row ``hd_cm_swing``
   * - L4
     - The OTA tail cascode has 20 mV of Vds against a Vdsat of 109 mV at slow, so the tail is
       unscreened and carries 1.5% less.
     - moderate
     - Not fixed: the tail node sits below vbn at slow, so no cascode with its source at vbn can
       saturate, and a lower level costs 4.5% of tail current (design notes, failure 45). The
       calibrated figure is the supply current, which the folding sources set, so the 1.5% reaches it
       only through the fold node (design notes, bias budget).
     - ``cal`` bench, row ``bias_trim``
   * - L5
     - The ramp copy runs at 0.76 to 1.1 V of Vsd against the master diode's 0.26 V, so every OTA
       line ends low at fast.
     - moderate
     - The copy is cascoded at the master's drain voltage. The error from the copy to the OTAs'
       sources is now -0.15%, -0.11% and -0.07% at slow, tt and fast (cal bench without mismatch),
       and bias_trim reads 2.71%, 3.40% and 2.33% over ten seeds (design notes, ramp copy).
     - ``cal`` bench, rows ``ramp_charge`` and ``bias_trim``
   * - L6
     - The ramp node's parasitic capacitance adds 0.3 to 1.1% to C_cal.
     - moderate
     - Most of the excess at fast was drain-edge leakage of the copy's strings from their well at
       vdd. Their lower halves now sit in a well on the strings' midpoint, and a long dump switch
       holds the steer node near the ramp's final level between windows. ramp_charge reads 0.12%,
       0.18% and 0.05% at slow, tt and fast (design notes, failures 54 to 56).
     - ``cal`` bench, row ``ramp_charge``; ``cal_leak`` bench, row ``ramp_leak``
   * - L7
     - The output common mode at fast sits about 30 mV under vcm.
     - minor
     - Cause found, not fixed: at 125 C the sinks need cmfb about 5 mV below vbn, and 1.45 pF of
       sink gate against 220 fF of sense and refresh capacitance scales that 7.7 times at the
       output (settle bench, fast: 26 mV low).
     - ``settle`` bench, ``cm_err_mv``
   * - L8
     - The Rayleigh bound's coverage was not stated, and a factor of 2 in its sigma passed every test.
     - moderate
     - The bench states the coverage; a 20,000-trial Monte Carlo with the ratio sigma as a literal
       checks the fraction of trials beyond each bound (0.02% to 0.5%).
     - ``tests/test_rayleigh.py``
   * - L9
     - No test checked the netlists' structure, so a summer on the wrong slot or crossed S0 and S1
       branches would pass.
     - serious
     - A test reads filter_core and the three summers into the slot table, on both sides of every
       branch, and compares its impulse response with the designed H(z); wiring faults built in
       memory must fail it.
     - ``tests/test_slot_table.py``

A review of the third landing added cases T1 to T5 on the bias, each computed from DC runs across
the crossings of process, passives, supply and temperature, and cases T6 to T10 on the drawn cell,
the loop benches and the CI run time, computed from the extraction and from profiled runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The untrimmed ratio at code 16 spreads 2.24 to 1 over the crossings: at ff with wcs passives
       the target lies above the code-31 current, and at ss with bcs, 1.08 V and 125 C the code
       sits at 0.
     - serious
     - The DAC runs on 11 base units of a 26-finger reference mirror, 3.8 to 1 from code 0 to 31.
       The found code runs from 2 to 26 over the 24 crossings (design notes, bias second cut).
     - ``signoff/bias_crossings.toml``: ``bias_span`` at every crossing (row
       ``dac_span_crossings``) and ``cal`` at the two crossings nearest the ends (rows
       ``cal_span_crossings`` and ``cal_trim_crossings``)
   * - T2
     - The DAC's output mirror gains 1.08 to 1.22, and a frozen code drifts 5 to 20% from 27 to
       125 C.
     - serious
     - Cascodes on the diode and the copy, and a short rhigh tail in the reference's string. The
       drift bench reads +1.8/-2.6% at tt, -0.65/-0.10% at slow and +0.89/-0.96% at fast.
     - ``drift`` bench; no row yet (pending ``drift_row``)
   * - T3
     - The comparator decides from -13 to +17 mV around vref, and the 3-sigma bias budget reaches
       6.7% at slow.
     - serious
     - Open. An auto-zeroed preamplifier read -1.0 to +1.4 mV at 3 sigma over ten seeds on its own
       bench, but the whole circuit stopped with a time step too small as its delayed latch fired,
       so it is not in the design (design notes, failure 82). With the plain latch the budget
       reaches 6.3% at slow with 99.73% coverage.
     - ``cal`` bench, row ``bias_trim``; pending ``comparator`` and ``bias_budget``
   * - T4
     - bias_trim measured OTA classes 6, 4 and 3, while H1 to H3 and R run at 7.
     - moderate
     - The cal bench holds one OTA each of 7, 6 and 4. It reads each OTA's supply current, which
       its folding sources set; the tail is not measured on its own.
     - ``cal`` bench, row ``bias_trim``
   * - T5
     - Power at tt leaves 3.4% under 7 uW.
     - moderate
     - The ramp copy and its replicas switch off when cal_done rises, about 94 nW at tt.
     - ``cal`` bench, row ``ramp_off`` and its planted fault ``ramp_left_on``; ``tone`` bench, row
       ``power``
   * - T6
     - The extracted virtual grounds carry unequal fixed-net capacitance (vgn 63 fF, vgp 50 fF, 1.4%
       of Ci), so the 8.3 mV common-mode drift in hold at fast becomes a 118 uV differential droop.
     - moderate
     - Open. Balanced virtual-ground routing (a difference under 1 fF) and a row on the cell's
       common-mode to differential conversion are not built. The cell meets hd_drawn_settle.
     - ``hd_drawn`` bench, row ``hd_drawn_settle``; pending ``layout_balance``
   * - T7
     - The output and common-mode tracks couple unevenly (outp to foldp 19.3 fF against outn to
       foldn 1.6 fF; cmfb to sinkp 28.1 fF against cmfb to sinkn 4.5 fF).
     - minor
     - Open. Mirrored track order on the two sides is not drawn.
     - pending ``layout_balance``
   * - T8
     - hd_drawn's cm_overshoot_mv reads the charge-sharing step 8 ns into hold, while the common
       mode ends 26 mV under vcm at fast and still moves 0.8 mV/us.
     - minor
     - Open. The bench does not yet print the common mode's last-microsecond change; it prints its
       offset from vcm at the end of hold (cm_err_mv).
     - pending ``hd_drawn_cm``
   * - T9
     - The stability bench's wiring estimates are 4 to 8 times under the extraction (virtual
       grounds 10 against 74 to 87 fF, outputs 20 against 81 to 93 fF, folding nodes none against 62
       to 69 fF).
     - moderate
     - Open. The loops are still judged on the schematic's estimates.
     - ``stability`` bench, rows ``stability_dm`` and ``stability_cm``; pending ``stability_loads``
   * - T10
     - CI at 218 core-minutes with a longest run of 29.4 minutes; device evaluation is 82% of a
       whole-circuit run and 27% of its time points are rejected.
     - serious
     - Partly fixed. The cal bench takes chgtol 1e-15 and 500 ns steps, and the settling benches
       and the model's cell decks 100 ns steps, for the same figures (design notes, failures 83
       and 85). KLU and every looser tolerance stopped or spoiled a whole-circuit run, so each still
       takes about 41 minutes of CPU on this machine, and the model bench keeps its own filter-core
       run, since sign-off keys each figure to the bench that prints it (failure 86).
     - core-minute ledger printed by ``.ci/run``; pending ``ci_budget``

A review of the bias second cut, by one reviewer who had only the specification and the plan of the
change, added cases B6 to B13. The reviewer computed by hand and ran small decks of the kit's
devices, not the project's circuits, so its figures are estimates beside the benches' own.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B6
     - With the half unit on during the window and off afterwards, the search ends a whole step low
       (-2.2 to -6.4% at code 11), and ten seeds fail bias_trim with probability 0.93.
     - serious
     - None needed: the half unit is off in every window and on once the code is frozen (design
       notes, half-unit cell). The plan given to the review stated it the wrong way round.
     - ``sar_bench``: every target across the span in quarter units, final current within half a
       step; ``cal`` bench, row ``bias_trim``
   * - B7
     - Half a step plus the 3-sigma mirror mismatch exceeds 6%: 7.6% at code 2 (ss, bcs, 1.32 V,
       125 C), 8.4% at slow, 7.6 to 9.0% at fast, taking the ramp copy's mismatch at 2.12% sigma at
       -40 C.
     - serious
     - Open. The design notes' budget reaches 7.4%, 6.5% and 6.2% at slow, tt and fast added
       linearly and 6.3%, 5.4% and 5.2% with 99.73% coverage. Larger mirrors, a finer step at the
       low end of the span and a smaller comparator spread are not built.
     - ``cal`` bench, row ``bias_trim``; ``cal_trim_crossings`` without mismatch; pending
       ``bias_budget``
   * - B8
     - A frozen code drifts -5.1% at tt, -7.8% at fast and -16.6% at ff, wcs from -40 to 125 C (a
       loop model of the reference), so -6% of trim plus the drift reaches -11 to -22%.
     - serious
     - Open. The drift bench on the circuit reads +1.8/-2.6% at tt, -0.65/-0.10% at slow and
       +0.89/-0.96% at fast, and at 1.08 V +3.3/-9.1% at ss with bcs passives and -10.1/+13.1% at
       ff with wcs passives (commit a61242f, schematic). No drift row exists and the settling rows
       still run 6% low.
     - ``drift`` bench; pending ``drift_row``
   * - B9
     - At ff and 125 C an off unit leaks 8 to 63% of a unit through a minimum switch, so the
       lowest reachable current rises.
     - serious
     - The units are switched at their gates through 0.15u/2u devices and parked at vdd, not at
       their drains. Their code-independent leakage (about 4 units at ff, wcs, 125 C) is absorbed
       in the centring (design notes, failure 73).
     - ``bias_span`` at every crossing, row ``dac_span_crossings``
   * - B10
     - A start-up that releases near the final current never releases where the core runs at 0.62 of
       typical, and a thin kick device leaks up to 50% of the core current at ff and 125 C.
     - serious
     - The kick device is thick-oxide (design notes, failure 13). Start-up at the crossings is not
       run.
     - ``startup`` bench at the three corners; pending ``crossings``
   * - B11
     - A thin-oxide C_cal reset would leak 4.6 to 48% of the bias at fast.
     - serious
     - None needed: the reset is a minimum sg13_hv_nmos (case R2).
     - ``cal_leak`` bench, row ``ramp_leak``
   * - B12
     - A bias 6% high, which bias_trim allows, takes the power to 7.0 to 7.1 uW.
     - minor
     - Open: the power row is judged at the calibrated bias of the tt run.
     - ``tone`` bench, row ``power``
   * - B13
     - A loop model puts ff, wcs, 125 C at code 28.9, and 3-sigma master mismatch at 30.6 of 31.
     - minor
     - Open: the span rows run without mismatch. The bias_span bench reads code 26 there, and ten
       seeds give 1.2 to 1.4% sigma on the master current.
     - ``dac_span_crossings``; pending ``crossings``
