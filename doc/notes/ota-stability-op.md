# stability bench: operating point through pinned nodes

Pinning the summing nodes and the CMFB node through 1 Tohm to their end-of-hold voltages did not reproduce the transient. Junction leakage of a few fA moves a pinned node by several mV, and the outputs follow the summing-node difference and the CMFB node with a DC gain of several thousand, so the first operating point had the outputs at a rail (output common mode 1.19 V against 0.78 V at tt). At ff_hot the off reset and CMFB switches tie the pinned nodes to their own levels through a few Gohm, which no trim of a 1 Tohm pin can overcome.

The pins are now 100 Mohm, which puts their poles below 30 kHz, far under both crossovers. The deck sets gmin to 1e-18, solves once through 1 kohm pins as a start point, trims the summing-node pins by their own error, and finds the CMFB pin setting by DC sweeps (200 mV, 8 mV and 80 uV wide) at which the output common mode equals the transient value. The check then reads below 0.01 mV at every corner. The output difference is not trimmed and lands within 17 mV of the transient.

The DC sweeps were later replaced by operating points solved with the DC loops closed
(`stability-operating-point.md`).
