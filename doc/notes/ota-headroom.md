# havris_ota headroom at ss_cold

## 1. Design

The OTA is a folded cascode with an nfet_01v8_lvt input pair, PMOS folding sources and an NMOS cascode output branch. At 1.4 V the PMOS stack above an output at 1.125 V has 0.275 V, so both PMOS devices run near 0.08 V of Vdsat (0.16 to 0.19 uA/um at L = 1 um for the sources, 0.33 uA/um at L = 0.75 um for the cascodes). The vbcp replica in havris_bias holds the sources at about 0.135 V of Vds.

## 2. Table

The table below lists Vds - Vdsat in volts at ss_cold (ss, 1.4 V, -20 C), with the outputs forced differentially about 0.75 V by the ideal loops of the ota_op bench. The column heading is the level of outp, so outn sits at the mirrored level. Every device must keep at least 0.05 V.

| device | role | outp 0.375 V | outp 0.75 V | outp 1.125 V |
|---|---|---|---|---|
| m0 | tail | 0.488 | 0.488 | 0.488 |
| m1 | input (inp) | 0.620 | 0.617 | 0.616 |
| m2 | input (inn) | 0.616 | 0.617 | 0.620 |
| m3 | P source, fixed (outp side) | 0.057 | 0.056 | 0.053 |
| m4 | P source, fixed (outn side) | 0.053 | 0.056 | 0.057 |
| m3c | P source, CMFB (outp side) | 0.058 | 0.056 | 0.054 |
| m4c | P source, CMFB (outn side) | 0.054 | 0.056 | 0.058 |
| m5 | P cascode (outp) | 0.800 | 0.425 | 0.052 |
| m6 | P cascode (outn) | 0.052 | 0.425 | 0.800 |
| m7 | N cascode (outp) | 0.122 | 0.496 | 0.870 |
| m8 | N cascode (outn) | 0.870 | 0.496 | 0.122 |
| m9 | N sink (outp) | 0.094 | 0.096 | 0.098 |
| m10 | N sink (outn) | 0.098 | 0.096 | 0.094 |

Command: `signoff sim signoff/havris.toml ota_op --corner ss_cold --schematic`.

## 3. Margins

The PMOS sources and the cascode on the high side keep only 2 to 8 mV above the 0.05 V limit. A mismatch run, a slower PMOS, or a larger CMFB correction (which moves the CMFB share of the sources away from the fixed share) can take them below it. Bias branch devices are not listed. The upper device of each gate-tied pair in havris_bias (xb8, xb11) works in triode by design.
