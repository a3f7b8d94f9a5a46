# Havris datasheet

Havris is the first stage of a 10-bit, 10 MS/s pipelined ADC for image-sensor readout, a SKY130
hard macro that runs from one 1.5 V supply (1.4 to 1.6 V, -20 to 85 C). It is a 2-bit MDAC with
merged sample-and-hold: the differential input of 2.4 Vpp is sampled straight onto the capacitor
array by bootstrapped switches, so no S/H amplifier is needed, and the OTA swings only half the
input range. The technique follows "A 1.0-V 10-b 30-MS/s 3.4-mW rail-to-rail pipelined ADC using
a new front-end MDAC" (Gotoh, Ando, Iwata), section 2. A serial test port lets a production tester
force the decisions, freeze a hold and read the residue at two test pins.

## 1. Function

The stage computes the residue VO = 2 VIN - K VR, with VR = vrefp - vrefn = 1.2 V, from a
differential input VIN in [-VR, +VR]. Three comparators at 0 and +-VR/2 choose K, and the
decisions leave the macro on dout[2:0] = {K1, DO, K2}. The next stage samples VO while ph_hold
is high.

| VIN | DO K1 K2 | K | VO |
|---|---|---|---|
| above +VR/2 | 1 1 1 | +1.5 | 2 VIN - 1.5 VR |
| 0 to +VR/2 | 1 0 1 | +0.5 | 2 VIN - 0.5 VR |
| -VR/2 to 0 | 0 0 1 | -0.5 | 2 VIN + 0.5 VR |
| below -VR/2 | 0 0 0 | -1.5 | 2 VIN + 1.5 VR |

VO stays within +-VR/2 for ideal thresholds. A comparator offset moves VO towards the redundancy
edge of 5/8 VR (0.375 V a side), which the OTA's gain covers, and the back end corrects it.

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

Per side the array holds C_S = C_1 = 200 fF and C_H = 100 fF of 100 fF MIM units. C_S and C_1
sample the input for a quarter of the conversion period, the comparators decide in the next
quarter, and in the half-period hold C_1 flips to the output while C_S and C_H go to the
references. The OTA's outputs are shorted and its switched-capacitor CMFB refreshed outside the
hold, so every hold starts from zero.

While rst_n is low the phase divider is held, the OTA parks vop on vrefp and von on vrefn, and
the CMFB capacitors are preset to their settled charge. The bias runs at eight times its current
in that time, so every bias line is within 10 mV of its level when rst_n rises. The residue is
valid from the 3rd conversion after reset at every corner, and freeze acts from the 3rd hold
after reset on, so a frozen hold is always a valid one.

With pd high the stage sleeps. Every bias branch is open, the clock generator and the test
controller's clock stop, and every switch is open (section 7.1 gives the current and the state
of each pin). When pd falls the stage stays in reset, with the bias at eight times its current,
for about 0.3 to 0.5 us while the bias lines arrive, and then converts. rst_n and pd are
independent, and the freeze guard applies after a wake as after a reset.

## 2. Ports

The macro has the ports below. Every bench loads them as the table states.

| pin | dir | level | notes |
|---|---|---|---|
| vdd, vss | supply | 1.4 to 1.6 V | one supply for the analog cells and the controller's kit cells |
| vinp, vinn | in | 0.75 +- 0.6 V | 2.4 Vpp differential, 50 Ohm a side in the benches |
| vrefp, vrefn | in | 1.35 V, 0.15 V | reference charge counts in power |
| ibias | in | 10 uA into the pin | only bias input |
| clk | in | CMOS, 20 MHz | two clk periods a conversion; 0.5 ns edges through 50 Ohm in the benches |
| rst_n | in | CMOS | resets the phase divider and the controller |
| pd | in | CMOS | power-down, active high, independent of rst_n; tied low in every bench but the power-down bench |
| vop, von | out | 0.75 +- 0.3 V | residue, 0.5 pF a side in every bench |
| dout[2:0] | out | CMOS | {K1, DO, K2}, valid through the hold |
| ph_hold | out | CMOS | hold phase; falls at least 2 ns before the residue changes |
| tck, tdi, tcs | in | CMOS | serial test port: shift on tck rising while tcs is low, update on tcs rising |
| tdo | out | CMOS | read-back of the shift register |
| tp_p, tp_n | out | analog | residue through bootstrapped test gates, for a tester's DC measure |

The test word is six bits, shifted first bit first, so the first bit ends in bit 5.

| bit | name | function |
|---|---|---|
| 5 | force_en | the forced code replaces the comparators' decisions |
| 4 | fdo | forced DO |
| 3 | fk1 | forced K1 |
| 2 | fk2 | forced K2 |
| 1 | freeze | freezes a hold: ph_h stays high once it has begun |
| 0 | tp_en | connects vop and von to tp_p and tp_n |

## 3. Production test

The controller closes the test gates only while the stage converts and holds the freeze off for
12 clk cycles (600 ns) after they close, while the 10 pF tester pins charge. A new forced code
drops the freeze, is applied in the following sample cycle and is frozen in a freshly sampled
hold, so a code never changes inside a frozen hold. A tester follows this sequence with clk
running at 20 MHz. Edges are the rising clk edges after tcs rises, and the residue is
tp_p - tp_n.

1. After rst_n rises, shift a word with force_en = 1, the first code, freeze = 1 and tp_en = 1.
2. Read tp_p - tp_n from 425 ns after ph_hold rises, within the read window below.
3. For each further code, shift its word while the present hold is read, and finish the read
   before the fourth edge after tcs rises.
4. Change the input only while a hold is frozen and after its read.
5. To sample the same code again, shift it once with freeze = 0 and then with freeze = 1.

The table gives the timing of that sequence.

| event | time |
|---|---|
| test gates close after the first word | 3rd edge after tcs rises |
| first frozen hold starts | 16th or 17th edge after tcs rises |
| present frozen hold ends after a word with a new code | 4th edge after tcs rises |
| frozen hold of the new code starts | 5th edge after tcs rises |
| read of a frozen hold | from 425 ns after ph_hold rises to the end of the read window |

In a frozen hold the summing nodes and the CMFB node float, refresh has stopped, and the boosted
gates of the flip switches and the test gates hold their drive only by their boost charge. The
read window is the time after the freeze within which the step between two forced codes still
holds 0.5 % of VR. The frozen_drift bench measures the drift at ff_hot, the corner of the
highest leakage, on the whole core with the test pins loaded, once without mismatch and in six
mismatch samples (`make frozen-drift` on the deck and cells of commit 0bf1af4, extracted OTA and
array). The table gives the worst
rates and the windows they allow.

| figure | nominal | worst of 6 samples | window (ms) |
|---|---|---|---|
| residue drift (mV/ms) | 0.04 | 4.69 | 0.23 |
| output common-mode drift (mV/ms) | 3.5 | 4.5 | 11 |
| flip switch gate droop (V/ms) | 0.38 | 0.39 | 0.26 |
| test gate droop (V/ms) | 0.12 | 0.13 | 0.75 |

The residue window takes the 2.15 mV left of the 6 mV step limit after the testmode bench's
worst step error (0.321 %), shared between two reads in separate frozen holds whose drifts can
differ in sign. The common-mode window takes 50 mV of OTA headroom and the gate windows 0.1 V of
Vgs. A tester must therefore finish each read within 0.2 ms of the freeze. The gate rates are
those of the first 4 us and slow as the boost charge drains, so the gate windows are lower
bounds.

## 4. Operating conditions and ratings

The stage meets every row of section 5 over the operating conditions below, except settling and
the test-mode step, which fail at 1.4 V and 85 C (signoff/pending, crossing_ota_hot).

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| vdd | 1.4 | 1.5 | 1.6 | V |
| temperature | -20 | 27 | 85 | C |
| vrefp - vrefn | | 1.2 | | V |
| input common mode | | 0.75 | | V |
| ibias | | 10 | | uA |
| clk | | 20 | | MHz |
| load on vop, von | | 0.5 | | pF |

The absolute maximum ratings below must never be exceeded, even for an instant. Between the
operating conditions and these ratings the figures of section 5 are not guaranteed.

| parameter | rating | source |
|---|---|---|
| vinp, vinn | 0.1 to 1.42 V | bsw_stress bench (`signoff sim`, schematic, commit 0bf1af4): main switch Vgb while off 1.768, 1.481 and 1.733 V at tt, ss_cold and ff_hot against 1.8 V |
| vdd | 1.6 V | highest supply simulated; some switch devices exceed the kit's 1.8 V device rating there (below) |

The input rating comes from the bootstrapped switch at its smallest width (w = 2), whose boost
ratio is the highest. At 1.45 V the main switch's gate-to-body voltage while off read 1.815 V at
tt and 1.818 V at ss_cold, over the 1.8 V oxide rating. At 1.42 V every oxide pair of the main
switch of a lone cell whose output follows its input, as the bsw_stress bench runs it, stays at or
below 1.768 V (Vgs 1.67 V, Vgd 1.71 V, Vgb while off 1.768 V) at every corner. The bench swept 0.1
to 1.42 V, so inputs below 0.1 V were not simulated.

Other devices of the switches in place in the running core exceed the kit's 1.8 V rating at
vdd 1.6 V. When a test gate closes onto a discharged test pin, its gate-to-pin voltage briefly
exceeds 1.8 V, until the pin has charged. The gate-discharge cascodes of the bootstrapped
switches exceed 1.8 V from drain to source at full-scale inputs. The slow enable complements of
the switches over- and undershoot the rails at each enable edge in normal operation, which takes
the gate oxide of the bootstrap capacitor's pull-down in the flip switch, and the drain to
source of the complement's PMOS, over 1.8 V. No row of the specification sets a device rating,
and the circuit has not been changed for these stresses.

## 5. Electrical characteristics

The table gives every row of the specification at each locked corner: tt (1.5 V, 27 C), ss_cold
(ss, 1.4 V, -20 C, high R and C) and ff_hot (ff, 1.6 V, 85 C, low R and C). The margin is the
worst corner's distance to the limit. The source says what was simulated: "extracted" means the
whole core with havris_ota and havris_capdac as Magic's extracted netlists (wiring capacitance
included) and every other cell schematic with estimated wire loads; "model" means the pipeline
model of section 9 fed by block runs at that corner; "logic" means the controller's RTL and
netlist.

Every row comes from the CI run of commit ed4532b (`bash .ci/run` in a clean clone with an empty
HOME), which gave SIGNOFF PASS for all three configurations. The extracted rows include the
estimated wire loads of the top level (top/havris_core.spice).

| row | limit | tt | ss_cold | ff_hot | margin | source |
|---|---|---|---|---|---|---|
| residue gain (V/V) | 1.992 to 2.008 | 1.99724 | 1.99706 | 1.99697 | 0.00497 | extracted |
| settling error at end of hold (mV) | <= 1 | 0.057 | 0.048 | 0.183 | 0.82 | extracted |
| THD, 2.4 Vpp at 2.03 MHz (dBc) | <= -62 | -68.0 | -68.9 | -68.2 | 6.0 | extracted |
| function at typical (LSB) | <= 2 | 0.39 | | | 1.61 | extracted |
| function (LSB) | <= 2 | 0.39 | 0.37 | 0.46 | 1.54 | extracted |
| Monte Carlo yield, 40 samples | >= 0.975 | | 1.0 (40 of 40) | | 0.025 | extracted |
| test-mode step error (%) | <= 0.5 | 0.257 | 0.260 | 0.329 | 0.171 | extracted |
| power (mW) | <= 1.0 | 0.372 | | | 0.628 | extracted |
| power, stretch (mW) | <= 0.6 | 0.372 | | | 0.228 | extracted |
| hold loop phase margin (deg) | >= 60 | 77.2 | 76.7 | 77.8 | 16.7 | extracted |
| CM loop phase margin (deg) | >= 45 | 76.7 | 72.2 | 79.5 | 27.2 | extracted |
| start-up (us) | <= 2 | 0.31 | 0.41 | 0.31 | 1.59 | extracted |
| model SNDR, -0.5 dBFS at 2.0 MHz (dB) | >= 54 at ss_cold | 60.19 | 60.32 | 59.78 | 6.32 | model |
| model SNDR, stretch (dB) | >= 57.5 | 60.19 | 60.32 | 59.78 | 2.28 | model |
| model against transistors, residue gain (pp) | <= 0.1 | 0.014 | 0.018 | 0.023 | 0.077 | model |
| controller bench, failed checks | 0 | 0 | | | | logic |
| controller reset test, unknown outputs | 0 | 0 | | | | logic |
| controller routing violations | 0 | 0 | | | | logic |
| controller slack at the slow corner (ns) | >= 0 | 0.996 | | | 0.996 | logic |
| controller slack at the fast corner (ns) | >= 0 | 0.248 | | | 0.248 | logic |

The rows of the project's own below come from the same run. They are not in the specification.

| row | limit | tt | ss_cold | ff_hot | margin | source |
|---|---|---|---|---|---|---|
| bias line farthest from its level when rst_n rises (mV) | <= 10 | 4.1 | 7.2 | 7.0 | 2.8 | extracted |
| supply and reference current in power-down, typical (uA) | <= 1 | 0.011 | | | 0.989 | extracted |
| supply and reference current in power-down (uA) | <= 5 | 0.011 | 0.0005 | 2.36 | 2.64 | extracted |
| wake, pd falling to the first valid residue (us) | <= 1 | 0.46 | 0.61 | 0.41 | 0.39 | extracted |
| hold frozen by a word set while asleep, against the steady residue (mV) | <= 1 | 0.15 | 0.15 | 0.33 | 0.67 | extracted |

The function row is the worst reconstruction error over a full-scale stair with points 10 mV
either side of each threshold. The test-mode row follows the sequence of section 3 with 10 pF
and 100 MOhm on each test pin. The start-up row is the time from 90 % of vdd until every residue
is within 1 mV of its settled value, with rst_n released 0.1 us after vdd reaches 90 % and the
controller's kit cells as transistors. The controller's rows have no transistor corner: its
bench and reset test run once in Icarus, and its flow judges slack with the kit's ss_100C_1v40
and ff_n40C_1v65 Liberty and a 5 % derate.

## 6. Monte Carlo and crossings

The Monte Carlo row runs 40 mismatch samples of the whole core at ss_cold. In every sample each
decision 30 mV either side of each threshold was right, and the residue stayed within 0.615 V of
zero at full scale and 40 mV either side of each threshold. The comparator bench alone, with 300
samples at ss_cold (`make comp-mc`, schematic), gives the thresholds below.

| comparator | mean (mV) | sigma (mV) | least, greatest (mV) | budget |
|---|---|---|---|---|
| 0 | +0.37 | 5.16 | -15.75, +15.25 | mean within +-5, sigma <= 7 |
| +VR/2 | -0.46 | 5.95 | -16.75, +15.25 | mean within +-5, sigma <= 7 |
| -VR/2 | +0.06 | 5.57 | -16.25, +20.25 | mean within +-5, sigma <= 7 |

The blocks were also run at five crossings of supply, temperature, process and passives that the
locked corners do not pair (`make crossings` on commit 306fd04, drawn OTA and array,
doc/crossings.md). The budgets of the plan missed there stand in `signoff/pending`. At 1.4 V and
85 C the OTA gives 59.1 dB (ff) and 60.2 dB (ss) of gain over +-0.3 V a side against 66 dB and
101.3 and 98.7 MHz of GBW against 110 MHz. On the schematic, residue gain and function were met
at those crossings (1.9969 and 1.9959, 0.21 and 0.31 LSB). On the extracted core, settling and
the test-mode step fail at 1.4 V and 85 C at ff, tt and ss. The +-VR/2 thresholds sit 6.25 mV
and 5.25 mV from ideal at two crossings against the 5 mV mean budget, far inside the 30 mV of
the Monte Carlo row.

## 7. Power

The power row is vdd I(vdd) + vrefp |I(vrefp)| + vrefn |I(vrefn)| + vdd ibias, averaged over the
conversions of a full-scale 2 MHz sine at tt. The first table splits it by source, from the same
run as section 5.

| source | power (mW) |
|---|---|
| vdd | 0.347 |
| vrefp | 0.009 |
| vrefn | 0.001 |
| ibias | 0.015 |
| total | 0.372 |

The second table gives the blocks that have a bench of their own, each from that bench alone.
The rest of the vdd power goes to the switch drivers, bootstrap circuits and decode, which were
not measured apart.

| block | power (mW) | corner | bench and netlist |
|---|---|---|---|
| OTA with bias and ibias | 0.272 | tt | ota_ac, extracted OTA (CI run of commit ed4532b, signoff/havris_ota.toml) |
| clock generator with its loads | 0.032 | tt | clkgen, schematic (doc/blocks.md) |
| comparator bank | 0.016 | ss_cold | comp, schematic (`signoff sim` on commit 0bf1af4) |

### 7.1 Power-down

The power-down bench (benches/powerdown.sp) starts the core in power-down with clk running,
averages the supply and reference currents over the last 100 ns of it, and then lets pd fall
and converts a DC input of +3/8 VR. A second run wakes with force_en, the input's own code,
freeze and tp_en already set, as a tester would have left the test word, with 10 pF and
100 MOhm on each test pin. The table gives its figures from the CI run of commit ed4532b.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| supply and reference current in power-down (uA) | 0.011 | 0.0005 | 2.36 |
| of which vdd (uA) | 0.011 | 0.0005 | 2.35 |
| ibias pin voltage in power-down, 10 uA into the pin (V) | 0.666 | 0.707 | 0.623 |
| wake, pd falling to the first valid residue (us) | 0.46 | 0.61 | 0.41 |
| first valid hold after the wake | 1st | 1st | 1st |
| frozen hold of the second run | 3rd | 3rd | 3rd |
| its residue 425 ns in, against the steady residue of the first run (mV) | 0.15 | 0.15 | 0.33 |

The wake time is set by the wake delay of havris_bias (0.29 to 0.47 us over the corners) and the
first hold after it, whose residue is already valid.

The kit's device models carry no gate leakage, so the power-down current is junction and
subthreshold leakage alone. The ibias pin keeps taking its current in power-down through its
input diode, at the diode's voltage given in the table, and that current is not in the supply
current. The test controller is not in the power-down bench, because
its kit cells triple the cost of a time point. With its clock stopped, as the core holds it in
power-down, it adds 0.9 nA at tt and 7.7 nA at ff_hot; with its clock running it would draw 3.1
and 4.0 uA (ctrl_idle bench, `signoff sim signoff/havris.toml ctrl_idle` at tt and ff_hot on
commit 1fd8fe2, its synthesised kit-cell netlist).

The pins behave as follows in power-down.

| pin | in power-down |
|---|---|
| vinp, vinn | sampling and comparator input switches open, gate load only |
| vrefp, vrefn | reference switches open, leakage only |
| ibias | input diode stays on; the pin sits at the diode's voltage and takes its current |
| clk | gate load only; the core's phases and the controller's clock are stopped |
| rst_n | resets the controller as usual |
| vop, von | parked on vrefp and vrefn by the OTA's reset preset |
| dout[2:0] | low: the comparators' decisions are cleared |
| ph_hold | low |
| tck, tdi, tcs, tdo | the test word is kept and can be shifted; its outputs act after the wake |
| tp_p, tp_n | test gates open, the pins float on the tester's load |

## 8. Layout

havris_ota and havris_capdac are drawn by layout/draw_core.py and pass DRC in KLayout and Magic
and LVS in their own configurations (signoff/havris_ota.toml and signoff/havris_capdac.toml).
The other cells are schematic.

| cell | size (um) | area (um2) | devices (LVS) |
|---|---|---|---|
| havris_ota | 293.9 x 89.6 | 26330 | 80 |
| havris_capdac | 392.8 x 111.9 | 43929 | 110 |

Each cell has two rows of devices facing one routing channel with one metal2 track a net. The
OTA's input pair is one diffusion, fingers A A B B B B A A, and the array's ten units sit in a
7 x 4 common-centroid grid inside a ring of 18 dummies.

![havris_ota](img/havris_ota.png)
![havris_capdac](img/havris_capdac.png)

## 9. System model

The model (havris/model.py) converts sample by sample. The first stage tracks the input with the
sampling switch's input-dependent delay, adds the sampled noise, decides K against the three
simulated thresholds, and solves the hold's charge balance

    VO + Vid(VO) / beta = G VIN - (s1 C_S + s2 C_H) / C_1 VR

where Vid(VO) is the OTA's simulated input for each output over +-5/8 VR, G the charge gain of the
array and s1, s2 the reference signs. The hold starts from zero, slews and then settles with one
pole until ph_hold falls, and the hold noise is added. An ideal back end of two 1.5-bit stages,
two 2.5-bit stages and a 3-bit flash with digital correction completes the 10-bit code, so every
error shown is the first stage's. G, C_S / C_1 and C_H / C_1 are the means of the two sides'; the
Monte Carlo below draws each side's units.

Its parameters come from the model bench itself at each corner (`python3 -m havris.model` as a
signoff command bench), which simulates the blocks through signoff's header and netlist, so the
OTA and the array are their extracted netlists. The OTA bench (benches/model/ota.sp) gives the DC
transfer over the swing, the GBW into 0.75 pF, the slew rate, the input capacitance and the
input-to-output coupling, and the input noise density. The array's capacitances are read from
its extracted netlist, at the MIM unit value that the OTA bench simulates. The switch bench
(benches/model/switch.sp) gives the sampling switch's on-resistance from 0.15 to 1.35 V. The
comparator bench gives the thresholds, and an 11-conversion run of the core
(benches/model/core_gain.sp, 3 warm-up conversions and two points in each segment) gives the hold
length and the transistors' residue gain. The table gives the parameters at each corner, from
`signoff sim signoff/havris.toml model --corner CORNER` on commit 51b0f95 of the model's branch
(circuits as on 460d900, whose core run had 17 conversions with nine warm-ups; folders
/tmp/model_tt, /tmp/model_ss and /tmp/model_ff_hot). Their SNDR figures equal those of the CI
run in section 5 to the digits shown.

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| feedback factor beta | 0.281 | 0.290 | 0.270 |
| charge gain G | 1.99885 | 1.99906 | 1.99859 |
| OTA gain at mid swing | 4326 | 3425 | 4253 |
| OTA gain at the redundancy edge, 0.375 V a side | 2006 | 931 | 1898 |
| OTA GBW into 0.75 pF (MHz) | 110.6 | 111.8 | 104.9 |
| hold loop time constant (ns) | 5.13 | 4.91 | 5.62 |
| differential slew rate (V/ns) | 0.080 | 0.076 | 0.083 |
| hold length (ns) | 49.97 | 49.87 | 49.98 |
| thresholds -VR/2, 0, +VR/2 (mV) | -600.25, +0.25, +600.25 | -599.75, +0.25, +599.75 | -601.75, -0.25, +601.75 |
| sampling network tracking delay (ps) | 23.8 to 23.9 | 27.7 to 27.8 | 21.5 to 21.6 |
| MIM unit (fF) | 102.25 | 117.05 | 88.60 |
| C_S + C_1 of a side, wiring included (fF) | 427.8 | 487.0 | 373.2 |
| summing node of a side, C_1 / beta (fF) | 762.9 | 839.7 | 692.0 |
| sampled noise, input-referred (uV rms, estimate) | 186 | 157 | 222 |
| hold noise at the residue (uV rms, estimate) | 406 | 366 | 459 |

ngspice has no periodic noise analysis and its devices are silent in transient, so both noise
figures are estimates. The sampled noise is kT frozen on the summing nodes: in bottom-plate
sampling the top-plate switch opens first, and each summing node keeps a charge of variance kT
times its whole capacitance (C_1 / beta: the units' top plates, their wiring and the OTA's input),
whatever the resistances that fed it, so the sampling switches' own noise is part of it. The two
sides' charges are independent and reach the input over C_S + C_1, so the estimate is
sqrt(2 k T C_node) / (C_S + C_1), from the capacitances that the model reads from the extracted
array, at the corner's temperature. It replaces the earlier estimate, .noise of one sampling
switch into 200 fF (124, 114 and 135 uV), which counted one side and one switch's network only.
The hold noise is from .noise: the OTA's input noise density from 1 kHz to 10 GHz, divided by beta
and filtered by one pole at beta times the GBW; the feedback network's own kT/C in hold and the
top-plate reset switch are left out. Together they give 275, 241 and 319 uV rms at the input
(238, 215 and 266 before), against 677 uV of 10-bit quantisation.

The model's figures at each corner are in section 5. With the sampled noise above the model
gives 60.19, 60.32 and 59.78 dB (60.34, 60.39 and 60.04 with the earlier estimate), against the
limit of 54 dB at ss_cold. Without noise the model gives 60.78, 60.74 and
60.51 dB at -0.5 dBFS, against 61.46 dB for an ideal 10-bit quantiser at that level. The static
gain error is -0.142, -0.151 and -0.160 %, and the worst settling error of the record is 0.008,
0.006 and 0.018 LSB. The model's residue gain on the transistors' stair points is 1.9970,
1.9969 and 1.9965 against 1.9973, 1.9972 and 1.9970 from the transistors.

The longer records are written to doc/model/records.md, with a CSV file for each record, by the
model's records command, which `make model-records` runs after the model bench at each corner.
Those in doc/model come from the parameters of the three runs of the table above (commit 51b0f95,
the mended sampled noise).

| record | tt | ss_cold | ff_hot |
|---|---|---|---|
| peak SNDR against level, -40 to 0 dBFS (dB) | 60.69 at 0 dBFS | 60.77 at 0 dBFS | 60.35 at 0 dBFS |
| lowest SNDR from 0.1 to 4.95 MHz at -0.5 dBFS (dB) | 60.16 | 60.24 | 59.74 |
| DNL, code density (LSB) | 0.360 | 0.360 | 0.453 |
| INL, code density (LSB) | 0.376 | 0.372 | 0.463 |
| missing codes | 0 | 0 | 0 |

### Mismatch Monte Carlo

The model's Monte Carlo (`python3 -m havris.model mc`, which `make model-mc` runs outside CI)
draws each of the ten MIM units of the array (C_S and C_1 two units a side, C_H one) with a
relative sigma of 0.0671 %, the kit's combined library's 0.47 % over the square root of the 7 x 7
um drawn area (the kit widens each side by 0.245 um at ss_cold's high C, which gives 0.065 %, so
the draws are about 3 % wide), and each comparator's offset at the sigmas of `make comp-mc` at ss_cold (5.57, 5.16 and
5.95 mV at -VR/2, 0 and +VR/2). Each side's drawn C_S, C_1 and C_H enter the hold's charge balance
beside the extracted wiring, so a unit error moves the steps as in the circuit: one C_H unit high
by e moves the outer steps by -128 e LSB and the middle one by +128 e in an array without wiring
(-123 e and +123 e with the wiring at ss_cold), one C_S unit high by e the middle step alone by
-128 e (-123 e). The constant residue offset that mismatch takes from the common modes is left
out. Each draw gives the model's main SNDR (-0.5 dBFS near 2 MHz, the same noise seed in
every draw) and the step error at each transition: the jump of the reconstructed input
(VO + K VR) / 2 across that comparator's threshold, for a noise-free DC input, in LSB of 10 bits
(positive leaves codes missing, negative repeats them); it is zero for an ideal stage and holds
the finite OTA gain and the wiring's ratio error besides the draw's mismatch.

The run of doc/model/mc_ss_cold.md: 1000 draws, seed 1, on the parameters of
`signoff sim signoff/havris.toml model --corner ss_cold --out /tmp/model_ss` (commit 51b0f95,
circuits as on 460d900). The spread is the standard deviation over the draws.

| figure at ss_cold | nominal | median | spread | worst |
|---|---|---|---|---|
| SNDR (dB) | 60.32 | 60.23 | 0.35 | 58.23 |
| step error at -VR/2 (LSB) | 0.370 | 0.363 | 0.146 | 0.837 |
| step error at 0 (LSB) | 0.594 | 0.603 | 0.216 | 1.355 |
| step error at +VR/2 (LSB) | 0.370 | 0.363 | 0.146 | 0.836 |
| largest step error of a draw (LSB) | 0.594 | 0.618 | 0.188 | 1.355 |

The middle step sets the spread: its ratio, 2 (C_S - C_H) / C_1, takes all five units of a side.
The nominal steps are positive because the OTA's finite gain and the wiring lower the stage's
gain (the static gain error above). Over the draws the SNDR follows the magnitude of the middle
step (correlation -0.88), and the lowest, 4.2 dB above the 54 dB limit, comes with the largest
middle steps (1.16 to 1.36 LSB in the five lowest draws). The comparator offsets stay within the
redundancy: 15 mV on every threshold moves the steps by 0.001 LSB and the SNDR by 0.01 dB, and
the SNDR's correlation with each offset's magnitude is within +-0.04.

## 10. Figures

The figures are drawn by tools/datasheet_plots.py (`make datasheet-plots`). The transistor
figures and the loop gain come from the CI run of commit cd73fea (signoff/havris.toml and
signoff/havris_ota.toml), the thresholds from the run of `make comp-mc` that section 6 gives, and
the model figure from the records of doc/model at that commit. They were drawn before the fast
bias start, the power-down mode, the top level's wire loads and the mended noise estimate of the
model, and have not been redrawn since, because `make datasheet-plots` needs a run of `make
comp-mc` on the same cells, which was not made. Section 5 gives the present figures.

![residue transfer](img/residue_transfer.png)

Residue transfer of the extracted core at each corner from the residue bench, with the error
against the ideal 2 VIN - K VR.

![spectrum](img/spectrum.png)

Spectrum of the reconstructed input (VO + K VR) / 2 at tt from the thd bench, 64 coherent samples
of a 2.4 Vpp sine at 2.03 MHz.

![loop gain](img/loop_gain.png)

Open-loop gain and phase of the drawn havris_ota with havris_bias, 0.75 pF a side. The hold loop
closes at beta times this gain.

![thresholds](img/thresholds.png)

Comparator thresholds of 300 mismatch samples at ss_cold (schematic).

![Monte Carlo residue](img/mc_residue.png)

Residue at plus and minus full scale in the 40 samples of the Monte Carlo row.

![model SNDR](img/model_sndr.png)

Model SNDR against input level at each corner.
