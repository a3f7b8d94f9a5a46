# Stability bench: common mode of the frozen hold with the test pins

## 1. Symptom

The first stability run with the test-pin case closed the test gates after the other cases, one
conversion before a hold frozen for 1 us, with the pins at ground. At tt the output common mode
at the end of the freeze was 1.117 V. With the gates closed from the start and two conversions
before the frozen third, it was 0.806 V in one run and 0.952 V in another. Those two runs differed
only in the pin of the CMFB node during the transient (100 Mohm against 1 Tohm), which sets where
that node starts.

## 2. Cause

With 10 pF on each pin, the CM loop crosses over near 0.4 MHz and the common mode settles with a
time constant of about 350 ns, so each 48 ns hold ends far from its DC level. A frozen hold then
drifts for about a microsecond to the level that the charge on the sense capacitors sets. That
charge comes from the refresh cycles before the freeze, which had not yet settled with the pin
load, and pins that start at ground pull the common mode down in the first of them.

## 3. Fix

The bench closes the test gates from the first conversion, with the pins charged to the shorted
outputs by the first operating point, and starts with the outputs at vocm. The end-of-hold common
mode then settles within 1 mV after five conversions (0.770 V at tt). The pins case uses three
conversions and a frozen fourth. Its freeze ends at 0.798 V at tt, within 1 mV of a run with
twelve conversions before the freeze, and both margins match that run within 0.01 deg.
