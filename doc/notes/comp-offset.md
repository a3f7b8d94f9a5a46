# Comparator: threshold spread above the budget

## 1. Symptom

The first 40-sample run at ss_cold gave threshold sigmas of 7.1 mV (zero),
10.1 mV (+VR/2) and 7.2 mV (-VR/2), against 7 mV for each.

## 2. Cause

The latch input pair was 8 um by 0.5 um and the cross-coupled devices 2 um by
0.15 um. A latch-only search over 24 seeds at ss_cold, -20 C gave an
input-referred sigma of 4.7 mV at the top plates, which the capacitor divider
(gain about 0.6) raises to about 7.5 mV at the input before any capacitor
mismatch is added.

## 3. Fix

The pair was widened to 20 um (10 um2) and the cross-coupled NMOS and PMOS to
4 um. In the same latch-only search, a 16 um pair with these cross-coupled
devices gave 3.0 mV, and a 24 um pair with 6 um PMOS and L = 0.3 um NMOS
gave 2.5 mV.
