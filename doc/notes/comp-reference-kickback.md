# Comparator: threshold shift from unequal reference holds

## 1. Symptom

With no mismatch, the +VR/2 and -VR/2 thresholds of havris_comp sat 14.5 mV
inside their ideal values at tt (thp_mv = -14.5, thn_mv = +14.5), while the
zero threshold was within 0.5 mV.

## 2. Cause

At the strobe the latch input pair pulls both top plates down by about 50 mV.
The kick reaches the Cref bottom plates, which in the compare phase are held
at vrefp by the PMOS on one side and at vrefn by the NMOS on the other. The
PMOS had a width of 4 um against 2 um for the NMOS and, with a gate drive of
only 1.35 V, about three times the on-resistance. The weaker side moved
further, which appeared as a differential input during the decision.

## 3. Fix

The reference PMOS was widened to 10 um so that both holds have about the same
resistance. The mean threshold error is now within 2 mV at tt, ss_cold and
ff_hot. A PMOS of 8 um and of 12 um gave -2.75 and +2.75 mV on thp, so the
residue across corners comes from the PMOS to NMOS strength ratio.
