# Havris model Monte Carlo at ss_cold

Written by python3 -m havris.model mc (havris/model.py), which `make model-mc` runs; do not edit.

- command: `python3 -m havris.model mc /tmp/model_ss/spec/model/ss_cold/parameters.json --draws 1000 --seed 1 --out doc/model`
- parameters: /tmp/model_ss/spec/model/ss_cold/parameters.json, written by `signoff sim signoff/havris.toml model --corner ss_cold --out /tmp/model_ss`
- circuits: a0c9957 (the last commit to change cells/, top/, layout/, benches/ at HEAD 73feadc)
- draws: 1000, seed 1

Each draw gives each of the ten MIM units of the array (C_S and C_1 two units a side, C_H one) a relative error of sigma 0.0671 % (the kit's combined library: 0.47 % over the square root of the unit's drawn 7 x 7 um area; the kit's area widened by sw_cap_mim_dw gives 0.065 % at ss_cold), and each comparator an offset of sigma 5.57, 5.16, 5.95 mV at -VR/2, 0 and +VR/2 (`make comp-mc` at ss_cold, doc/blocks.md). The units enter the hold's charge balance as each side's drawn C_S, C_1 and C_H, besides the extracted wiring; the constant residue offset that mismatch takes from the common modes is left out. The SNDR is the model's main figure (-0.5 dBFS near 2 MHz, 8192 samples, ideal back end) with the sampled and hold noise of the parameters, drawn from the same noise seed in every draw, so draws differ by mismatch alone.

The step error at a transition is the jump of the first stage's reconstructed input (VO + K VR) / 2 across that comparator's threshold, from an input just below it to one just above it, in LSB of 10 bits (2 VR / 1024). VO is the model's end-of-hold residue for a DC input without noise, from the hold's charge balance, the OTA's transfer and the settling, so the step error is the residue's discontinuity less its ideal VR, referred to the input. It is zero for an ideal stage; a positive step leaves codes missing and a negative one repeats codes. The largest step error of a draw is the largest magnitude of the three.

The spread is the standard deviation over the draws; the worst is the lowest SNDR and the step error of largest magnitude, with its sign. Each draw's figures, unit errors (ppm) and offsets (mV) are in mc_ss_cold.csv.

| figure | nominal | median | spread | worst | worst is |
|---|---|---|---|---|---|
| SNDR (dB) | 60.32 | 60.23 | 0.35 | 58.23 | lowest |
| step error at -VR/2 (LSB) | 0.370 | 0.363 | 0.146 | 0.837 | largest magnitude |
| step error at 0 (LSB) | 0.594 | 0.603 | 0.216 | 1.355 | largest magnitude |
| step error at +VR/2 (LSB) | 0.370 | 0.363 | 0.146 | 0.836 | largest magnitude |
| largest step error of a draw (LSB) | 0.594 | 0.618 | 0.188 | 1.355 | largest magnitude |
