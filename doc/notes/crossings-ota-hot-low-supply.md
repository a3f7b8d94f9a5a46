# OTA: gain, GBW and headroom missed at 1.4 V and 85 C

## 1. Symptom

At ff and at ss, 1.4 V, 85 C, the ota_ac bench gave an open-loop gain of 59.4
and 60.5 dB with each output 0.3 V off its common mode, against 66 dB, and a
GBW of 109.8 and 106.9 MHz, against 110 MHz. In the ota_op bench the P cascode
of the output at 1.125 V (m5 or m6) ran 38 mV (ff) and 31 mV (ss) into triode,
and at ss the N cascode of the output at 0.375 V kept only 39 mV, against 50
mV for every device. At 1.4 V and -20 C, and at 1.6 V and 85 C, every OTA
figure is met.

## 2. Cause

With an output at 1.125 V and vdd at 1.4 V, the folding source and the P
cascode share 0.275 V. The table below gives the operating point of the
outn-side pair in the ota_op bench with outp at 0.375 V, at the two ss
crossings at 1.4 V (|Vds| and Vdsat in volts).

| quantity | ss, 1.4 V, -20 C, low RC | ss, 1.4 V, 85 C |
|---|---|---|
| vbcp | 0.079 | 0.171 |
| m6 Vsg | 1.185 | 1.041 |
| m4 Vds, Vdsat | 0.136, 0.083 | 0.188, 0.109 |
| m6 Vds, Vdsat | 0.139, 0.087 | 0.087, 0.118 |

Two effects add. The Vdsat of both devices rises by about 30 mV from -20 to 85
C at the same current, so together they need 0.227 V of the 0.275 V, and no
split of the stack leaves 50 mV on each. In addition, vbcp rises by 92 mV
while the Vsg of the cascode falls by 144 mV, so the folding source takes 52
mV more of the stack and the cascode runs in triode. The gain of that output
then collapses at its end of the swing.

The GBW miss comes from the input pair, which runs in weak inversion at a
fixed 40 uA, so its gm falls with temperature. At ff and 85 C the GBW is 109.8
MHz at 1.4 V and 112.0 MHz at 1.6 V (high R and C).

A gain of 59.4 dB with a feedback factor of about 0.36 gives a static gain
error near 0.3 % at the swing ends, against 0.17 % allowed for finite gain and
settling together.

The settling and test-mode rows fail at 1.4 V and 85 C at ff, tt and ss on the
extracted core. Through a long hold the output common mode creeps up and takes
the high output further into the region where the P cascode runs in triode and
the gain collapses, so the residue shrinks during the hold. doc/crossings.md
section 8 gives the rows that were met at these crossings and those not run.

## 3. Fix

None is in the cell yet. At 85 C the PMOS stack needs about 0.33 V to keep 50
mV on each device, against 0.275 V at 1.125 V out, so a bias change alone
cannot meet the headroom over +-0.375 V. A lower PMOS Vdsat (wider devices or
less folding current), a lower output common mode, or a smaller swing would.
Over the +-0.3 V of the gain budget the stack has 0.35 V, so a vbcp that
tracks the cascode over temperature could restore the gain there.
