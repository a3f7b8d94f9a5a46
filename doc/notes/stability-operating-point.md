# Stability bench: operating point of each case

## 1. Symptom

The single-case stability bench found its CMFB pin by three DC sweeps of 340 points in all, which
took 41 of its 64 CPU s at tt. With seven cases that method would not fit the bench's budget.
Secant steps on the same open-loop pins needed 11 to 18 operating points a case, at about 0.17 s
each, and the bench took 50 s at tt. When the pins were left at 1 Tohm by mistake, source stepping
failed on some operating points and the solver returned points unrelated to the pin settings.

## 2. Cause

At DC the capacitors open both loops. The outputs then follow the summing-node pins and the CMFB
pin with a gain of 1000 to 3000, so each pin has to be found to microvolts and nearly every
operating point needs gmin stepping down to gmin = 1e-18. The end of a hold is not a DC
equilibrium either: the common mode is still settling, and at tt the CMFB pin that reproduces
the transient's output common mode lies a few millivolts from the CMFB node's transient voltage.

## 3. Fix

Each case is solved with the DC loops closed. The summing-node pins and the CMFB pin are split
into 200 Mohm to a source and 200 Mohm to the outputs, so each output follows its source with a
gain near one, and each source is corrected by its own error. Two to four operating points bring
the output common mode and the residue within 50 uV of the transient.

The pins are then rewritten as 100 Mohm to a source plus 10 Gohm to the outputs, with the sources
set so that every node current, and so the solution, stays the same. The DC loop gain of 10 to
20 that remains holds the measured operating point within 1 mV of the transient at every corner.
At tt the six cases other than the pins case match the margins of the open-loop secant solution
within 0.005 deg. The bench now takes 28 to 36 CPU s at a corner.
