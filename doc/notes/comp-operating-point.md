# Comparator testbench: slow operating point

## 1. Symptom

Each transient of the threshold search spent about 14 s in the operating
point, which failed dynamic gmin stepping before converging.

## 2. Cause

While the clock generator is held in reset, the top plates and the bank nodes
have no DC path and the output SR latch is bistable.

## 3. Fix

The testbench starts every transient with `uic` from a 1 ns ramp of the
supplies and references, with the clock generator in reset until 2.5 ns. The
first clock edge at 4 ns starts a sample cycle, which resets every top plate,
so the decision does not depend on the starting state.
