# Comparator: +-VR/2 thresholds off by more than 5 mV at two crossings

## 1. Symptom

With no mismatch, the comp bench put the +VR/2 and -VR/2 thresholds at +6.25
and -6.25 mV from ideal at ss, 1.4 V, 85 C, and at -5.25 and +5.25 mV at ff,
1.6 V, -20 C. The budget for the mean of each threshold is 5 mV. The zero
threshold stayed within 0.25 mV, and the locked corners give at most 1.75 mV.

## 2. Cause

The mechanism is the one of "Comparator: threshold shift from unequal
reference holds". At the strobe the latch pair kicks both top plates down, and
the kick reaches the Cref bottom plates, which are held at vrefp by the 10 um
PMOS on the stepped side and at vrefn by the 2 um NMOS on the other. The
widths keep the two holds near balance at the locked corners only. Hot and at
1.4 V the NMOS (1.25 V of gate drive) is the weaker hold, while cold and at
1.6 V the PMOS is.

The comp deck of both crossings was rerun in ngspice with the +VR/2 comparator
at exactly 0.6 V and its inner nodes saved. The top plates differed by less
than 0.4 mV before the strobe in both cases, so the sampled and reference
charges are right. Within 0.4 ns after the strobe the reference nodes moved as
follows.

| crossing | rfp (PMOS hold) | rfn (NMOS hold) | tpp - tpn, 0.2 ns after the strobe |
|---|---|---|---|
| ss, 1.4 V, 85 C | -35.2 mV | -47.3 mV | +3.5 mV |
| ff, 1.6 V, -20 C | -40.0 mV | -33.8 mV | -7.3 mV |

At ss, 1.4 V, 85 C, raising the input by 6.25 mV moved the top-plate
difference before the strobe by 3.8 mV, so the differential kick is the size
of the threshold error, and it has its sign.

## 3. Fix

None is in the cell yet. The error follows the ratio of the PMOS and NMOS
holds, which no fixed pair of widths keeps equal over process, supply and
temperature. It can be made smaller by lowering both hold resistances in
proportion, or by keeping the kick off the top plates during the decision.
