# Start-up on the extracted core: nine conversions at ss_cold

## 1. Symptom

The first sign-off on the extracted OTA and array (`signoff run signoff/havris.toml` on commit
1ca065b, outside CI) met every row, but its startup bench found the residue valid only from the
9th conversion after reset at ss_cold (5th at tt, 4th at ff_hot), while every row bench warmed
up for 7. On the schematic the same bench gave 7 at ss_cold.

## 2. Cause

The output common mode leaves its parked level as soon as reset ends and runs to the upper rail
for about three conversions, on the schematic as on the extracted core. At tt the outputs sit at
1.24 V 20 ns after the release and near 1.5 V through the next three holds, then swing down to
about 0.3 V before they settle. The CMFB node is preset to vbp, about 20 mV from its settled
level (doc/notes/ota-cmfb-preset.md), and the node's 2 pF of gate moves the outputs about twenty
times that before the refresh corrects it. The drawn wiring slows the recovery at ss_cold by two
conversions.

## 3. Fix

The residue, thd, settle and power benches warm up for 9 conversions, and the mc bench converts
twice at VR/4 after its six threshold-window points, so that it judges residues from the 9th
conversion. The testmode bench's first frozen hold already comes after the 10th. A start that
does not leave the parked common mode (a preset nearer the node's settled level) was not found
in this round; the startup row (at most 2 us) is met with 1.0 us at ss_cold.

The bias fast start of havris_bias (doc/notes/bias-start-and-power-down.md) later made the
residue valid from the 2nd conversion at tt and ff_hot and the 3rd at ss_cold, and every bench
now warms up for three conversions.
