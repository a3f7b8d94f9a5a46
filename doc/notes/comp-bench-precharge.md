# Comparator testbench: first sample lost after the first-hold change

## 1. Symptom

After the clock generator stopped making a hold before the first sample (`clkgen-first-hold.md`),
one mismatch sample of the comp bench at ss_cold read thresholds of -39.75, +42.25 and -63.75 mV,
the last at the edge of the search. The same sample rerun with the step capped four times lower
read -31.25, +55.75 and -63.75 mV, so the decisions no longer agreed between the two runs.

## 2. Cause

Every search step of the bench is a fresh transient from zero: the supply ramps in 1 ns, reset
ends at 2.5 ns and the first clk edge came at 4 ns. The bank switches precharge their boost
capacitors through an L = 1 um PMOS while they are off, which takes several nanoseconds at
ss_cold. The old clock generator began the first sample phase about 9 ns in, after the runt hold
and its tail, and the new one begins it at 4.5 ns. In that sample the bank switches did not turn
on, the bank nodes stayed near 1.2 V where the top-plate reset had coupled them, and the
comparators decided on their own charge.

The core is not affected. Its benches start from an operating point with the supply up, and on a
supply ramp reset lasts at least 100 ns after 90 % of vdd.

## 3. Fix

The bench now releases reset at 12.5 ns, starts its clock at 14 ns and brings up the comparator
supply at 13 ns, so the bank switches have 13 ns to precharge. The failing sample reads -4.25,
-5.75 and -3.25 mV, and sample 1 reads the same as before the change (3.75, -20.25, 3.25 mV).
