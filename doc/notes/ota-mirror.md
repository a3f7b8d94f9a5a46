# havris_ota: folding-source mirror error

With vbp taken from a plain PMOS diode, the fixed folding sources ran at 0.14 V of Vds against 1.1 V in the diode and delivered about 30 % less current than mirrored. The CMFB share then had to make up the difference, so the CMFB node sat 40 mV below vbp, its devices gained Vdsat and lost the 0.05 V headroom at ss_cold. The same offset also moves the output common mode that the switched-capacitor CMFB settles to.

The vbp diode is now cascoded by a replica of the output cascode on vbcp, so the replica source sees the same Vds as the folding sources. The NMOS branches that mirror vbp (vbn and vbcn) are cascoded the same way. The CMFB node now sits within 5 mV of vbp at ss_cold.
