# Top-plate reset too slow in the first cut

## 1. Symptom

The first bsw_ron run at ss_cold gave 1092 ohm for the top-plate reset PMOS at W = 6 um, which is
0.55 ns against the 5 Cu (500 fF) on the summing node, above the 0.5 ns used for the reference switches.

## 2. Fix

The reset PMOS is now W = 8 um (813 ohm, 0.41 ns at ss_cold). The C_S and C_H reference PMOS were
widened at the same time, from 4 and 2 um to 6 and 3 um, to keep their tail time constants near 0.3 ns.
