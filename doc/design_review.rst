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
no covering run yet; its row in ``signoff/pending`` says where it will be covered. Figures of the
row benches in the last column come from the CI run of commit ed4532b on the extracted OTA and
array; where a block bench or another run is named, the figure is from that run.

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
       (``doc/notes/ota-stability-op.md``). No transient bench sets a node by ``.ic``; the OTA
       presets its CMFB capacitors in reset (V2). The thd bench at ss_cold read -71.92 dBc with
       30 warm-up conversions, against -71.99 dBc with its own 7.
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
       4 mV of each other at every corner (0.740 to 0.820 V).
   * - R5
     - high
     - A C_H short that stalls at mid-rail leaves decision-dependent charge (about 85 mV of
       memory).
     - Both C_H bottom plates reset to vrefp through PMOS outside hold.
     - ``residue`` bench memory pair: the same VIN after +FS and after -FS differs by
       0.011 mV at tt, 0.0014 mV at ss_cold and 0.0095 mV at ff_hot (limit 0.5 mV).
   * - R6
     - medium
     - A long-L PMOS input pair near 0.15 V leaves its tail 0.08 V at ss_cold.
     - nfet_01v8_lvt input pair with top plates reset to vrefp; short PMOS in stacks.
     - ``ota_op`` bench at ss_cold, headroom table in ``doc/notes/ota-headroom.md``.
   * - R7
     - medium
     - With 10 mV threshold sigma, two or more of 40 samples fail 4.2 % of the time.
     - Threshold sigma <= 7 mV and mean <= 5 mV; latch input pair W L >= 4 um2.
     - ``make comp-mc`` (300 samples of the comparator bench at ss_cold, run once outside CI on
       the clock generator before its first-hold latch): means 0.37, -0.46 and 0.06 mV, sigmas
       5.16, 5.95 and 5.57 mV for 0, +VR/2 and -VR/2, no sample beyond 20.25 mV. The mc row
       (40 samples of the whole core at ss_cold, decisions 30 mV either side of each threshold)
       passed 40 of 40, with the residue within 0.615 V of zero.
   * - R8
     - medium
     - About 142,000 MOSFET-microseconds of transients fill the CI budget before any rerun.
     - Budget CI in core-seconds; mc <= 2.5 us a sample; testmode steps both codes in one
       frozen hold.
     - CI prints its wall time, each bench's time and their sum (``tools/bench_times.py``), and
       the CPU time of the whole sign-off. The CI run of commit 3074b4f took 79 min on 8 cores
       and 9.3 core-hours. The run of commit d222bbf took 3.41 core-hours (12280 s of CPU with
       every child) and 33 min on 8 idle cores, with gear integration and KLU, mc at the
       specification's 14 points and the testmode controller under Icarus: mc 5931 s, thd
       2030 s, startup 1725 s, residue 1021 s, testmode 674 s, settle 534 s, power 159 s,
       stability 109 s, fault 127 s. With the OTA and the array extracted and nine warm-up
       conversions, the run of commit 7662f53 took 4.37 core-hours (15729 s) and 42 min: mc
       8169 s, thd 2341 s, startup 1840 s, residue 1222 s, testmode 831 s, settle 669 s, power
       221 s, stability 160 s, fault 191 s, drawn blocks 113 s. The run of commit ed4532b, with the
       bias start, the power-down bench and the top level's wire loads, took 5.86 core-hours and
       53 min. The 3.3 core-hour and 30 min aims are still missed (``ci_budget`` in
       ``signoff/pending``).
   * - R9
     - medium
     - At ff_hot the bootstrapped gate reaches about 2.7 V, which a rule on every terminal
       pair would reject.
     - Stress limit per oxide pair: Vgs and Vgd always, Vgb only while off.
     - ``bsw_stress`` bench at every corner, outside CI. Full-scale input passes (Vgb while off
       at most 1.62 V). An input of 1.45 V read 1.815 V at tt and 1.818 V at ss_cold, so the
       absolute maximum input is rated at 1.42 V (V8).
   * - R10
     - medium
     - A frozen hold lasts milliseconds; a boosted gate leaking 1 nA into 200 fF droops 5 V a
       millisecond.
     - Every switch that is on in a frozen hold keeps its drive for 1 ms at ff_hot.
     - ``frozen_drift`` bench (V7): at ff_hot the flip switches' boosted Vgs falls by up to
       0.39 V/ms and the test gates' by 0.13 V/ms in the first microseconds of a frozen hold, so
       the 1 ms aim is not met; the datasheet states a read window of 0.2 ms instead.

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
     - ``frozen_drift`` bench at ff_hot, nominal and six mismatch samples (V7): residue drift up
       to 4.7 mV/ms, output common mode up to 4.5 mV/ms, so the step error holds 0.5 % for
       0.23 ms; the datasheet states a read window of 0.2 ms.

3. Findings in the stage as built
=================================

A review of the first landed netlists reproduced six cases by simulation, numbered V1 to V6. Each
was fixed at its cause and no limit was eased. Figures of the row benches in the last column come
from the CI run of commit ed4532b on the extracted OTA and array, and others from the runs that
the named note records. Two later cases, V7 and V8, are covered by ratings in
the datasheet, from block benches run on the extracted core and the schematic switch.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - high
     - The testmode bench set force_en, freeze and tp_en in one word. The 10 pF test pins at 0 V
       pulled the outputs to 0.07 and 0.11 V, the next CMFB refresh moved the CMFB node from
       0.450 to 0.296 V (ss_cold 0.246 to 0.099 V), and the frozen hold clipped: -27.2 % at tt
       and -44.1 % at ss_cold. Reads also came 235 ns into the hold, before the pin-loaded loop
       had settled, and a code changed inside a frozen hold settled 0.44 % short with sump at
       1.567 V.
     - The controller closes the test gates only while the stage converts and holds the freeze
       off for 12 clk cycles after they close. A new forced code drops the freeze, is applied in
       the following sample cycle and is frozen in a freshly sampled hold. Reads start 425 ns
       into the hold. The tester's sequence is in README section 4.
     - ``testmode`` bench, following that sequence with the controller's synthesised netlist
       under Icarus: worst step error 0.257 % at tt, 0.260 % at ss_cold, 0.329 % at ff_hot
       (limit 0.5 %). ``stability`` bench, pins case: hold loop 94.4, 94.7 and 114.4 deg (CI run of
       commit 20906fe).
   * - V2
     - high
     - Every row bench started the CMFB node by ``.ic`` from a value chosen by vdd. At a crossing
       or in a mismatch sample that value is wrong, and the loop took 10 to 15 conversions while
       the benches warmed up for 3 to 8.
     - While rst_n is low the OTA parks its outputs on vrefp and vrefn and its CMFB node on vbp,
       so every CMFB capacitor starts at its settled charge (``doc/notes/ota-cmfb-preset.md``).
       The clock generator holds the first hold back until a whole sample and compare phase have
       run (``doc/notes/clkgen-first-hold.md``). No row bench sets a circuit node.
     - ``startup`` bench: with the bias fast start (X1) the residue is valid from the 2nd
       conversion after reset at tt and ff_hot and the 3rd at ss_cold, against the 5th, 9th and
       4th before it (``doc/notes/startup-extracted.md``). The residue, thd, settle and power
       benches warm up for three conversions, and mc judges residues from its 7th conversion.
   * - V3
     - high
     - The startup figure took the residue as valid once later holds agreed within 1 mV, which
       a railed stage meets from its first hold, and the DC input never changed the code.
     - The input alternates between +FS and -FS each conversion. The settled residue must lie
       within 5 mV of 2 VIN - K VR and the output common mode within 50 mV of 0.75 V, or the
       measurement fails (``doc/notes/startup-dead-stage.md``).
     - ``tests/test_post.py``: a railed record fails, a late record reads its known time.
       ``startup`` bench: 0.31 us at tt, 0.41 us at ss_cold, 0.31 us at ff_hot (limit 2.0 us).
   * - V4
     - medium
     - The stability bench measured one level (0.15 V a side) in hold only, where the OTA has
       most headroom.
     - The bench walks one transient through mid-scale, both swing ends (0.3 V a side), both
       redundancy edges (0.375 V a side), the refresh phase and a frozen hold with the test
       pins on, and each row takes its worst case (``doc/notes/stability-cases.md``).
     - ``stability`` bench, worst of its seven cases: hold loop 77.2, 76.7 and 77.8 deg, CM loop
       76.7, 72.2 and 79.5 deg at tt, ss_cold and ff_hot.
   * - V5
     - medium
     - With the trapezoidal rule and the default truncation tolerance, 2 of 12 decisions 20 to
       40 mV from a threshold came out wrong; trtol=1 hid it at 2.2 times the cost.
     - Gear integration with KLU for every simulation (``doc/notes/sim-integrator.md``).
     - One mc sample at each corner against the same sample with the step capped four times
       lower, and against the trapezoidal rule with trtol=1; the comp bench against a four times
       lower step (figures in the note).
   * - V6
     - medium
     - A 29-cycle record read THD = +90.2 dBc and passed, because the fundamental was assumed
       in bin 13. The printed gain read VIN at the mid-crossing of ph_se, after the sampling
       instant.
     - The spectrum fails unless the named bin holds the largest component other than DC. VIN
       is read at the rising crossing of ph_seb, the gate of the top-plate reset
       (``doc/notes/thd-fundamental-bin.md``).
     - ``tests/test_measure.py`` and ``tests/test_post.py``: a 29-cycle record fails.
   * - V7
     - medium
     - In a frozen hold the summing and CMFB nodes float and the boosted gates of the switches
       that stay on droop; the README stated a 1 ms read window with no figure behind it.
     - The datasheet states the read window that the drift allows, 0.2 ms, and the tester's
       sequence reads within it; the circuit is unchanged. Refreshing the boosted gates from clk
       while frozen is the change that would lengthen it (doc/notes/frozen-hold-drift.md).
     - ``frozen_drift`` bench at ff_hot on the extracted core (commit 0bf1af4), nominal and six mismatch samples:
       read window 0.27 ms nominal and 0.23 ms worst, set by residue drift up to 4.7 mV/ms and
       flip-gate droop up to 0.39 V/ms; a four times stricter run agreed within 0.4 %.
   * - V8
     - medium
     - The sampling switch's main device sees 1.815 V from gate to body while off at an input of
       1.45 V (tt; 1.818 V at ss_cold), over the 1.8 V oxide rating.
     - The absolute maximum input is rated at 1.42 V a pin in the datasheet; the switch is
       unchanged.
     - ``bsw_stress`` bench (schematic, commit 0bf1af4), over-range case 0.1 to 1.42 V at w = 2: Vgb while off 1.768, 1.481
       and 1.733 V at tt, ss_cold and ff_hot, every other oxide pair at or below 1.72 V.

4. Findings in the review of the drawn stage
============================================

After every row was met with the OTA and the array drawn, the stage was run and read in clones:
the README's targets as a new user would, both drawn blocks' sign-off with a parasitic reading
of their extracted netlists, the startup bench with the bias and CMFB nodes saved, and the THD
bench with the sampling nodes saved. The findings are numbered X1 to X9. Figures in the last
column come from the CI run of commit ed4532b unless another run is named. X3, X4 and X5 are
covered by the drawing and frozen-hold work that follows, and stand in ``signoff/pending``
until then.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - X1
     - high
     - At the release of rst_n vbn was at 0.104 V of its 0.63 to 0.66 V and vbcn at 0.178 V;
       the 2.5 uA bias branches charge about 1 pF of OTA gates each, the CM loop wound up, and
       the residue was valid only from the 5th conversion at tt and the 9th at ss_cold.
     - Each bias branch gets seven switched copies while the stage is in reset, so the lines
       arrive eight times faster and keep their level when the copies drop out; no static
       power is added. Every bench warms up for three conversions, and mc judges its residues
       from the 7th (``doc/notes/bias-start-and-power-down.md``).
     - Row ``bias_ready`` of the startup bench: 4.1, 7.2 and 7.0 mV at tt, ss_cold and ff_hot (limit 10 mV). The startup bench finds the residue
       valid from the 2nd conversion after reset at tt and ff_hot and the 3rd at ss_cold.
   * - X2
     - high
     - The top level joined the cells with no wire load, so the summing-node routes, the
       outputs, the phase, decode and bias lines carried nothing in every row.
     - top/havris_core.spice puts an estimated load on each of the top level's own nets, equal
       on both nets of a pair, and a 0.02 fF coupling from each reference switch drive to the
       summing track of its side, until the core is drawn and extracted whole.
     - Residue bench at tt with and without the loads (``signoff sim`` on commit abc9a99):
       gain 1.99724 both, function 0.321 LSB without and 0.392 LSB with them. Every row of the
       CI run includes them.
   * - X3
     - high
     - The drawn array is not mirrored: the N switches sit 28 um from the array against 4 um
       for P, and the C_S to C_1 ratio errs by -0.040 % (P) and -0.077 % (N).
     - *Open.* The array is redrawn mirrored and cross-coupled with shielded summing tracks,
       with a wiring symmetry row of its own, in the drawing work that follows.
     - ``signoff/pending``, review_x3.
   * - X4
     - medium
     - The OTA's pair has poly dummies, AABB sources, sinks 64 um apart, no guard ring and one
       vss for the tail and the switch drivers.
     - *Open.* Redrawn with diffusion dummies, ABBA sources and sinks side by side, rings and a
       quiet vss in the drawing work that follows.
     - ``signoff/pending``, review_x4.
   * - X5
     - medium
     - A frozen hold's read window is 0.23 ms at ff_hot with mismatch, and R10 was closed by
       easing the datasheet to 0.2 ms.
     - *Open.* The boosted gates of the switches that stay on are to be refreshed from clk, with
       the drift judged alone against 1.5 mV over 1 ms.
     - ``signoff/pending``, review_x5; the datasheet states the measured 0.2 ms.
   * - X6
     - medium
     - The THD post read VIN at the ph_seb crossing, about 0.97 ns after the charge is frozen,
       so the gain beside THD read 1.9926 at ss_cold against 1.9971 from the stair.
     - The post finds the sampling instant from the waveforms, as the delay at which VO fits
       VIN best (``doc/notes/thd-sampling-instant.md``).
     - ``tests/test_post.py``: known delays of 0.4, 0.97 and 2.5 ns are found within 2 ps. The
       thd and residue benches: gain beside THD 1.99705, 1.99685 and 1.99674 against the stair's 1.99724, 1.99706 and 1.99697 at tt, ss_cold and ff_hot.
   * - X7
     - medium
     - ``make test`` failed on a clean clone (no pytest), ``make blocks`` stopped at ota_op on
       the extracted OTA, and ``make datasheet-plots`` deleted committed figures when an input
       was missing.
     - make installs the Python packages from requirements.txt before every target that
       imports them; ota_op reads each Vdsat from replicas of the drawn fingers; the plots
       check every input first and replace a figure only once all are drawn.
     - ``make test`` from a fresh clone with an empty HOME and no numpy, pytest or matplotlib
       (commit 14786cc); ``make blocks`` and ``make crossings`` ran to the end on the drawn
       cells (commits 3e6c46b and 306fd04, README section 3); ``tests/test_datasheet_plots.py``.
   * - X8
     - low
     - The model's sampled noise was one switch into 200 fF (124 uV at tt), while bottom-plate
       sampling freezes kT over the whole summing node, about 760 fF (about 186 uV).
     - The estimate is kT of each side's whole summing node (C_1 / beta, from the extracted
       array) over C_S + C_1, labelled an estimate.
     - ``tests/test_model.py``: 186.696 uV for 760 fF at 300 K. Model runs at the three corners
       (datasheet section 9): 186, 157 and 222 uV at tt, ss_cold and ff_hot.
   * - X9
     - low
     - The model drew no capacitor mismatch, while the kit gives each 7 x 7 um unit about
       0.067 %.
     - A seeded Monte Carlo of the model draws each MIM unit and each comparator offset
       (``make model-mc``, outside CI).
     - ``doc/model/mc_ss_cold.md``: 1000 draws at ss_cold, SNDR median 60.23 dB, spread 0.35 dB,
       worst 58.23 dB; largest step error median 0.62 LSB, worst 1.36 LSB.
