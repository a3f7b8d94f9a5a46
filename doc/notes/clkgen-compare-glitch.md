# Clock generator: compare pulse at the start of a sample cycle

## 1. Symptom

After the clk input of the compare decode was delayed to end ph_c closer to
ph_x, ph_c pulsed for about 1 ns at the start of every sample cycle.

## 2. Cause

The delayed clk complement was still high when the cycle flag rose at the
start of cycle A.

## 3. Fix

The compare decode takes the delayed cycle flag (the one that also ends the
hold tail) in place of the cycle flag. It rises several ns after the start of
cycle A, long after the delayed clk has fallen, and falls about two gate
delays after the hold starts, together with ph_x.
