# Stability bench: hold and CM loops over the swing

## 1. Method

The stability bench runs the stage (bias, OTA, capacitor array, load and the two test gates with
their tester load) through one transient that walks through the levels of Section 2 with code
101: four conversions for the pins case, three at mid-scale and two at each other level. Each
case takes the floating nodes (summing nodes, CMFB node, boosted switch gates) at one instant of
that transient, pins them through 100 Mohm and measures the loops with Tian probes at that
operating point. The operating point is solved with the DC loops closed and then measured through
10 Gohm of residual DC feedback (`stability-operating-point.md`). A case whose operating point
lies more than 10 mV from the transient in output common mode, residue or either summing node
voids the run.

The first segment has the test gates closed from the start, and its fourth hold is frozen for
1 us before the pins case is read (`stability-frozen-hold.md`). The refresh case is read 22 ns
into the last mid-scale conversion, with ph_x high, ph_h low and the sampling switches closed.

## 2. Cases

The cases and the figures that each one prints are listed below. Residues are differential.

| case | state | residue (V) | instant | figures |
|---|---|---|---|---|
| pins | frozen hold, test gates on | +0.6 | end of the 1 us freeze | hold_pm_pins_deg, cm_pm_pins_deg |
| mid | hold | 0 | end of hold | hold_pm_mid_deg, cm_pm_mid_deg |
| refresh | refresh (outputs shorted) | | 22 ns into the conversion | cm_pm_refresh_deg |
| top | hold | +0.6 | end of hold | hold_pm_top_deg, cm_pm_top_deg |
| edge_top | hold | +0.75 | end of hold | hold_pm_edge_top_deg, cm_pm_edge_top_deg |
| bottom | hold | -0.6 | end of hold | hold_pm_bottom_deg, cm_pm_bottom_deg |
| edge_bottom | hold | -0.75 | end of hold | hold_pm_edge_bottom_deg, cm_pm_edge_bottom_deg |

Each case also prints its crossover (hold_fu_CASE_mhz, cm_fu_CASE_mhz), its residue and its
operating-point error (op_mismatch_CASE_mv). The row figures hold_pm_deg and cm_pm_deg are the
least margin over the cases.

## 3. Results

The table gives each margin in degrees with its crossover in MHz, from
`signoff sim signoff/havris.toml stability --corner CORNER` on the schematic.

| case | hold tt | hold ss_cold | hold ff_hot | CM tt | CM ss_cold | CM ff_hot |
|---|---|---|---|---|---|---|
| mid | 75.28 at 41.9 | 74.79 at 43.1 | 75.86 at 38.9 | 90.99 at 4.47 | 87.93 at 5.84 | 92.86 at 3.22 |
| top | 75.48 at 41.4 | 75.00 at 42.6 | 76.07 at 38.5 | 90.84 at 4.34 | 88.01 at 5.62 | 92.65 at 3.12 |
| edge_top | 75.94 at 40.4 | 75.56 at 41.5 | 76.50 at 37.5 | 90.50 at 4.04 | 88.12 at 5.15 | 92.31 at 2.90 |
| bottom | 75.48 at 41.4 | 75.00 at 42.6 | 76.08 at 38.4 | 90.84 at 4.34 | 88.03 at 5.62 | 92.64 at 3.11 |
| edge_bottom | 75.94 at 40.4 | 75.55 at 41.5 | 76.53 at 37.4 | 90.51 at 4.03 | 88.16 at 5.15 | 92.33 at 2.87 |
| pins | 94.35 at 3.32 | 94.71 at 3.55 | 114.39 at 3.33 | 93.66 at 0.42 | 93.65 at 0.56 | 96.30 at 0.29 |
| refresh | | | | 69.72 at 17.3 | 64.44 at 20.4 | 73.58 at 13.3 |
| row (least) | 75.28 | 74.79 | 75.86 | 69.72 | 64.44 | 73.58 |

The hold loop has its least margin at mid-scale at every corner. Toward the ends of the swing its
crossover falls, so the margin rises by up to 0.8 deg at the redundancy edge. The CM loop is weakest in refresh, where the refresh capacitors raise its
coupling and its crossover about fourfold. The test-pin load lowers the hold crossover to
3.3 MHz and leaves more margin. The largest operating-point error was 0.96 mV (ff_hot, refresh).

## 4. Cost

The run at each corner took the CPU time below (one thread, signoff included). The bench it
replaced, one case at one level, took 64 s at tt.

| corner | CPU time (s) |
|---|---|
| tt | 35 to 36 |
| ss_cold | 35 |
| ff_hot | 28 |

The transient caps its step at 1 ns. With a 0.25 ns cap every margin at ss_cold moved by less
than 0.01 deg.

## 5. Bias errors

Of the mis-sized devices in havris_bias tried, none lowered the hold margin by more than 3.7 deg
or the CM margin by more than 4.3 deg while the run could still be measured, so no such slip
fails either row. The table gives the row figures at ss_cold for each change.

| change in havris_bias | hold_pm_deg | cm_pm_deg | remark |
|---|---|---|---|
| none | 74.79 | 64.44 | |
| xb1 w = 2 (four times the current) | 80.71 | 60.20 | |
| xb1 w = 0.8 (about nine times) | | | no CM crossover at the swing ends or with the pins, not measured at any corner |
| xb2 w = 0.5 (a quarter of the OTA current) | 75.59 | 74.45 | voided, operating point 11.4 mV from the transient |
| xb5 w = 1 | 80.80 | 79.85 | |
| xb5 w = 1.5 | 75.09 | 66.62 | |
| xb5 w = 2.5 | 75.28 | 70.02 | |
| xb5 w = 3 | | | voided, no CM crossover and operating point 670 mV from the transient |
| xb6 w = 0.5 | 89.59 | 96.87 | voided, operating point 14.2 mV from the transient |
| xb6 w = 8 | 75.67 | 67.49 | |
| xb9 w = 1.9 | 74.28 | 71.04 | |
| xb9 w = 76 | 75.43 | 62.17 | |
| xb11 w = 5 | 71.18 | 73.20 | |

The planted fault of havris_bias (`tests/faults/bias_input_diode_width.patch`, xb1 at 0.8 um) is
therefore aimed at the power row, which it fails at tt with 2.39 mW against 0.336 mW without it.
