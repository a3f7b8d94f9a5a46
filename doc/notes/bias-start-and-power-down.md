# havris_bias: bias late at reset release, and its power-down

## 1. Symptom

On the extracted core the startup bench found vbn at 0.104 V (settled 0.63 to 0.66 V), vbcn at
0.178 V (about 0.88 V) and vbp's Vsg at 0.96 V (1.04 to 1.07 V) when rst_n rose at tt. The
tail, sinks and N cascodes of the OTA were still off, the CMFB share of the PMOS sources could
not hold the output common mode, and the CMFB node wound up. The residue was valid only from the
5th conversion after reset at tt and the 9th at ss_cold, so every bench warmed up for nine
conversions.

## 2. Cause

The four 2.5 uA branches of havris_bias charge about 1 pF of OTA gates each (2.1 pF on vbp with
the CMFB share), and vbp lags the supply ramp, so the N lines, which mirror vbp, follow it late.
Four times the branch current made the bias ready at the release in one trial, at about 40 uW of
static power.

## 3. Fix

Each branch gets seven switched copies of itself (m = 7), on only while the stage is held in
reset and not powered down. The copies keep the branch densities, so a line sits at its own
level when they drop out. Each copy is switched where its drop does not move the mirrored
current: at the drain of a sink, between a PMOS source and its cascode, or under an NMOS diode
stack. With the copies' switches first placed at the sources of the long upper devices, vbcp sat
8 to 9 mV below its level until the copies dropped out; moved to the drain, every line is within
1.6 mV of its level in a static run of the bias with the OTA at every corner. The copies draw no
current while the stage converts, so the static power is unchanged.

The same copies speed the wake from power-down. pd opens every branch and parks vbp and vbcp on
vdd and vbn and vbcn on vss, so that every OTA device is off. When pd falls, the stage stays in
reset with the copies on until a 0.8 pF capacitor precharged in power-down has been discharged
by a 2.5 uA mirror of ibias to the threshold of an inverter. The lines arrive within 5 mV in 220
to 280 ns (ff_hot to ss_cold); the delay is 290, 350 and 470 ns at ff_hot, tt and ss_cold. A
first delay from a 1 um mirror device spread from 357 to 764 ns over the same corners, because
the narrow device's current moved with the corner.

Figures of `signoff sim signoff/havris.toml startup` (ss_cold and tt) and `powerdown` (every
corner), run on the uncommitted working tree after commit 494b3c6, before the top level's
wire loads were added:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| bias line farthest from its level at the release of rst_n (mV) | 3.99 (vbcn) | 7.21 (vbcn) | not run |
| first valid conversion after reset | 2nd | 3rd | not run |
| supply current in power-down (uA) | 0.011 | 0.0005 | 2.36 |
| wake, pd falling to the first valid residue (us) | 0.456 | 0.606 | 0.406 |

With the top level's wire loads in, the CI run of commit ed4532b gave bias_ready 4.1, 7.2
and 7.0 mV at tt, ss_cold and ff_hot (limit 10 mV), the residue valid from the 2nd conversion
after reset at tt and ff_hot and the 3rd at ss_cold, and the power-down figures above unchanged
(signoff/havris.toml rows bias_ready, pd_current_tt, pd_current, wake and wake_freeze). A first
version of the startup bench ran 10 conversions after reset and read the settled bias over the
last of them, 1 us after the release. vbcn is still recovering then from the common-mode swing of
the first holds (836 mV 0.2 us after the release, 894 mV after 1 us, 896 mV after 2 us at
ss_cold), so that version read 8.9 mV at ss_cold where the settled line is 7.2 mV away. The bench
now runs 16 conversions.

## 4. First conversion after reset

The CMFB node is still preset to vbp, about 20 to 30 mV from its operating level, so the output
common mode rises to 0.96 V (tt) and 0.95 V (ss_cold) in the first holds after reset and settles
over five to eight conversions. The residue of the first conversion at tt is 13.7 mV from its
settled value, and that of the second at ss_cold 7.3 mV; from the 2nd conversion at tt and the
3rd at ss_cold every residue is within 1 mV. This is left as it is: every bench now warms up for
three conversions, and the mc bench judges its residues from the 7th.

## 5. Comparator latch in power-down

The first power-down runs read 114 uA at ff_hot and 1.4 uA at ss_cold. The operating point of
the sleeping stage left the comparators' output SR latches at their metastable midpoint, since
nothing had ever strobed them and the clock is stopped, and the decode's muxes behind them
conducted from rail to rail. A transient cannot leave that point without a disturbance. Each
comparator's output is now pulled low while the stage is in reset or power-down (rst_stage from
havris_bias), so the decisions and every code line downstream sit at a defined level there, and
the current fell to the figures above.

## 6. Nodes in power-down

Every bootstrapped switch is open in power-down (ph_s, ph_x and ph_h low, the output short held
off by the stage's reset, tp_on low), so each boost capacitor sits between vdd and vss through
its precharge devices and no node is left floating above vdd. An operating point of the
sleeping core with every cell schematic (not a row, run outside signoff with the deck's corner
header at tt and ff_hot) put every node between 0 V and vdd, the highest 1.1 uV above vdd.
