# Bootstrapped switch latched off at ss_cold

## 1. Symptom

With the precharge PMOS and the x pull-up both lengthened to L = 1 um (to cut leakage), the boost
capacitor top plate (ct) sat near 0.7 V after a few 20 MHz cycles at ss_cold, and the switch stayed
off with Vgs = -1.1 V. The short-channel version showed the same effect at w = 1, where ct recharged
only to 1.09 V and Vgs fell from 1.27 to 1.05 V over ten cycles.

## 2. Cause

The gate of the PMOS that connects ct to the switch gate (node x) was pulled up to ct while off. Once
ct sagged below |Vtp|, that pull-up no longer conducted, x stayed low, and the gate discharge path
drained ct through the still-conducting PMOS. The precharge could not win, so the state was stable.

## 3. Fix

x is now pulled to vdd by a PMOS gated by en. While off, ct is at most vdd, so the connecting PMOS is
off whatever ct is. With in = 1.2 V at ss_cold, Vgs now stays at 1.20 V (w = 10) and 1.27 V (w = 2)
from the first cycle to the tenth, and ct recharges to 1.40 V.
