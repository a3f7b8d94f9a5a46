# Bootstrapped switch: fatal parameter error in sign-off netlists

## 1. Symptom

The stability bench stopped with a fatal ngspice error ("letter [$]",
Formula() errors) when run through the sign-off tool, although the same
cells ran in plain decks.

## 2. Cause

The tool writes each cell with the subcircuits that it uses, so havris_bsw
appeared twice, once after havris_ota and once after havris_capdac. ngspice
ignores the second definition but not the `.param` lines inside it, which
then stood at the top level with no `w` to evaluate.

## 3. Fix

The derived sizes of havris_bsw are written out in each device line from the
parameter `w`, with no `.param` inside the subcircuit.
