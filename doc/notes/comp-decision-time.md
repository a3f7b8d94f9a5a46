# Comparator testbench: decision edge missing after power-up

## 1. Symptom

In the first 40-sample run at ss_cold, 25 samples failed because the
measurement of the -VR/2 output edge found nothing.

## 2. Cause

The testbench relied on initial conditions to start every SR latch with out
low. The clock generator gives a short ph_l pulse while its supply ramps, and
the comparators, powered from the same ramp, resolved on it and often set
their latches before the first compare phase.

## 3. Fix

The comparators now have their own supply, which ramps from 3 to 4 ns after
the clock generator has settled in reset, and the 10 fF decode loads on outb
return to that supply, so every latch powers up with out low. The decision
time is read at the out pin in every sample.
