# Havris model records

Written by python3 -m havris.model records, which `make model-records` runs; do not edit.

The records come from the pipeline model of the first stage with an ideal back end at 10 MS/s, one set for each parameter file. SNDR is read from coherent records of 8192 samples, and linearity from a code-density ramp of about 64 hits a code. The noise in the parameters is an estimate: the sampled noise is kT frozen on each summing node (C_1 / beta) over C_S + C_1, and the hold noise the OTA's input noise from .noise over the closed loop.

## 1. Corner tt (parameters.json)

The records of this corner are listed in the following table.

| record | result | file | status |
|---|---|---|---|
| SNDR against level | peak 60.69 dB at 0 dBFS | tt_sndr_level.csv | written |
| SNDR against frequency | lowest 60.16 dB at 3.492 MHz (-0.5 dBFS) | tt_sndr_frequency.csv | written |
| INL and DNL, code density | DNL 0.360 LSB, INL 0.376 LSB, 0 missing codes | tt_linearity.csv | written |

## 2. Corner ss_cold (parameters.json)

The records of this corner are listed in the following table.

| record | result | file | status |
|---|---|---|---|
| SNDR against level | peak 60.77 dB at 0 dBFS | ss_cold_sndr_level.csv | written |
| SNDR against frequency | lowest 60.24 dB at 3.492 MHz (-0.5 dBFS) | ss_cold_sndr_frequency.csv | written |
| INL and DNL, code density | DNL 0.360 LSB, INL 0.372 LSB, 0 missing codes | ss_cold_linearity.csv | written |

## 3. Corner ff_hot (parameters.json)

The records of this corner are listed in the following table.

| record | result | file | status |
|---|---|---|---|
| SNDR against level | peak 60.35 dB at 0 dBFS | ff_hot_sndr_level.csv | written |
| SNDR against frequency | lowest 59.74 dB at 3.492 MHz (-0.5 dBFS) | ff_hot_sndr_frequency.csv | written |
| INL and DNL, code density | DNL 0.453 LSB, INL 0.463 LSB, 0 missing codes | ff_hot_linearity.csv | written |
