# Test mode: d_cosim output delay too short

## 1. Symptom

With a 10 ps output delay on the d_cosim controller, the testmode run printed "Error: time reversal
(1.530399e-06->1.530364059e-06) in Icarus Shim VPI!" at a tck edge of the second word, after
"XSPICE time is behind vtime". Any such error voids a sign-off run.

## 2. Cause

When Icarus produces an output, d_cosim cuts the ngspice time step back to the output time plus a
third of its delay, 3 ps here. The model's fallback for a step that cannot be cut that short then
let ngspice accept a time point behind the time Icarus had already reached.

## 3. Fix

d_cosim keeps its default output delay of 1 ns and the input bridges take 0.1 ns. The controller's
outputs then lag clk by about 1.5 ns, which the controller's timing absorbs (its outputs change at
least 25 ns before the stage samples them).
