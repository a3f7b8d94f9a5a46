# Drawn core: the failures of the first cuts

The first cuts of layout/draw_core.py were judged by `signoff run
signoff/havris_ota.toml` and `signoff run signoff/havris_capdac.toml` on the
working tree, before the layout was first committed. Four things failed or
fell short; each is fixed in the committed script.

## 1. Metal3 notches at the pins

**Symptom.** A standalone drawing of the w = 4 switch passed LVS at once, but
DRC reported 16 KLayout m3.2 and 64 Magic met3.2 errors (metal3 spacing under
0.3 um), all at the top edge of the transistors.

**Cause.** The pins were 0.4 um wide and their via2 pads 0.5 um. Where a
strap's via2 pad and the pin's end pad came 0.1 um apart, the 0.05 um steps
of the pin between them formed a notch that both decks read as a spacing.

**Fix.** Pins are as wide as their pads (0.5 um) at a pitch of at least
0.85 um, so a pin and its pads are one rectangle.

## 2. Diffusion out of reach of a tap

**Symptom.** The OTA with fingers of 20 to 23 um passed LVS and the KLayout
deck, but Magic reported 11 LU.2 and 53 LU.3 errors (N diffusion farther than
15 um from a P tap, P diffusion from an N tap).

**Cause.** A row had one tap at its start, and each tap was 0.8 um tall at
the channel edge of its row, while the fingers reached 23 um away from it.

**Fix.** The row puts a tap before every element whose far edge would lie
more than 11 um from the last tap, and each tap reaches as deep as the
deepest diffusion of its segment.

## 3. Wiring on the OTA's folding nodes and switch gates

**Symptom.** The first OTA (fingers of 10 to 11.5 um, one routing channel
with tracks at a 0.6 um pitch in name order, the switches' transistors
spread along both rows) extracted 181 and 168 fF on foldp and foldn, 106 and
102 fF on the outputs and 40 to 50 fF on each switch's boosted gate (the
schematic estimated 5 fF and 1 fF). Its open-loop GBW at ss_cold fell from
121.6 MHz on the schematic to 105.5 MHz.

**Cause.** The rows were 300 um long, so the folding nodes' tracks crossed
most of the cell; tracks 0.2 um apart coupled to their neighbours; the
PMOS-row pins of the folding nodes came down past 50 tracks to reach theirs;
each switch's gate net joined devices 100 um apart.

**Fix.** Fingers of 20 to 23 um halve the rows; every switch is a column of
its own, its NMOS across the channel from its PMOS; tracks are 0.8 um apart;
the track order puts the NMOS row's nets low and the PMOS row's nets (the
folding nodes last) high. The folding nodes then carry 101 and 99 fF, the
outputs 104 and 105 fF, the switch gates 25 to 27 fF, and the GBW at ss_cold
is 110.5 MHz.

## 4. One-sided coupling onto the summing nodes

**Symptom.** The first array extracted 1.64 fF from bhn (the N side's C_H
bottom plate) onto sump but 0.10 fF from bhp onto sumn, and 0.19 fF from b1n
onto sump against 0.01 fF the other way.

**Cause.** In the channel the track of sump lay next to bhn's. A bottom plate
beside a summing node adds to that capacitor's share on one side only.

**Fix.** Each summing node's track lies between a reference track and the
empty ph_se track, never beside a bottom plate, and the P side's switches
stand left of the array with the N side's in mirror order on the right. The
own-side couplings are then 9.5 to 9.7 fF (C_S, C_1) and 5.1 to 5.5 fF (C_H)
on both sides, and no cross term is above 0.2 fF.
