# Simulator: latch decisions that depended on the integrator

## 1. Symptom

With the trapezoidal rule and the default truncation tolerance, 2 of 12 decisions 20 to 40 mV
from a threshold came out wrong at tt in a 13-conversion deck of the core (one at ss_cold). The
rule stepped over the latch's regeneration of about 0.1 ns with alternating signs, the latch
outputs hovered near 0.65 V for 6 ns and then settled the wrong way. `trtol=1` hid it at 2.2 times
the cost.

## 2. Cause

The trapezoidal rule has no damping, and its error estimate misses the onset of regeneration when
the step is already large. Every figure of the stage rests on these decisions.

## 3. Fix

Every simulation uses gear integration with KLU (`[spice] options` in signoff/havris.toml). One mc
sample costs about 110 CPU s at tt (14 conversions), against about 210 s with trtol=1.

The settings were checked on the mc bench (mismatch samples 1 and 2, the decisions of 14
conversions and their residues) and on the comp bench (sample 1, its threshold searches), each
against a run of the same sample with the step capped four times lower, and the mc samples also
against the trapezoidal rule with trtol=1. The runs were made with `signoff sim` through a scratch
configuration whose decks were copies of benches/mc.sp and benches/blocks/comp.sp with only the
step or the method changed. Residues were compared at the fall of ph_hold with tools/step_check.py.

| run | corner | decisions | largest residue difference |
|---|---|---|---|
| mc, step capped at 0.125 ns | tt, samples 1 and 2 | all agree | 0.344, 0.349 mV |
| mc, step capped at 0.125 ns | ss_cold, samples 1 and 2 | all agree | 0.312, 0.339 mV |
| mc, step capped at 0.125 ns | ff_hot, samples 1 and 2 | all agree | 0.289, 0.303 mV |
| mc, trapezoidal rule, trtol = 1 | tt, samples 1 and 2 | all agree | 0.006, 0.008 mV |
| mc, trapezoidal rule, trtol = 1 | ss_cold, sample 1 | all agree | 0.046 mV |
| comp, step capped at 0.05 ns | tt, ss_cold, ff_hot, sample 1 | same thresholds | none |

No decision depends on the step. The residues of the chosen setting agree with the trapezoidal
rule at trtol = 1 within 0.05 mV, and that rule agreed with its own run at a four times lower step
within 0.003 mV at tt (samples 1 and 2). Gear with its
step capped at 0.125 ns moves every residue by about 0.3 mV, most near the thresholds, over the
0.1 mV that was aimed at. The cause is not found; the difference is 0.13 LSB, and the settling row
compares residues within one run. It stands in signoff/pending (sim_step_residue).

The comp bench keeps `option trtol=1` of its own, which it had before the change.
