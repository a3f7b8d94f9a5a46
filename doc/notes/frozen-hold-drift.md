# Frozen hold: drift and read window at ff_hot

## 1. Bench

In a frozen hold the summing nodes and the CMFB node float, and the boosted gates of the flip
switches and the test gates hold their drive only by the charge on their boost capacitors. The
frozen_drift bench (benches/blocks/frozen_drift.sp) runs the whole core, with the extracted OTA and
capacitor array, under the tester's conditions: test gates closed 1 ns into reset, 10 pF and
100 Mohm on each test pin, 0.5 pF on each output and a DC input of +0.9 VR differential (residue
about +0.36 V). Six conversions run before the seventh hold is frozen. The freeze is asserted
through 50 ohm 38 ns into that hold, and clk keeps running. Every run below used this deck and the
cells as committed in 0bf1af4.

The rates are taken over 40 clk periods from 2.05 to 4.05 us after the frozen hold starts. Each
signal is averaged over every whole clk period. The frozen output common mode is still settling
there, with a time constant of about 0.54 us, so a straight line would read its tail as a drift of
about 0.93 V/ms. Every signal is therefore fitted with a line plus the exponential of the output
CM, whose time constant is fitted first. The gate figures are Vgs, the gate less the output on its
side.

## 2. Drift rates

The table gives the rates at ff_hot without mismatch and for mismatch samples 1 to 6 (seeds 1 to
6). Positive rates rise.

| figure | nominal | 1 | 2 | 3 | 4 | 5 | 6 | worst |
|---|---|---|---|---|---|---|---|---|
| differential output (mV/ms) | -0.043 | -0.200 | -2.690 | 1.859 | 1.511 | 2.368 | 4.691 | 4.691 |
| output common mode (mV/ms) | -3.52 | -2.86 | -3.57 | 0.67 | -3.52 | -1.53 | -4.51 | -4.51 |
| summing-node difference (mV/ms) | -0.0042 | -0.0044 | -0.0036 | -0.0104 | -0.0045 | -0.0057 | -0.0046 | -0.0104 |
| summing-node mean (mV/ms) | 6.00 | 6.04 | 5.55 | 5.95 | 5.45 | 6.06 | 7.22 | 7.22 |
| CMFB node (mV/ms) | 0.028 | 0.068 | 0.030 | 0.384 | 0.032 | 0.181 | -0.017 | 0.384 |
| flip switch Vgs, P and N (V/ms) | -0.327, -0.376 | -0.326, -0.369 | -0.329, -0.381 | -0.300, -0.348 | -0.328, -0.380 | -0.316, -0.360 | -0.339, -0.390 | -0.390 |
| test gate Vgs, P and N (V/ms) | -0.124, -0.114 | -0.125, -0.107 | -0.124, -0.111 | -0.129, -0.111 | -0.133, -0.115 | -0.114, -0.117 | -0.117, -0.115 | -0.133 |
| settling tail of the output CM (ns) | 535 | 574 | 530 | 669 | 526 | 622 | 462 | 669 |
| output common mode, end of window (V) | 0.904 | 0.909 | 0.904 | 0.942 | 0.905 | 0.918 | 0.879 | 0.942 |

The loop holds the summing-node difference, so the residue drift appears at the outputs and not
between the summing nodes. The test pins follow the outputs within 1 uV/ms. At the end of the
window the summing nodes sit at 1.30 to 1.32 V and the CMFB node at 0.67 to 0.71 V. The flip switches keep 1.04 to 1.09 V
of Vgs and the test gates 1.42 to 1.44 V.

## 3. Read window

The test-mode row allows each forced-code step 0.5 % of VR (6.0 mV). The testmode bench's worst
step error over tt, ss_cold and ff_hot is 0.321 % (3.85 mV), which leaves a margin of 2.15 mV. The
two reads of a step fall in separate frozen holds, whose drifts can have either sign, so the
window set by the residue is 2.15 mV / (2 |rate|). The output common mode may move 50 mV within
the OTA's headroom, and a boosted gate may lose 0.1 V. The read window is the shortest of the
three, counted from the read.

| window (us) | nominal | 1 | 2 | 3 | 4 | 5 | 6 | worst |
|---|---|---|---|---|---|---|---|---|
| differential drift | 24885 | 5373 | 399 | 578 | 711 | 454 | 229 | 229 |
| common-mode drift | 14199 | 17467 | 14008 | 75128 | 14212 | 32630 | 11075 | 11075 |
| gate droop | 266 | 271 | 263 | 287 | 263 | 278 | 256 | 256 |
| read window | 266 | 271 | 263 | 287 | 263 | 278 | 229 | 229 |

The read window at ff_hot with mismatch is 0.23 ms, shorter than 1 ms, so the stage does not
support a 1 ms read. Without mismatch the droop of the flip switches' boosted gates sets it at
0.27 ms. With mismatch the residue drifts by up to 4.7 mV/ms, and that alone ends the window after
0.23 to 0.71 ms in five of the six samples.

The gate rates are those of the first 4 us of the hold. The droop slows as the boost charge
drains: a switch cell held on alone for 1 ms at ff_hot lost 0.069 to 0.083 V (Bootstrapped gate
droop in a frozen hold, section 3), well below 0.33 V. The gate window is therefore a lower bound,
but it is the only figure that this bench can support.

## 4. Numerical check

Every run uses gear integration with KLU, reltol = 1e-4 and a time step of at most 0.5 ns. A run at
ff_hot without mismatch with both cut four times (`--at tighten=4`) gave the same rates within
0.3 % for the differential output, 0.15 % for the output common mode and 0.4 % for the gates, and
the same settling tail within 0.002 %. Both were evaluated from the waveform files of the two runs
by the same fit, whose figures differ from the bench's own by at most 0.004 mV/ms.

| figure | reltol 1e-4, 0.5 ns | reltol 2.5e-5, 0.125 ns |
|---|---|---|
| differential output (mV/ms) | -0.0432 | -0.0430 |
| output common mode (mV/ms) | -3.525 | -3.520 |
| summing-node mean (mV/ms) | 6.000 | 5.995 |
| flip switch Vgs, P and N (V/ms) | -0.327, -0.376 | -0.328, -0.376 |
| test gate Vgs, P and N (V/ms) | -0.124, -0.114 | -0.124, -0.114 |
| CPU time (s) | 521 | 1094 |

## 5. Proposed change

The boosted gates of the switches that stay on in a frozen hold (the two flip switches and the two
test gates) should be refreshed from clk while the freeze is asserted, as the architecture allows
for this case. A small charge pump on each boost node, driven by a clock-generator phase that keeps
running in a frozen hold, would top the node up to vdd above the switch level every few cycles.
That holds the flip switches' Vgs and removes the gate droop from the window. The residue drift
with mismatch also falls short of 1 ms, so this bench must be run again after the change. If the
residue still drifts by a few mV/ms, the source of the imbalance on the C_1 bottom plates has to be
found and matched; the flip switches' junctions and gate charge are the first candidates. Until then, a tester must
finish each read within 0.2 ms of the freeze.
