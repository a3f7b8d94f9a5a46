# Havris block results

## 1. Method

The figures of sections 2 to 4 come from one run of `make blocks` on commit 3e6c46b, which runs
ota_ac, ota_op, bsw_track, bsw_stress, capdac_ron, decode, comp and clkgen at tt, ss_cold and
ff_hot with `signoff sim signoff/havris.toml BENCH --corner CORNER`, one run at a time.
havris_ota and havris_capdac are simulated as extracted from their layouts, wiring capacitance
included, so ota_ac and ota_op see the drawn OTA and capdac_ron and decode the drawn array. The
other cells are schematics. The run ended without error after 18 min 38 s of wall time and
15.9 min of CPU time, on 8 cores shared with other simulations (a one-minute load average of
about 6.7, this run included). These runs are outside CI. The mismatch runs of the comparator
and the on-resistances of bsw_ron are separate runs, named where they are given.

The wall time of each run, one ngspice thread, is given in the table below in seconds.

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| ota_ac | 3 | 3 | 3 |
| ota_op | 2 | 3 | 2 |
| bsw_track | 6 | 7 | 6 |
| bsw_stress | 12 | 11 | 12 |
| capdac_ron | 24 | 25 | 27 |
| decode | 84 | 82 | 68 |
| comp | 113 | 130 | 111 |
| clkgen | 95 | 97 | 82 |

The extracted netlist renumbers the devices and splits them into fingers, so no bench reads a
device by its schematic name. ota_op takes each device's Vdsat from a replica of one drawn finger
whose terminals follow the OTA's nodes through unity-gain controlled sources, and its Vds from
the nodes. The replica currents, times the finger counts, balance at every node of the OTA within
2e-6 % at tt and ss_cold and 1e-4 % at ff_hot, so the replicas carry the drawn devices' currents.
The bench fails above 0.5 %. Run with `--schematic`, where each device is one piece, it stops on
that check (5.5 % at ss_cold). Commit 306fd04 added the check, and ota_op on it repeats the
figures below exactly.

## 2. OTA and bias (ota_ac, ota_op)

The table gives the open-loop figures of the drawn havris_ota with the schematic havris_bias. The
headroom is the least Vds - Vdsat of any OTA device with the outputs at 0.75 +- 0.375 V, and the
device that has it.

| figure | tt | ss_cold | ff_hot | budget |
|---|---|---|---|---|
| A0 at mid swing (dB) | 72.7 | 70.7 | 72.6 | |
| A0, each output at 0.75 +- 0.3 V (dB) | 70.3 | 67.3 | 70.1 | >= 66 |
| GBW into 0.75 pF (MHz) | 110.6 | 111.8 | 104.9, not met | >= 110 |
| CM loop phase margin (deg) | 81.7 | 79.7 | 83.0 | >= 50 |
| power, OTA, bias and ibias (mW) | 0.273 | 0.243 | 0.301 | <= 0.40 |
| least Vds - Vdsat over the swing (V) | 0.086 (m3, m4) | 0.0499 (m5, m6), not met | 0.060 (m7, m8) | >= 0.050 |

On the schematic, with the CMFB switches at w = 1 (w = 2 now), the same benches gave 120.1,
121.1 and 113.9 MHz of GBW and 0.085, 0.052 and 0.059 V of headroom. Each drawn output carries
about 105 fF of wiring (section 5), which takes the GBW below its budget at ff_hot.

The headroom at ss_cold is that of the P cascode on the high output (m5 with outp at 1.125 V, m6
mirrored), 0.07 mV short of its budget. The drawn devices lose about 1.2 mV of it by their
geometry alone: at the same voltages six 20 um fingers of the cascode carry 3.8 % more current
than one 120 um device and need 1.2 mV more Vdsat, and ten 23 um fingers of the P source 3.4 %
more and 1.1 mV. The other 0.6 mV comes from the drawn operating point, since the ota_op bench
of commit 460d900, run with `--schematic` on the same cells, gives 0.0518 V. This miss has not
been mended. The headroom table at ss_cold in `doc/notes/ota-headroom.md` is that of the
schematic.

## 3. Switches (bsw_ron, bsw_track, bsw_stress, capdac_ron)

The switch widths in use are w = 10 (sampling), w = 4 (flip, output short, comparator inputs)
and w = 2 (CMFB, test gates). On-resistances are in `doc/notes/bsw-ron.md`. The reference switch
time constant is that of the drawn array; the bootstrapped switches of bsw_track and bsw_stress
are schematics.

| figure | tt | ss_cold | ff_hot | budget |
|---|---|---|---|---|
| sampling switch tracking THD, 2.4 Vpp at 2 MHz into 200 fF (dBc) | -130.4 | -129.3 | -133.5 | <= -72 |
| worst reference switch Ron x C (ns) | 0.374 | 0.445 | 0.363 | <= 0.5 |
| main switch Vgb while off, full-scale input (V) | 1.737 | 1.457 | 1.720 | <= 1.8 |
| main switch Vgb while off, input at the absolute maximum 1.42 V (V) | 1.768 | 1.481 | 1.733 | <= 1.8 |
| decode errors over all codes and force states | 0 | 0 | 0 | 0 |
| C_H switch overlap (ns) | 0 | 0 | 0 | 0 |

The schematic array gave 0.214, 0.298 and 0.156 ns, and section 5 explains the rise. The first
runs of the benches gave -131.8, -131.7 and -135.2 dBc of tracking THD and 1.48, 1.52 and 1.62 V
of full-scale Vgb. havris_bsw and the two decks have not changed since, apart from the over-range
level, and the cause of the difference was not traced. The integration method alone does not
explain it: a copy of bsw_stress and bsw_track with `.options method=trap trtol=1` added gives
1.693 V of full-scale Vgb and -130.4 dBc at tt on commit 306fd04. The same copy reads 1.701 V
for the 1.42 V case, against 1.768 V with gear, so the peak Vgb depends on the integration by
about 70 mV. `make ron` on commit 306fd04 gives 124, 302 and 619 Ohm for the w = 10, 4 and 2
switches at 1.2 V and ss_cold, against 126, 304 and 617 Ohm in the note, and the reference
switches as in the note.

The tracking bench holds the switch on, so it leaves out charge injection and the sampling
instant. An earlier over-range case at 1.45 V read 1.815 V at tt and 1.818 V at ss_cold, over
the limit, so the absolute maximum input is rated at 1.42 V a pin (0.07 V above full scale). The
bench's over-range case sweeps 0.1 to 1.42 V at the smallest width (w = 2, the highest boost
ratio). In that bench, a lone cell whose output follows its input, every other oxide pair of
the main switch stays below 1.72 V (Vgs 1.67 V, Vgd 1.71 V at ss_cold). At ss_cold the figure
fell from 1.818 V to 1.481 V for 30 mV less input, so it is steep near the rating, which keeps
32 mV of margin at tt. In the running core at vdd 1.6 V the test gates, the gate-discharge
cascodes and the enable complements of the switches exceed 1.8 V (the datasheet, section 4).

## 4. Comparator and clock generator (comp, clkgen)

The comparator bench gives each comparator its own input switches, as the core now does.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| thresholds 0, +VR/2, -VR/2 from ideal (mV) | 0.25, 0.25, -0.25 | 0.25, -0.25, 0.25 | -0.25, 1.75, -1.75 |
| decision time from the strobe (ns) | 0.85 | 1.35 | 0.60 |
| least non-overlap gap (ns) | 0.678 | 0.933 | 0.490 |
| largest non-overlap gap (ns) | 0.906 | 1.419 | 0.646 |
| ph_hold lead on the end of hold (ns) | 5.09 | 8.32 | 3.64 |
| clock generator power with its loads (mW) | 0.032 | 0.027 | 0.038 |

The earlier runs gave 1.36 ns of decision time at ss_cold, gaps of 0.680, 0.932 and 0.495 ns
and 0.916, 1.419 and 0.664 ns, and the same thresholds, leads and power. In an earlier run at ff,
1.6 V, -20 C (`--at temp=-20`) the ph_hold lead was 2.94 ns and the least gap 0.499 ns.
A 40-sample mismatch run of the comparator bench at ss_cold (`--samples 40`) gave threshold
sigmas of 4.8, 6.7 and 4.6 mV with means within 1 mV.

The table gives the thresholds of a 300-sample mismatch run of the comparator bench at ss_cold,
made with `make comp-mc` (`signoff sim signoff/havris.toml comp --corner ss_cold --samples
300`, seeds 1 to 300) on three cores. Each threshold is found to within 0.25 mV. The run used
the cells of commit b5d2489 with the simulator options `klu method=gear` (the comp deck adds
`option trtol=1`), and took 21,650 s of CPU time, 72 s a sample, over 2.1 hours.

| comparator | mean (mV) | sigma (mV) | least, greatest (mV) | budget |
|---|---|---|---|---|
| 0 | +0.37 | 5.16 | -15.75, +15.25 | mean within +-5, sigma <= 7 |
| +VR/2 | -0.46 | 5.95 | -16.75, +15.25 | mean within +-5, sigma <= 7 |
| -VR/2 | +0.06 | 5.57 | -16.25, +20.25 | mean within +-5, sigma <= 7 |

No sample lies beyond 30 mV. The sigma of a 300-sample estimate is known to about 4 %, and that
of a 40-sample one to about 11 %, so the 40-sample figures of the comp bench agree with these.
The 40-sample figures of the whole core (5.5, 6.5 and 7.3 mV) come from another bench and
netlist, and the -VR/2 one lies 31 % above this run's.

The mismatch draws follow the order of the devices in the flattened deck, so a sample does not
repeat once a cell ahead of the comparators gains a device. With the clock generator of commit
f0c0f27, which adds devices for the first hold after reset and leaves the comparators and their
input switches unchanged, sample 1 reads +3.75, -20.25 and +3.25 mV in place of -1.75, -10.25
and +7.25 mV. One unconnected device added to the clock generator of this run also changed
sample 1, to +8.25, -0.75 and +4.75 mV.

## 5. Drawn cells (make layout)

layout/draw_core.py draws havris_ota and havris_capdac from layers with klayout.db; `make
layout` writes their GDS into build/gds, and `make layout-png` the pictures in doc/img. Each cell
is two rows of devices facing one routing channel: NMOS, substrate taps and most MIMs below,
PMOS in their n-wells above. Every net gets one metal2 track, in an order the script gives;
lower-row pins reach it on metal1, upper-row pins on metal3, so no two pins can cross. Devices
are drawn finger by finger from diffusion, poly, contacts and implants (layout/devices.py), with a
tap wherever a diffusion would lie more than 11 um from one. The bootstrapped switches inside the
two cells are drawn at their sizes, from the fixed-size copies of havris_bsw that
tools/bsw_cells.py writes (cells/havris_bsw2, 4 and 10.spice); the comparator bank's and test
gates' switches stay schematic.

- **havris_ota.** The input pair is one diffusion of eight fingers of 12 um, A A B B B B A A on a
  shared tail, with poly dummies at both ends. The folding sources and their CMFB share are
  interleaved A B on a shared vdd source, and the cascodes stand in chunks A B B A about the
  middle. The output short and the two CMFB output switches are columns of their own.
- **havris_capdac.** The ten 7 x 7 um units sit on a 10 um pitch in a grid of 7 by 4 whose
  outer ring is 18 dummies on one vss plate, each dummy's top plate tied to it. The row nearer
  the channel holds the P side (S a, 1 a, H, 1 b, S b) and the row behind it the N side in the
  same order, so C_S and C_1 of each side share the centre of their row, C_H sits on the axis,
  and N mirrors P. Bottom plates leave on metal2 under the array; each row's top plates share a
  metal4 strap. The P side's switches stand left of the array, the N side's right of it in
  mirror order.

The table gives the figures of `signoff run signoff/havris_ota.toml` and `signoff run
signoff/havris_capdac.toml` on commit 1ca065b. DRC is the kit's KLayout deck and Magic's full
rules; LVS is netgen against the cells' schematics; the rows run on Magic's extracted netlist,
the OTA with the schematic havris_bias and the array with the schematic havris_decode, which stay
schematic in the core too.

| figure | havris_ota | havris_capdac |
|---|---|---|
| size (um) | 293.9 x 89.6 | 392.8 x 111.9 |
| area (um2) | 26330 | 43929 |
| DRC errors, KLayout and Magic | 0 | 0 |
| LVS | 80 devices and 19 ports match | 110 devices and 22 ports match |
| extracted wiring capacitance (fF) | 1479 | 1276 |

Each drawn cell has one row of its own, the project's and not locked, at every corner.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ota_gain_swing: OTA gain, lower swing end (dB) | >= 66 | 70.30 | 67.30 | 70.13 |
| capdac_tau: largest reference switch time constant (ns) | <= 0.5 | 0.374 | 0.445 | 0.359 |

The same runs print the OTA's GBW into 0.75 pF as 110.6, 111.8 and 104.9 MHz (budget 110 MHz;
the schematic gave 120.1, 121.1 and 113.9) and the array's worst time constant against 0.214,
0.298 and 0.156 ns on the schematic: the drawn outputs carry about 105 fF of wiring each, and the
bottom plates 50 to 70 fF. A planted fault in a copy of the script
(tests/faults/capdac_strap_short.patch) shorts the two summing nodes, and LVS refuses it. The
failures of the first cuts, with their fixes, are in doc/notes/layout-first-cut.md.
