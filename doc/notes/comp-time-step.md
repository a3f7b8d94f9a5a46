# Comparator testbench: wrong decisions from a coarse time step

## 1. Symptom

The threshold search reported th0_mv = -48 mV at tt with no mismatch. A
single run at VIN = -32 mV showed the latch resolving toward the side with the
lower input, although the top plates differed by 20 mV in the right sense.

## 2. Cause

The transient was run with a 0.2 ns maximum step. The latch regenerates in
about 0.1 ns, and with the default truncation tolerance the integrator stepped
over the start of the regeneration.

## 3. Fix

The testbench sets `option trtol=1` in its control block. The same run with
a 0.01 ns step, with reltol = 1e-4, or with trtol = 1 gives the same
thresholds within 0.5 mV, and trtol = 1 is the cheapest of the three.
