# Test mode: residue read before the pins settle

## 1. Symptom

With the pin charge corrected, the steps still read 1.7 to 2.9 % short. A first version of the
present bench, which read 349 ns after the frozen hold starts, gave -0.27 % at tt and -0.26 % at
ss_cold. A hold left frozen for 0.8 us at tt settled to 0.5992 V against 0.6 V.

## 2. Cause

In a frozen hold the OTA drives the 10 pF of each tester pin through a test gate of about 0.6 kOhm.
From 200 ns into the hold on, the differential residue at the pins settles with a time constant of
about 50 ns at tt, and it comes within 0.1 mV of its final value only about 450 ns into the hold.
The earlier bench read 235 ns into the hold, when the loop was still 8 mV short.

## 3. Fix

Every read starts 425 ns after the frozen hold starts and averages 20 ns. Each read is then within
about 0.2 mV at tt and 0.4 mV at ff_hot, where the loop is slowest. Both reads of a step err in
the same direction, so settling takes about 0.03 % from each step at tt and 0.07 % at ff_hot. The
read time is part of the tester's sequence in the README.
