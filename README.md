# Havris

Havris is the first stage of a 10-bit, 10 MS/s pipelined ADC for image-sensor readout, built as a
SKY130 hard macro at 1.5 V (1.4 to 1.6 V, -20 to 85 C). It is a 2-bit MDAC with merged
sample-and-hold: the stage samples a 2.4 Vpp differential input directly onto its capacitor
array through bootstrapped switches, so no S/H amplifier is needed, and its OTA swings only
half the input range. The technique follows "A 1.0-V 10-b 30-MS/s 3.4-mW rail-to-rail pipelined
ADC using a new front-end MDAC" (Gotoh, Ando, Iwata), section 2. A serial test port lets a
production tester force the decisions, freeze the hold and read the residue at two test pins.

Every block is hand-written SPICE on nfet_01v8, nfet_01v8_lvt, pfet_01v8 and cap_mim_m3_1, and
the test controller is SystemVerilog synthesised to sky130_fd_sc_hd. The OTA and the capacitor
array with their switches are drawn (layout/draw_core.py): every row figure below comes from
their extracted netlists, with the other cells schematic under estimated wire loads.

![havris_ota](doc/img/havris_ota.png)
![havris_capdac](doc/img/havris_capdac.png)

havris_ota (top, 294 x 90 um) and havris_capdac (below, 393 x 112 um), from their GDS.

## 1. Block diagram

```
             vrefp vrefn                                    ibias
               |     |                                        |
 vinp ---+--[bsw]--+ C_S, C_1 --+-- sump --+   +------------+ havris_bias
 vinn ---|--[bsw]--+ C_H (x2)   +-- sumn --+---| havris_ota |--- vop, von --> next stage
         |          havris_capdac  ^  flip  |   | SC CMFB    |        |
         |                         +--------|---+------------+    [bsw] test gates --> tp_p, tp_n
         +--[bsw]x3 ------> havris_comp x3 --> DO K1 K2 --> havris_decode --> reference switches
                                                                   |         --> dout[2:0]
 clk, rst_n, pd --> havris_clkgen --> ph_s ph_se ph_c ph_l ph_h ph_x --+--> ph_hold
 rst_n, pd --> havris_bias --> rst_stage_n (stage reset, held until the bias is ready)
 tck tdi tcs --> havris_ctrl (kit cells, clocked by the core) --> force_en fdo fk1 fk2 freeze tp_en ; tdo
```

The stage computes VO = 2 VIN - K VR with VR = vrefp - vrefn = 1.2 V and K in {-1.5, -0.5,
+0.5, +1.5}, set by comparators at 0 and +-VR/2. Per side, C_S = C_1 = 200 fF and C_H = 100 fF
(unit 100 fF MIM). C_S and C_1 sample the input for a quarter period, the comparators decide in
the next quarter, and in the half-period hold C_1 flips to the output while C_S and C_H go to
the references. C_H gives the half steps of K.

## 2. Results

The table below gives each row of the specification with its figure at each corner. Rows still
open stand in `signoff/pending` with their reason. The datasheet (doc/datasheet.md) gives every
row with its margin and source, the ratings, the tester's sequence and the model.

The figures come from the CI run of commit ed4532b (`bash .ci/run` in a clean clone with an empty
HOME and a copy of the shared folder beside it, 53 min on 8 cores), which gave SIGNOFF PASS for
all three configurations with every planted fault caught. It ran `signoff run
signoff/havris.toml` on Magic's extracted netlists of havris_ota and havris_capdac (wiring
capacitance included) and the schematics of the other cells with their estimated wire loads,
and those of the top level (top/havris_core.spice). Startup runs the macro with the controller's
synthesised kit cells as transistors, and testmode the macro with its synthesised netlist under
Icarus through kit buffer cells. signoff's own table calls such a run "met on the schematic",
since not every cell is drawn. The corners are tt (1.5 V, 27 C), ss_cold (ss, 1.4 V, -20 C,
high R and C) and ff_hot (ff, 1.6 V, 85 C, low R and C).

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| residue_gain (V/V) | 1.992 to 2.008 | 1.99724 | 1.99706 | 1.99697 | met |
| settling (mV) | <= 1.0 | 0.057 | 0.048 | 0.183 | met |
| thd (dBc) | <= -62 | -68.0 | -68.9 | -68.2 | met |
| function_tt (LSB) | <= 2.0 | 0.39 | | | met |
| function (LSB) | <= 2.0 | 0.39 | 0.37 | 0.46 | met |
| mc_yield, 40 samples | >= 0.975 | | 1.0 (40 of 40) | | met |
| testmode (%) | <= 0.5 | 0.257 | 0.260 | 0.329 | met |
| power (mW) | <= 1.0 | 0.372 | | | met |
| power_stretch (mW) | <= 0.6 | 0.372 | | | met (stretch) |
| hold_loop_stability (deg) | >= 60 | 77.2 | 76.7 | 77.8 | met |
| cm_loop_stability (deg) | >= 45 | 76.7 | 72.2 | 79.5 | met |
| startup (us) | <= 2.0 | 0.31 | 0.41 | 0.31 | met |
| model_sndr (dB), model | >= 54 at ss_cold | 60.19 | 60.32 | 59.78 | met |
| model_sndr_stretch (dB), model | >= 57.5 | 60.19 | 60.32 | 59.78 | met (stretch) |
| model_gain_agreement (pp), model | <= 0.1 | 0.014 | 0.018 | 0.023 | met |
| ctrl_bench, failed checks | 0 | 0 | | | met |
| ctrl_reset, unknown outputs | 0 | 0 | | | met |
| ctrl_routing, violations | 0 | 0 | | | met |
| ctrl_slack_slow (ns) | >= 0 | 0.996 | | | met |
| ctrl_slack_fast (ns) | >= 0 | 0.248 | | | met |

The model rows come from the same run's model bench, which simulates the model's blocks and an
11-conversion run of the core on the same extracted netlists, and the controller rows from its
ctrl_bench, ctrl_reset and ctrl_flow benches. Section 9 of the datasheet gives the model's
parameters, its noise estimate and its long records.

The same run judged the rows of the project's own, for the bias start and the power-down mode
(section 4 and the datasheet, section 7.1).

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| bias_ready (mV) | <= 10 | 4.1 | 7.2 | 7.0 | met |
| pd_current_tt (uA) | <= 1 | 0.011 | | | met |
| pd_current (uA) | <= 5 | 0.011 | 0.0005 | 2.36 | met |
| wake (us) | <= 1 | 0.46 | 0.61 | 0.41 | met |
| wake_freeze (mV) | <= 1 | 0.15 | 0.15 | 0.33 | met |

In the mc run every decision 30 mV either side of each threshold was right in all 40 samples at
ss_cold. The stability rows take the worst of seven cases: mid-scale, both swing ends, both
redundancy edges, a frozen hold with the test pins on, and the refresh phase, which sets the CM
row. The startup row is the time from 90 % of vdd until every residue is within 1 mV of its
settled value, with rst_n released 0.1 us after vdd reaches 90 %. The startup bench drives a
full-scale input of alternating sign from a supply ramp, and its residue is valid from the 2nd
conversion after reset at tt and ff_hot and the 3rd at ss_cold, so every bench warms up for three
conversions (doc/notes/bias-start-and-power-down.md). The testmode bench follows the tester's
sequence of section 4. The gain printed beside THD, read at the sampling instant that the THD
post finds in the waveforms, is 1.99705, 1.99685 and 1.99674 at tt, ss_cold and ff_hot, within
0.00023 of the stair's (doc/notes/thd-sampling-instant.md).

The sign-off took 5.86 core-hours of CPU (20969 s for signoff/havris.toml with every child) and
53 min of wall time on 8 cores. That is over the 3.3 core-hour and 30 min aims, and stands in
`signoff/pending` (ci_budget) with each bench's time. The benches whose length changed simulate
116 us of transients over their corners and samples, against 126 us in the CI run of commit
cd73fea, but they took more CPU time (the ci_budget row gives the figures).

doc/blocks.md gives the block benches' figures and doc/crossings.md the blocks at the crossings
of the supply, temperature, process and passive ranges, each from its named run outside CI.

## 3. Use

`signoff` is a required tool: it is the project's sign-off, and its last line decides. Only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every miss is on the pending list.

A machine with the kit and the tools needs nothing more. Every target that runs Python first
installs the packages of requirements.txt (`make setup`, which runs `python3 -m pip install -q -r
requirements.txt`), and CI installs the same file.

The quick test runs the measurement and tool tests under pytest, in about a minute:

```
make test
```

The stage at typical runs its THD, residue, settling and power benches side by side, one core
each (`TYPICAL_CORES=2` runs two at a time). It prints each bench as it ends, then the cells that
were extracted, each row with its limit and margin, the bench's other figures (the gain and the
sampling instant beside THD among them) and a closing line with the rows met and missed and the
wall time. A missing or unreadable result, or a missed row, fails the target. The runs stay in
build/typical. In a clean clone of commit 2a19ad1 with an empty HOME, on 8 cores shared with
one other simulation, the whole target took 682 s with its set-up, set by the THD bench's 6.76 us
transient, and met every row. Settling and power ended after about 130 s and the residue after
310 s:

```
make typical
```

The whole check builds the controller netlist from source, runs the tests, signs off every
configuration in signoff/ and prints the pending list. This is what CI runs (`.ci/run`). In the
CI run of commit ed4532b it took 53 min of wall time on 8 cores and 5.86 core-hours of CPU
(signoff/pending, ci_budget).

```
make check
```

Block benches outside CI run with `signoff sim signoff/havris.toml BENCH --corner CORNER`
(ota_ac, ota_op, bsw_ron, bsw_track, bsw_stress, capdac_ron, decode, comp, clkgen, settled,
frozen_drift, ctrl_idle), on the extracted havris_ota and havris_capdac like every row. No bench reads a
device by its schematic name, since the extraction renumbers them; ota_op takes each Vdsat from
replicas of the drawn fingers that follow the OTA's nodes (doc/blocks.md section 1). The make
targets below run them and the longer records, outside CI. The table gives each target's wall
time on 8 cores, with its source below.

| target | what it runs | time on 8 cores |
|---|---|---|
| `make blocks` | ota_ac, ota_op, bsw_track, bsw_stress, capdac_ron, decode, comp and clkgen at tt, ss_cold and ff_hot, one run at a time, recorded in doc/blocks.md | 18 min 38 s, measured, shared |
| `make crossings` | each block's shortest bench at the five crossings of benches/crossings.toml, two runs at a time (CROSSING_CORES), recorded in doc/crossings.md | 15 min 19 s, measured, shared |
| `make ron` | bsw_ron at ss_cold, the on-resistance of every switch type | 6 s, measured, shared |
| `make comp-mc` | the comparator bench, 300 mismatch samples at ss_cold, on every core, recorded in doc/blocks.md | not measured (2.1 h on three cores) |
| `make layout` | draws havris_ota and havris_capdac into build/gds (every target that simulates runs it first) | 2 s, measured, shared |
| `make layout-png` | the pictures of the drawn cells in doc/img, with their sizes | 3 s with the layout, measured, shared |
| `make ctrl-flow` | the controller through the stock OpenROAD flow on two cores, as the ctrl_flow bench runs it | 3 min 15 s, measured, shared |
| `make model-records` | the model bench at each corner, then SNDR against level and frequency and a code-density ramp, recorded in doc/model/records.md | not measured |
| `make frozen-drift` | the drift of a frozen hold at ff_hot, without and with mismatch, and the read window it allows, on at most two cores | about 40 min (recorded) |
| `make model-mc` | the model bench at ss_cold, then 1000 seeded mismatch draws of the model, recorded in doc/model/mc_ss_cold.md | about 7 min: the model bench's 400 s, measured, shared, and under a minute of draws |
| `make datasheet-plots` | the datasheet's figures in doc/img, from a sign-off run (RUN), the OTA's run, `make comp-mc` and doc/model; a missing or garbled input fails it and leaves every figure as it was | not measured |

The measured times come from single runs of commit 3e6c46b (blocks) and 306fd04 (the others) on
8 cores shared with other simulations, whose one-minute load average stood at 3 to 9 with these
runs included, so an idle machine can be faster. blocks took 15.9 min of CPU and crossings 23.0
min. Every one of them ended without error. The others were not run for this table. comp-mc took
2.1 hours on three cores for the cells of commit b5d2489 (21,650 s of CPU, doc/blocks.md section
4), which would be about 45 min on 8 idle cores if it divided evenly. The three model bench runs
of model-records, which it makes one after another, took 895 s of CPU in the CI run of commit
cd73fea (signoff/pending, ci_budget), and the records that follow were not timed. The 40 min of
frozen-drift is the Makefile's note, committed in 0bf1af4 with the run that section 4 cites, and
more cores do not shorten it. datasheet-plots has no recorded time.

## 4. Ports

The macro havris_mdac has the following ports.

| pin | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 1.4 to 1.6 V | analog and controller supply |
| vinp, vinn | in | 0.75 +- 0.6 V | differential input, 2.4 Vpp |
| vrefp, vrefn | in | 1.35 V, 0.15 V | references, VR = 1.2 V |
| ibias | in | 10 uA into the pin | OTA bias |
| clk | in | CMOS, 20 MHz | master clock; the stage converts at clk / 2 |
| rst_n | in | CMOS | resets the phase divider and the controller |
| pd | in | CMOS | power-down, active high, independent of rst_n |
| vop, von | out | 0.75 +- 0.3 V | residue, read at the fall of ph_hold |
| dout[2:0] | out | CMOS | {K1, DO, K2}, valid through the hold |
| ph_hold | out | CMOS | hold phase; falls at least 2 ns before the residue changes |
| tck, tdi, tcs | in | CMOS | serial test port: shift on tck rising while tcs is low, update on tcs rising |
| tdo | out | CMOS | read-back of the shift register |
| tp_p, tp_n | out | analog | residue through bootstrapped test gates |

While rst_n is low the bias runs at eight times its current, so it is ready when rst_n rises, and
the residue is valid from the 3rd conversion after reset. With pd high the stage sleeps: every
bias branch is open, the phases and the controller's clock stop, every switch is open, vop and
von are parked on vrefp and vrefn, dout is low, and the ibias pin keeps taking its current at
its diode's voltage. When pd falls the stage stays in reset for 0.3 to 0.5 us while the bias
arrives, and its residue is valid within 0.61 us at every corner. After a reset or a wake,
freeze acts only from the 3rd hold on, so a test word left with freeze set never freezes a hold
that is not valid yet. The datasheet, section 7.1, gives the figures and the state of each pin.

The test word is six bits, shifted first bit first.

| bit | name | function |
|---|---|---|
| 5 | force_en | the forced code replaces the comparators' decisions |
| 4 | fdo | forced DO |
| 3 | fk1 | forced K1 |
| 2 | fk2 | forced K2 |
| 1 | freeze | freezes a hold: ph_h stays high once it has begun |
| 0 | tp_en | connects vop and von to tp_p and tp_n |

The controller applies the word with two guards. It closes the test gates only while the stage
converts, and then holds the freeze off for 12 clk cycles (600 ns) while the 10 pF tester pins
charge and the CMFB refresh settles with the pin load on. When the forced code changes, it drops
the freeze, applies the new code in the sample cycle that follows and freezes the next hold from
its start, so a code never changes inside a frozen hold.

A production tester follows this sequence with clk running at 20 MHz. Edges are the rising clk
edges after tcs rises, and the residue is tp_p - tp_n, read by a DC measure.

1. After rst_n rises, shift a word with force_en = 1, the first code, freeze = 1 and tp_en = 1.
2. Read tp_p - tp_n from 425 ns after ph_hold rises.
3. For each further code, shift its word (force_en = 1, the code, freeze = 1, tp_en = 1) while the
   present hold is read, and finish the read before the fourth edge after tcs rises.
4. Change the input only while a hold is frozen and after its read. The next sample phase takes
   the new input.
5. To sample the same code again, shift it once with freeze = 0 and then with freeze = 1, because
   a word that repeats the present code starts no new hold.

The table gives the timing of that sequence.

| event | time |
|---|---|
| test gates close after the first word | 3rd edge after tcs rises |
| first frozen hold starts | 16th or 17th edge after tcs rises |
| present frozen hold ends after a word with a new code | 4th edge after tcs rises |
| frozen hold of the new code starts | 5th edge after tcs rises |
| read of a frozen hold | from 425 ns after ph_hold rises |

The testmode bench follows the sequence with 10 pF and 100 MOhm on each pin, raising tcs 10 ns
before a rising clk edge, which puts the frozen holds of successive codes 500 ns apart. A tester
must finish each read within 0.2 ms of the freeze. In a frozen hold the summing and CMFB nodes
float and the boosted gates of the switches that stay on droop. At ff_hot with mismatch (six
samples) the residue drifts by up to 4.7 mV/ms, and the flip switches' gates lose up to 0.39 V/ms,
so the step error stays within 0.5 % for 0.23 ms (`make frozen-drift` on commit 0bf1af4, extracted
OTA and array, doc/notes/frozen-hold-drift.md).

## 5. Blocks

Each leaf is one subcircuit a file in cells/. havris_ota and havris_capdac are drawn by
layout/draw_core.py (`make layout`, pictures in doc/img/), each with a configuration of its own
(signoff/havris_ota.toml, signoff/havris_capdac.toml: DRC in KLayout and Magic, LVS, one row on
the block); every row of signoff/havris.toml runs on their extracted netlists. The other cells
stay schematic with estimated wire loads. doc/blocks.md section 5 gives the drawn cells' figures.

| cell | function |
|---|---|
| havris_bsw | gate-bootstrapped nfet_01v8_lvt switch, size parameter w; 8 schematic instances (comparator inputs, test gates) |
| havris_bsw2, havris_bsw4, havris_bsw10 | fixed-size copies of havris_bsw written by tools/bsw_cells.py, drawn inside the two cells below |
| havris_capdac | C_S, C_1, C_H of both sides, sampling and flip switches, reference switches, top-plate reset; drawn |
| havris_ota | folded-cascode OTA, nfet_01v8_lvt input pair, SC CMFB with its reset preset, output short; drawn |
| havris_bias | bias from the ibias pin, its fast start in reset, power-down and the wake delay |
| havris_comp | switched-capacitor dynamic-latch comparator, threshold set by wiring, decision cleared in reset |
| havris_decode | s1 and s2 from the decisions or the forced code, reference switch drivers, dout |
| havris_clkgen | divide-by-2, non-overlapping phases, ph_hold, freeze with its guard, the controller's clock and the test gate enable, stopped in power-down; no hold before the first sample after reset |
| havris_ctrl | rtl/havris_ctrl.sv, synthesised by `make ctrl` to build/ctrl/havris_ctrl.spice (kit cells) and build/ctrl/havris_ctrl.vvp (Icarus); its testbench and reset test (rtl/tb/) run under Icarus by tools/ctrl_sim.py, and tools/ctrl_flow.py takes it through the stock OpenROAD flow (flow/havris_ctrl/) |

The pipeline model is havris/model.py, with the block runs that give its parameters in
havris/extract.py and benches/model/. The design review of the plan and its coverage are in
doc/design_review.rst, and each design failure met on the way has a note in doc/notes/.
