# Bootstrapped gate droop in a frozen hold

## 1. Symptom

A switch held on at ff_hot lost gate drive at up to 30 V/ms (in = 1.2 V, w = 4), so a frozen hold of
a millisecond would have opened the flip switch and the test gates.

## 2. Cause

While on, the precharge PMOS from vdd to ct has its gate and source both at ct, with ct about in + vdd.
At L = 0.15 um its subthreshold current at 85 C drained the boost capacitor. The gate discharge stack
added a smaller share.

## 3. Fix

The precharge PMOS is now L = 1 um and the lower device of the discharge stack L = 0.5 um. Over a full
millisecond at ff_hot (w = 4, held on from t = 10 ns) the boosted Vgs falls by 0.069, 0.078 and
0.083 V at in = 0.3, 0.75 and 1.2 V. This was a private ngspice run in the run folder, not a project
testbench.
