# Gain beside THD read at the wrong instant

## 1. Symptom

The thd bench printed a gain of 1.9926 at ss_cold, while the residue stair gave 1.99711 (CI run of
commit 7662f53). THD itself does not depend on the input samples, since it is taken from the
reconstructed residue alone, so only the printed gain was wrong.

## 2. Cause

The post read VIN at the rising crossing of ph_seb, the gate of the top-plate reset PMOS. In
bottom-plate sampling the charge is frozen when that switch opens, and at ss_cold this happens about
0.97 ns before the crossing: 0.71 ns of tracking lag through the reset device and 0.26 ns because
the device turns off before its gate reaches vdd / 2. The review of the drawn stage found the delay
independent of the input level within 3 ps/V. On a 2.03 MHz sine, reading 1 ns late adds a
quadrature error of about 21 mV rms to VO. The fit with one offset a segment does not cancel it,
because in each segment the rising and falling slopes of the sine are not sampled evenly. How much
of it reaches the gain depends on where the 64 samples fall on the sine. For a 0.97 ns error the
gain moves by 0.0002 to 0.016 over the sample phases of a 64-point record. In this bench's record it
moved by 0.0045.

## 3. Fix

The post (havris/post.py, `thd`) finds the instant from the waveforms. For each delay from 1 ns
after to 4 ns before the ph_seb crossings, it reads VIN that long before each crossing and fits VO
against it with one offset a segment. The delay with the smallest residual is the sampling instant,
found on a 10 ps grid and then refined to 0.1 ps. A wrong instant leaves the quadrature error in the
residual, so the minimum is sharp. The search fails if the minimum lies within 0.1 ns of either
bound, or if the squared residual varies by less than a factor of 4 over the window, as it does for
a held or garbled input. The delay is printed as `sampling_delay_ns` beside `gain`.

The tests in tests/test_post.py use a synthetic stage that samples a continuous sine a known delay
before a 1 ns ph_seb ramp. At delays of 0.4, 0.97 and 2.5 ns the post finds the delay within 2 ps
and the gain within 1e-5. At the sample phase used there, reading at the crossing moves the gain by
more than 0.003, and reading 0.1 ns late by more than 3e-5. A delay of 5 ns fails on the bound, and
a held input fails as garbled.

## 4. Check at ss_cold

The bench was run once on the circuits of commit 460d900, with the OTA and the array extracted.
Its cells and drawn GDS are those of 7662f53, whose CI run gave the stair's figure.

```
signoff sim signoff/havris.toml thd --corner ss_cold --out /tmp/thd_ss
```

It took 1045 s of wall time on one core (938 s CPU) on a shared machine. The post of commit 460d900
ran inside that command. The post of commit 0c77cad was then run on the same folder (`python3 -m
havris.post thd /tmp/thd_ss/spec/thd/ss_cold` with the ss_cold values of vdd, vrefp and vrefn). The
table compares the two posts with the residue stair.

| figure | post of 460d900 | post of 0c77cad | residue stair (7662f53) |
|---|---|---|---|
| THD (dBc) | -70.164 | -70.164 | |
| gain (V/V) | 1.9926 | 1.99701 | 1.99711 |
| sampling instant before the ph_seb crossing (ns) | 0 (assumed) | 0.945 | |

The gain beside THD now agrees with the stair within 0.0001. The next table gives the fit on that
record at fixed delays, which shows how sharp the minimum is.

| delay (ns) | gain (V/V) | residual (mV rms) |
|---|---|---|
| 0 | 1.99255 | 21.16 |
| 0.5 | 1.99662 | 9.63 |
| 0.9 | 1.99710 | 0.98 |
| 0.945 | 1.99701 | 0.058 |
| 0.97 | 1.99696 | 0.54 |
| 1.1 | 1.99651 | 3.35 |
| 2.0 | 1.98709 | 22.74 |

At tt, `make typical TYPICAL_CORES=2` on commit 3ff9c59 found the instant 0.686 ns before the
crossing and printed a gain of 1.99707 beside THD, against 1.99727 from the residue stair of the
same run. The thd bench was not run at ff_hot after this change.
