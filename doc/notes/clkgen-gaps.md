# Clock generator: non-overlap gaps too wide at ss_cold

## 1. Symptom

The first version had gaps from 1.30 to 2.21 ns at ss_cold, over the 1.5 ns
limit, while ff_hot gave 0.64 ns at the narrowest.

## 2. Cause

Every feedback inverter had L = 0.5 um, and the paths differ in stage count.
The sample edge after the hold passed two more gates than the short phase, and
ph_c fell at the clk edge while ph_x fell only after the divider had switched,
so ph_h waited about 0.6 ns longer for ph_c than for ph_x.

## 3. Fix

The feedback inverters were shortened to L = 0.3 um (0.22 um on the sample
path), the sample path lost one gate, ph_c now ends with the delayed cycle
flag, and the ph_seb and ph_xb drivers were given weaker pull-downs. The gaps
are now 0.50 to 0.66 ns at ff_hot and 0.93 to 1.42 ns at ss_cold.
