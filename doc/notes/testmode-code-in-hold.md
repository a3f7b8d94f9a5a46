# Test mode: forced code changed inside a frozen hold

## 1. Symptom

A bench that changed the forced code while the hold stayed frozen read a step of 1.1947 V, 0.44 %
short of VR, and the summing node sump reached 1.567 V at tt, above vdd.

## 2. Cause

The reference switches follow the forced code for as long as ph_h is high. Inside a frozen hold the
new code steps the bottom plates of C_S and C_H while the loop is already settled, and the summing
nodes take that step before the OTA can answer it.

## 3. Fix

Each forced code gets a freshly sampled hold. When the forced code changes, the controller drops the
freeze, applies the new code on the falling clk edge of the sample cycle that follows the frozen
hold, and freezes the next hold from its start. A tester that wants the same code sampled again
unfreezes with one word and freezes with the next.
