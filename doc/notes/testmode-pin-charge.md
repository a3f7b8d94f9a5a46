# Test mode: CMFB level lost when the test gates close

## 1. Symptom

The first testmode runs read the -VR/2 step 27.2 % short at tt and 44.1 % short at ss_cold. At
tt the outputs fell from 0.431 and 1.030 V to 0.065 and 0.107 V within 8 ns of the test gates closing,
the CMFB node fell from 0.450 to 0.296 V (ss_cold 0.246 to 0.099 V), and in the frozen hold the
output common mode rose to 1.30 V, where the high output clipped.

## 2. Cause

The first word set force_en, freeze and tp_en together. The test gates closed onto the 10 pF tester
pins, which sat at 0 V, and the outputs shared their charge with them. The freeze takes hold only at
the next hold, so one more sample phase ran, and its CMFB refresh saw outputs near 0.16 V and moved
the CMFB node by that error. The freeze stops the refresh, so nothing restored the level. With the
pins started at 0.75 V the same bench read the step 1.86 % short at tt.

## 3. Fix

The controller now closes the test gates only while the stage converts and holds the freeze off
for 12 clk cycles after they close (SETTLE in rtl/havris_ctrl.sv). In that time the pins charge to
the output common mode and the refresh brings the CMFB node back. In testmode runs with the gates
closing at 505 ns, the CMFB node dipped to 0.319 V at tt and 0.125 V at ss_cold and was within 5 mV
of its final level (0.446 and 0.245 V) about 550 ns later. The bench now closes the gates at 455 ns
and starts the first frozen hold at 1105 ns.
