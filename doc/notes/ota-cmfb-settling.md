# havris_ota: switched-capacitor CMFB settling and range

With 50 fF refresh capacitors and a CMFB share of 150 um per side on the folding sources, the CMFB node carried about 1 pF of gate load. Each refresh then corrected only a few percent of a common-mode error, and the stability transient at ss_cold ended its tenth conversion with the output common mode at 0.51 V.

The refresh capacitors were made 10 x 10 um (about 200 fF each). They load the outputs only while the outputs are shorted, so the hold loop does not see them. Cutting the CMFB share to 60 um per side as well left too little range at ff_hot, where the fixed share and the sinks drift apart: the CMFB devices nearly turned off, the CM loop crossover fell to 0.4 MHz and the output common mode settled at 0.88 V. The share is now 120 of 350 um per side.

After 20 conversions the stability transient ends its hold with the output common mode at the values below.

| corner | output common mode |
|---|---|
| ss_cold | 0.724 V |
| tt | 0.749 V |
| ff_hot | 0.766 V |

The start-up time of the full stage still has to be shown with the startup bench.
