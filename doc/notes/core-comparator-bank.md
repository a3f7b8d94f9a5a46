# Core: +-VR/2 thresholds moved outward by a shared comparator bank

## 1. Symptom

In the first whole-core runs the residue bench read K1 = 0 at VIN = +0.61 V
and K2 = 1 at VIN = -0.61 V at every corner, and the mc bench's search found
the +-VR/2 thresholds about 30 mV outside their ideal values at tt with no
mismatch. The comparator's own bench, with a pair of input switches for each
comparator, had put them within 2 mV.

## 2. Cause

The three comparators shared one pair of input switches, so their input
capacitors' bottom plates were one node a side. At the strobe every latch
kicks its top plates, and the kick reaches the shared bottom plates. Near
+-VR/2 the zero comparator decides hard in one direction, and its kick moved
the shared node enough to bias the decision of the +-VR/2 comparator beside
it.

## 3. Fix

Each comparator now has its own pair of bootstrapped input switches
(havris_bsw, w = 4), as in its block bench. The stage has 17 bootstrapped
switches in place of 13.
