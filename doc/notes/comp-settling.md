# Comparator: top plates not settled at the strobe

## 1. Symptom

In the first runs the top plates and the Cref bottom plates were still moving
when ph_l rose (the +VR/2 top plate was 24 mV short of its final value 4 ns
into ph_c), and the top-plate reset left about 1 mV of the previous level at
the end of ph_se.

## 2. Cause

The reset PMOS and the reference PMOS were 1 um wide. Near vrefp their gate
drive is only about 1.35 V and their body is 0.15 V above the source, so each
had about 5 kOhm of on-resistance against 300 fF (reset) or 100 fF in series
with the top plate (reference).

## 3. Fix

The reset PMOS was widened to 4 um, the reference PMOS to 10 um (see the
kickback note), the reference NMOS to 2 um and the bank pull-down NMOS to
2 um. Every node now settles within 2 ns of the ph_c edge, well ahead of the
strobe at every corner.
