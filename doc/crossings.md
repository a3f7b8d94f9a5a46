# Havris blocks at the crossings of supply, temperature and process

The locked corners pair the slow process with 1.4 V, -20 C and high resistors and capacitors,
and the fast process with 1.6 V, 85 C and low resistors and capacitors. The specification's
ranges also allow the other pairings, so each block's shortest bench was run once at five
crossings, outside CI, with havris_ota and havris_capdac extracted from their layouts and the
other cells schematic. The OTA misses its gain, GBW and headroom budgets at 1.4 V and 85 C, its
GBW budget also at ff, 1.6 V, 85 C with high resistors and capacitors, and its headroom budget by
0.07 mV at ss, 1.4 V, -20 C with low ones. There the longest reference switch time constant of the
array is also 3 ps over its budget. The +VR/2 and -VR/2 comparators miss their 5 mV mean budget
at ss, 1.4 V, 85 C and at ff, 1.6 V, -20 C. Every other block figure is met. Of the
specification's rows, settling and the test-mode step fail at 1.4 V and 85 C at ff, tt and ss
on the extracted core (section 8).

## 1. Crossings

The crossings are [[corner]] entries of benches/crossings.toml, which includes
signoff/havris.toml and so runs the same benches with the same parameters (vrefp 1.35 V, vrefn
0.15 V, vicm 0.75 V, ibias 10 uA, fclk 20 MHz, cload 0.5 pF). The file lies outside signoff/, so
CI does not sign it off.

| name | process | vdd (V) | temp (C) | resistors and capacitors |
|---|---|---|---|---|
| ff_hot_1v4 | ff | 1.4 | 85 | typical |
| ss_hot_1v4 | ss | 1.4 | 85 | typical |
| ff_cold_1v6 | ff | 1.6 | -20 | typical |
| ss_cold_low_rc | ss | 1.4 | -20 | low |
| ff_hot_high_rc | ff | 1.6 | 85 | high |

## 2. Method

Every figure below comes from one run of

```
make crossings CROSSING_CORES=2
```

which calls `signoff sim -j 2 benches/crossings.toml BENCH --corner CROSSINGS` for ota_ac,
ota_op, bsw_ron, capdac_ron, comp, clkgen and decode in turn, and keeps going past a failed
bench. The cells and benches were those of commit 306fd04, and every bench ran to its figures.
As with the locked corners, ota_op takes each Vdsat from replicas of the drawn fingers (Havris
block results, section 1); their currents balanced within 0.013 % at every crossing. The
simulator options were those of [spice] in signoff/havris.toml, `klu method=gear`, and the comp
deck adds `option trtol=1` of its own. The comp bench releases reset at 12.5 ns and starts its
clock at 14 ns, so that the input switches have precharged before the first sample. An earlier
run of the comp bench that started its clock at 4 ns, with the clock generator as it was before
the first hold after reset was removed, gave the same thresholds at every crossing.

The table below gives the time of each bench over its five crossings, as the sum of the wall
times of its runs. Each run is one ngspice thread, and two ran at a time. The 8 cores were shared
with other simulations (a one-minute load average of about 6.9, this run included). The earlier
run on the schematic (commit e6b9201) took 388 s of wall time. comp and clkgen, which hold no
drawn cell, took 2.2 times as long this time, and that was not separated from the load.

| bench | time (s) |
|---|---|
| ota_ac | 16 |
| ota_op | 14 |
| bsw_ron | 9 |
| capdac_ron | 118 |
| comp | 560 |
| clkgen | 465 |
| decode | 309 |
| whole target, CPU time with signoff itself | 1378 (919 s wall) |

## 3. OTA and bias (ota_ac, ota_op)

The table gives the open-loop figures of the drawn havris_ota with the schematic havris_bias. The
headroom is the least Vds - Vdsat of any OTA device with the outputs at 0.75 +- 0.375 V, and the
device that has it.

| figure | budget | ff_hot_1v4 | ss_hot_1v4 | ff_cold_1v6 | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|---|
| A0 at mid swing (dB) | | 70.8 | 71.4 | 72.9 | 70.7 | 72.6 |
| A0, each output at 0.75 +- 0.3 V (dB) | >= 66 | 59.1, not met | 60.2, not met | 71.7 | 67.3 | 70.1 |
| GBW into 0.75 pF (MHz) | >= 110 | 101.3, not met | 98.7, not met | 122.3 | 113.2 | 103.5, not met |
| CM loop phase margin (deg) | >= 50 | 82.7 | 82.3 | 81.1 | 80.2 | 82.6 |
| power, OTA, bias and ibias (mW) | <= 0.40 | 0.257 | 0.257 | 0.288 | 0.243 | 0.301 |
| least Vds - Vdsat (V) | >= 0.050 | -0.040 (m5, m6), not met | -0.033 (m5, m6), not met | 0.079 (m9, m10) | 0.0499 (m5, m6), not met | 0.060 (m7, m8) |

On the schematic (cells of commit e6b9201) the GBW was 109.8, 106.9, 132.7, 122.5 and 112.0 MHz
and the headroom -0.038, -0.031, 0.079, 0.052 and 0.059 V. The drawn outputs carry about 105 fF
of wiring each, which costs about 8 % of GBW and takes ff_hot_high_rc below its budget too. The
headroom at ss_cold_low_rc equals that of the locked ss_cold corner, where the drawn OTA has
1.8 mV less than the schematic (Havris block results, section 2).

At ss_hot_1v4 the N cascode of the low output (m7 or m8) also misses, with 0.040 V. At 1.4 V and
85 C the folding source and the P cascode share 0.275 V at the high output, which their Vdsat of
about 0.11 V each at 85 C does not leave room for, and the vbcp bias gives the folding source
0.052 V more of it than at -20 C. The cascode then runs in triode at the end of the swing, and
0.3 V from the common mode the gain is already 11 dB below its mid-swing value. The GBW falls
with temperature because the input pair runs in weak inversion at a fixed current. The analysis
is in "OTA: gain, GBW and headroom missed at 1.4 V and 85 C"
(doc/notes/crossings-ota-hot-low-supply.md).

## 4. Switches and capacitor array (bsw_ron, capdac_ron)

The table gives the largest on-resistance of each bootstrapped switch width over 0.3 to 1.2 V,
the on-resistance of the reference and reset switches at their own levels, and the longest
reference switch time constant of the capacitor array. Every bootstrapped switch has its largest
resistance at 1.2 V. The reference switches have no budget of their own, since their time
constant is the figure that counts.

| figure | budget | ff_hot_1v4 | ss_hot_1v4 | ff_cold_1v6 | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|---|
| flip switch, w = 4 (Ohm) | <= 2000 | 318 | 438 | 188 | 323 | 256 |
| sampling switch, w = 10 (Ohm) | | 145 | 188 | 79 | 135 | 115 |
| CMFB and test switch, w = 2 (Ohm) | | 631 | 886 | 374 | 658 | 511 |
| C_S switch to vrefp (Ohm) | | 742 | 953 | 859 | 1092 | 770 |
| C_S switch to vrefn (Ohm) | | 673 | 898 | 397 | 692 | 534 |
| C_H switch to vrefp (Ohm) | | 1533 | 1978 | 1777 | 2284 | 1591 |
| C_H switch to vrefn (Ohm) | | 1412 | 2011 | 817 | 1538 | 1105 |
| top-plate reset (Ohm) | | 554 | 708 | 642 | 813 | 575 |
| worst reference switch Ron x C (ns) | <= 0.5 | 0.396 | 0.461 | 0.322 | 0.503, not met | 0.339 |

The switch resistances equal those of the earlier run on the schematic, since bsw_ron holds no
drawn cell. The time constants are those of the drawn array, whose bottom plates carry 50 to
70 fF of wiring, and the schematic array gave 0.171, 0.227, 0.202, 0.227 and 0.202 ns. At every
crossing the longest is that of the N
side's C_H bottom plate rising to vrefp through its PMOS at the start of ph_x, and at
ss_cold_low_rc that rise is not a single exponential. In a copy of the bench that saves the
waveforms it reaches 1.337 V 2 ns after the edge, falls back to 1.332 V and then settles, while
the P side's C_H bottom plate, held at vrefp, moves by -5 to +13 mV. The fit from 1 - e^-2 to
1 - e^-5 of the swing reads that tail as 0.503 ns, against 0.19 to 0.30 ns for the other seven
steps there. The plate is within 12 mV of vrefp about 2.6 ns after the edge, as at ss_cold, where
its rise is monotonic and reads 0.445 ns. The source of the disturbance was not traced.

## 5. Comparator (comp)

The table gives the thresholds of the three comparators without mismatch, from ideal, and the
decision time 2 mV above each threshold. The bench finds each threshold to within 0.25 mV.

| figure | budget | ff_hot_1v4 | ss_hot_1v4 | ff_cold_1v6 | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|---|
| threshold 0 (mV) | mean within +-5 | -0.25 | +0.25 | -0.25 | +0.25 | -0.25 |
| threshold +VR/2 (mV) | mean within +-5 | +4.25 | +6.25, not met | -5.25, not met | -0.25 | +1.75 |
| threshold -VR/2 (mV) | mean within +-5 | -4.25 | -6.25, not met | +5.25, not met | +0.25 | -1.75 |
| decision time from the strobe (ns) | <= 5 | 0.77 | 1.21 | 0.61 | 1.35 | 0.60 |
| power, three comparators (mW) | <= 0.05 | 0.016 | 0.016 | 0.017 | 0.014 | 0.019 |

At the strobe the latch kicks both top plates down, and the kick reaches the reference
capacitors. These are held at vrefp by a PMOS on the stepped side and at vrefn by an NMOS on the
other, and the two holds are balanced only near the locked corners. At 1.4 V and 85 C the NMOS
is the weaker hold and the +-VR/2 thresholds move outward. At 1.6 V and -20 C the PMOS is the
weaker one and they move inward. The analysis is in "Comparator: +-VR/2 thresholds off by more
than 5 mV at two crossings" (doc/notes/crossings-comp-threshold.md). The threshold window of the
specification is +-30 mV. If the spread at the crossing is that of the 300-sample mismatch run
at ss_cold (a sigma of at most 6.0 mV), a 6.25 mV shift leaves about 4 sigma to the window.

## 6. Clock generator (clkgen)

The table gives the non-overlap gaps between every pair of phases, the time by which ph_hold
falls ahead of the first hold switch edge, and the power with the switch gates as loads.

| figure | budget | ff_hot_1v4 | ss_hot_1v4 | ff_cold_1v6 | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|---|
| least gap (ns) | >= 0.4 | 0.637 | 0.939 | 0.496 | 0.933 | 0.491 |
| largest gap (ns) | <= 1.5 | 0.839 | 1.239 | 0.686 | 1.419 | 0.645 |
| ph_hold lead on the end of hold (ns) | >= 2 | 5.08 | 7.69 | 3.30 | 6.61 | 4.61 |
| power with its loads (mW) | <= 0.08 | 0.029 | 0.028 | 0.036 | 0.027 | 0.038 |
| freeze and reset sequences | pass | pass | pass | pass | pass | pass |

## 7. Decode (decode)

The bench steps through every code, forced and not, in ph_x and in hold, and checks each output
level and the break-before-make of the C_H switches.

| figure | budget | ff_hot_1v4 | ss_hot_1v4 | ff_cold_1v6 | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|---|
| level errors | 0 | 0 | 0 | 0 | 0 | 0 |
| C_H switch overlap (ns) | 0 | 0 | 0 | 0 | 0 | 0 |

## 8. Residue rows at 1.4 V and 85 C

Because the OTA misses its budgets at 1.4 V and 85 C, the residue bench of the specification rows
was run once at those two crossings (`signoff sim benches/crossings.toml residue --corner
ss_hot_1v4,ff_hot_1v4`, cells of commit e6b9201, on the schematic
before the OTA and the array were drawn). Both rows it serves are met there. The settling and
test-mode rows fail at 1.4 V and 85 C at ff, tt and ss on the extracted core, for the cause
that doc/notes/crossings-ota-hot-low-supply.md gives (signoff/pending, crossing_ota_hot). THD
and the other rows were not run at the crossings.

| row | limit | ss_hot_1v4 | ff_hot_1v4 |
|---|---|---|---|
| residue_gain (V/V) | 1.992 to 2.008 | 1.9969 | 1.9959 |
| function (LSB) | <= 2.0 | 0.214 | 0.314 |
