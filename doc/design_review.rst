.. ---------------------------------------------------------------------------
.. design_review.rst   Review findings of the Havris plan and their coverage
.. ---------------------------------------------------------------------------

========================================
Havris design review findings
========================================

1. Findings of the plan review
==============================

The plan was reviewed before design by readers who had no part in it, working concrete cases
at the worst corner by hand. The table lists each finding with its failing case, its severity,
the fix taken and the test or run that covers it in this project. A finding marked *open* has
no covering run yet; its row in ``signoff/pending`` says where it will be covered. Figures in
the last column come from the CI run of commit 3074b4f on the schematic netlists or, where a
block bench is named, from that bench run once with ``signoff sim`` on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - At ss_cold a transmission gate cannot pass a level between about 0.55 and 0.95 V, so
       the flip switch opens the hold loop at VIN = +-0.3 V (VO near 0).
     - Every switch that passes 0.45 to 1.05 V is a bootstrapped ``havris_bsw``; switches to
       vrefp are PMOS and to vrefn NMOS.
     - ``bsw_ron`` bench at ss_cold (section 3); residue bench stair points at VIN = +-0.3 V.
   * - R2
     - high
     - The stability deck's operating point leaves the summing, CMFB and boost nodes floating,
       so the Tian probe measures a dead amplifier.
     - Each capacitor that blocks a DC loop gets 1 Tohm in series with a DC source at its
       settled-hold value; the deck compares .op and transient values.
     - ``stability`` bench: prints the .op and transient output common mode and summing nodes
       and fails beyond 10 mV. The pins are 100 Mohm, not 1 Tohm, because at 1 Tohm the
       leakage of the off switches moved the pinned nodes by millivolts to volts
       (``doc/notes/ota-stability-op.md``). Every transient bench starts the CMFB node at its
       settled value (``doc/notes/core-cmfb-start.md``).
   * - R3
     - high
     - A 0.39 % gain error rebuilt with ideal weights gives a sawtooth of -62.9 dBc alone.
     - Finite gain and settling within 0.17 %; THD counts every harmonic 2 to 31 after
       aliasing.
     - ``tests/test_measure.py``: a stage with 0.4 % gain error reads -62.6 +- 0.3 dBc; the
       thd bench prints the gain beside THD.
   * - R4
     - high
     - With the outputs shorted in sampling only, the OTA rails during compare and starts the
       hold 0.8 V away.
     - Outputs shorted and CMFB refreshed through sample and compare (ph_x).
     - ``settle`` bench: steps of both signs. At the end of compare vop and von lie within
       6 mV of each other at every corner (0.745 to 0.802 V).
   * - R5
     - high
     - A C_H short that stalls at mid-rail leaves decision-dependent charge (about 85 mV of
       memory).
     - Both C_H bottom plates reset to vrefp through PMOS outside hold.
     - ``residue`` bench memory pair: the same VIN after +FS and after -FS differs by
       0.0026 mV at tt, 0.0023 mV at ss_cold and 0.0042 mV at ff_hot (limit 0.5 mV).
   * - R6
     - medium
     - A long-L PMOS input pair near 0.15 V leaves its tail 0.08 V at ss_cold.
     - nfet_01v8_lvt input pair with top plates reset to vrefp; short PMOS in stacks.
     - ``ota_op`` bench at ss_cold, headroom table in ``doc/notes/ota-headroom.md``.
   * - R7
     - medium
     - With 10 mV threshold sigma, two or more of 40 samples fail 4.2 % of the time.
     - Threshold sigma <= 7 mV and mean <= 5 mV; latch input pair W L >= 4 um2.
     - Open: the comparator-only Monte Carlo of 300 samples (``make comp-mc``) is not run.
       The mc row in CI (40 samples of the whole core at ss_cold) passed 40 of 40, with
       threshold sigmas of 5.5, 6.5 and 7.3 mV; the last is over the 7 mV budget.
   * - R8
     - medium
     - About 142,000 MOSFET-microseconds of transients fill the CI budget before any rerun.
     - Budget CI in core-seconds; mc <= 2.5 us a sample; testmode steps both codes in one
       frozen hold.
     - CI prints its wall time and each bench's time (``tools/bench_times.py``). The CI run
       of commit 3074b4f took 79 min on 8 cores and 9.3 core-hours: mc 4.9 h (40 samples of
       2.36 us, about 7.4 min each), startup 1.3 h, testmode 1.1 h, thd 1.1 h, residue 0.7 h.
       The 30 min aim is missed; the comparator's need for ``trtol=1`` and the macro benches
       with the controller's kit cells cost most.
   * - R9
     - medium
     - At ff_hot the bootstrapped gate reaches about 2.7 V, which a rule on every terminal
       pair would reject.
     - Stress limit per oxide pair: Vgs and Vgd always, Vgb only while off.
     - ``bsw_stress`` bench at every corner, outside CI. Full-scale input passes (Vgb while off
       at most 1.62 V); over-range input (1.45 V) reads 1.815 V at tt and 1.818 V at ss_cold,
       so the finding stays open.
   * - R10
     - medium
     - A frozen hold lasts milliseconds; a boosted gate leaking 1 nA into 200 fF droops 5 V a
       millisecond.
     - Every switch that is on in a frozen hold keeps its drive for 1 ms at ff_hot.
     - Open: no project bench yet. A 1 ms run outside the project at ff_hot, with a w = 4
       switch held on, showed the boosted Vgs falling by 0.07 to 0.08 V.

2. Findings of the second review
================================

Two further cases were found by reading the plan; they are numbered S1 and S2 here.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - high
     - At ff_hot the output short closes about 0.4 ns after ph_h falls, while the next stage
       learns of the end of hold only from ph_hold, which falls with ph_h. A 2 kOhm short
       across two 0.5 pF loads loses about 45 % of VO within 0.3 ns.
     - ph_hold falls at its loaded pin (0.2 pF) at least 2 ns before ph_h, ph_x or any
       reference switch changes, at every corner. Every bench reads the residue at the fall
       of ph_hold.
     - ``clkgen`` block bench: ph_hold leads by 5.09 ns at tt, 8.32 ns at ss_cold, 3.64 ns at
       ff_hot and 2.94 ns at ff, 1.6 V, -20 C. The residue, settle and thd benches read VO at
       the fall of ph_hold at its loaded pin.
   * - S2
     - medium
     - In a frozen hold the summing nodes and the CMFB node float and the CMFB refresh has
       stopped; 1.2 pA of differential leakage over 1 ms moves the residue by the whole
       0.5 % test limit, and the 4 us testmode bench cannot see it.
     - The tester's read window is stated in the datasheet; an ff_hot check with mismatch
       extrapolates the drift of the summing and CMFB nodes to its end.
     - Open: not built yet, listed in ``signoff/pending``.
