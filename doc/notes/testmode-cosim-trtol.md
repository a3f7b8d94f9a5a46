# Test mode: co-simulated controller doubled the time points

## 1. Symptom

The first testmode run at tt with the controller in d_cosim had 15,481 time points over 3.9 us and
took about 8 minutes, over the budget of 300 s a corner.

## 2. Cause

ngspice cuts the truncation tolerance to trtol = 1 whenever an XSPICE device is present ("Reducing
trtol to 1 for xspice 'A' devices"), so the deck ran with a tolerance seven times tighter than every
other bench of the stage.

## 3. Fix

The deck sets `.option xtrtol=7`, which keeps the project's trtol for the analog part. The same run
then had 7,450 time points and took 227 s, and the six reads moved by at most 4 uV.

The bench, then reading 400 ns into each hold, was checked once at tt against a run with trtol = 1,
a time step of 0.25 ns and the largest step cut from 2.5 to 0.625 ns. The table gives both.

| run | low step (%) | mid step (%) | high step (%) | CPU time (s) |
|---|---|---|---|---|
| bench as is | -0.1842 | -0.1830 | -0.1822 | 223 |
| strict step | -0.1884 | -0.1864 | -0.1872 | 417 |
