# Core benches: residue wrong for the first conversions

## 1. Symptom

In the first whole-core residue run at tt, the conversion after three
warm-up conversions read -0.581 V for a full-scale input where later
conversions at the same input read -0.599 V. The fitted gain fell to 1.9915
and the reconstruction error rose to 4 LSB from that one point.

## 2. Cause

The SC CMFB node has no DC path. The operating point left it where the
solver's gmin put it, with both outputs near ground, and the common-mode loop
then took about ten conversions to bring the outputs to 0.75 V. Until then
the OTA ran out of its output range in hold.

## 3. Fix

Every core bench starts the CMFB node at its settled value for the corner
(`.ic`, chosen by vdd) and the outputs at vicm. The values come from the
`settled` block bench after 30 conversions (tt 0.450 V, ss_cold 0.247 V,
ff_hot 0.675 V). With them the output common mode is within 25 mV of its
final value from the second conversion on. The start-up bench keeps the
plain power-up, with no initial condition.

The benches no longer set the node by `.ic`; the OTA presets it in reset
(`ota-cmfb-preset.md`).
