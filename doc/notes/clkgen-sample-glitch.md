# Clock generator: sample pulse at the start of the hold

## 1. Symptom

At ss_cold, ph_seb and ph_se pulsed for about 0.6 ns right after the clk edge
that starts the hold, so the top-plate reset switches closed while the hold
was beginning.

## 2. Cause

ph_s was decoded as (cycle A) and (clk high). At the edge that ends cycle A,
clk rises while the cycle flag still reads A for a clock-to-output delay of
the divider.

## 3. Fix

The sample decode now takes the master latch output of the divider, which
holds the next state. Through the clk-high half of a sample cycle it reads
"next is B" only at the end of cycle A, and it does not change while clk is
high, so no edge of the flag coincides with the clk edge.
