# Boost capacitor bottom plate dipped below ground at turn-on

## 1. Symptom

After the precharge PMOS was lengthened, bsw_stress showed Vgs and Vgd of 1.93 V on the helper NMOS
that pulls node x to cb, at tt and at ff_hot.

## 2. Cause

The cb pull-down was released by the fast enable complement. cb then floated while the boost capacitor
charged the switch gate, and it fell to about -0.4 V before the input device connected it to in. The
long precharge PMOS could no longer supply that charge from vdd.

## 3. Fix

The cb pull-down now has its own inverter with a slow falling edge (NMOS W = 0.42 um, L = 2 um), so cb
stays grounded until the gate has risen. The dip is now at most 0.18 V (w = 2, ss_cold) and the worst helper
|Vgs|, |Vgd| is 1.74 V over every corner and case of bsw_stress.
