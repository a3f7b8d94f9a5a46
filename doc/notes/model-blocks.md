# Model block runs: four failures of the first cut

The model bench (`python3 -m havris.model`) simulates the OTA, the sampling switch, the comparator
bank and a short run of the core at each corner, then runs the pipeline model. Its first runs
failed four times before the figures of the datasheet were made.

## 1. Noise analysis under KLU

**Symptom.** The OTA and switch decks stopped with "Noise simulation is not (yet) supported with
'option KLU'".

**Cause.** signoff's header carries the [spice] options of signoff/havris.toml (`klu
method=gear`) into every run, command benches included.

**Fix.** The two decks that run .noise set `.option sparse`. Their noise analysis also runs
before any `save` line, because a save list left the later noise plot without data.

## 2. Unsolved points of the OTA's DC sweep

**Symptom.** At ss_cold the OTA's transfer table was not monotonic: at 0.28 V of swing target the
output difference read 1.1 mV against 0.56 V at its neighbours.

**Cause.** The DC loop that holds the output difference at its target closes through 1e12 ohm,
so a solution whose loop is off by a volt still meets the 1 pA current tolerance. Closing it
through 1 ohm for the sweep removed most such points but not all.

**Fix.** The deck writes each point's target beside it, and the extraction keeps only the points
within 1 mV of their target (30 or more of 41, else it fails). The runs of the datasheet kept
41, 40 and 41 points at tt, ss_cold and ff_hot.

## 3. Input-to-output coupling of the drawn OTA

**Symptom.** The OTA's input capacitance read 472 fF a side at 100 Hz with the outputs free, and
207 fF with them held by 1 F.

**Cause.** About 0.06 fF of extracted wiring couples each input to the opposite output. The
output moves A0 times the input, so the coupling carries 265 fF of Miller current. In the hold
loop it adds to C_1 without having sampled any charge, and lowers the residue gain by 0.03 %.

**Fix.** The deck measures the input capacitance both ways, and the extraction adds the
difference over the gain to the feedback capacitance. Beta uses the held figure. With it the
model's residue gain agrees with the transistors' within 0.016 to 0.024 percentage points.

## 4. A planted fault that killed the OTA

**Symptom.** The first cut of the model's planted fault made the vbn diode of havris_bias ten
times too wide. The OTA then had a gain of 0.04 at ss_cold, the model bench stopped on a missing
GBW, and the row was caught only as "not measured". A diode twice too wide did the same.

**Cause.** vbn sets the tail and the NMOS sinks while vbp keeps the PMOS sources at full current,
so the folded branches lose their balance and the output leaves its range.

**Fix.** The fault now makes the input diode xb1 four times too wide (m=4), which scales every
mirror alike. The OTA keeps working at a quarter of its currents (GBW 33 MHz, slew 0.019 V/ns at
ss_cold), and the model bench runs to its figures: SNDR 40.1 dB against the 54 dB limit.
