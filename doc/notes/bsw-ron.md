# On-resistance of the switches

## 1. Method

The testbench bsw_ron holds each bootstrapped switch on and forces 10 mV across it, with the driven
terminal stepped from 0.3 to 1.2 V. The reference and top-plate reset switches are measured at the
level they pass (vrefp for the PMOS, vrefn for the NMOS), because they never carry any other level.
Each figure is the worst over the sweep, read 25 to 30 ns after turn-on.

## 2. Results

The table gives the worst on-resistance in ohms from `signoff sim signoff/havris.toml bsw_ron --corner CORNER`.
Every bootstrapped switch is worst at 1.2 V, where body effect is largest.

| switch | w or W (um) | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| havris_bsw, sampling | 10 | 120 | 126 | 123 |
| havris_bsw, flip, output short, comparator bank | 4 | 279 | 304 | 270 |
| havris_bsw, CMFB, test gate | 2 | 557 | 617 | 533 |
| C_S reference PMOS | 6 | 913 | 1092 | 770 |
| C_S reference NMOS | 2 | 586 | 692 | 534 |
| C_H reference PMOS | 3 | 1894 | 2284 | 1591 |
| C_H reference NMOS | 1 | 1249 | 1538 | 1105 |
| top-plate reset PMOS | 8 | 680 | 813 | 575 |

The flip switch needs at most 2 kOhm from 0.3 to 1.2 V at ss_cold and has 304 ohm.
