# havris_ota: open-loop gain at the swing ends

The first cut (PMOS sources and cascodes at L = 0.5 um, input pair 20/0.5 um, 60 uA tail) gave 65.3 dB at the common mode and 61.8 dB with each output 0.3 V off it at ss_cold. The limit was the PMOS side on the high output, where the sources and the cascode sit within about 0.1 V of Vdsat and their output conductance rises steeply.

The sources were made 1 um long, the cascodes 0.75 um and the input pair 48/0.75 um at an 80 uA tail. A0 is now 67.1 dB at the swing ends at ss_cold and 70.0 dB or more at tt and ff_hot.
