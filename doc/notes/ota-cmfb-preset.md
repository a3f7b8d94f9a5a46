# havris_ota: CMFB node started by an initial condition

## 1. Symptom

The SC CMFB node has no DC path, so every row bench set it by `.ic` from a value chosen by vdd
(0.247, 0.450 or 0.675 V). A crossing such as ff at 1.4 V, or a mismatch sample, settles
elsewhere, and from a wrong start the loop needs 10 to 15 conversions while the benches warmed up
for 3 (residue, power) or 8 (thd), and mc judged its first two conversions. In a run from reset
with no initial condition at tt, the operating point left the node at 0.750 V and the outputs at
0.037 V, and the output common mode was still 37 mV below its settled 0.724 V nine conversions
after reset.

## 2. Cause

Nothing in the circuit set the node or the charge of the sense and refresh capacitors before the
first conversion. The node also carries about 2 pF of gate against 100 fF of sense capacitance,
so the outputs move about twenty times any error of the node before the loop has corrected it.

## 3. Fix

While rst_n is low the OTA parks vop on vrefp and von on vrefn through two small switches, holds
the output short off, and ties the CMFB node to vbp. The clock generator keeps ph_x high in reset,
so the refresh capacitors sit between the parked outputs and the node. Every CMFB capacitor then
holds its settled charge: the sense pair holds vbp less the mean of the references, and the
refresh pair holds vbp less each reference. No row bench sets a circuit node any more.

Two other presets were tried at tt with the input at +VR/2. Tying the node to the shorted outputs
parks it at its own balance point (0.4496 against a settled 0.4495 V) but leaves the outputs
there, 0.27 V below their settled common mode. Tying it to vbp with the outputs free leaves them at
the upper rail through reset. With the preset above, the residue of the startup bench (full
scale, alternating sign) is within 1 mV of its settled value from the 5th conversion after reset
at tt, the 7th at ss_cold and the 3rd at ff_hot. The node still sits about 20 mV from its settled
level at tt, so the first holds after reset swing the output common mode before the refresh
removes it; every bench warmed up for 7 conversions. On the extracted core ss_cold needs 9, and
every bench now warms up for 9 (doc/notes/startup-extracted.md).
