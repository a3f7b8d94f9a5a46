# THD measurement: a record of another frequency read as passing

A 29-cycle record given to `python3 -m havris.post thd` printed THD = +90.2 dBc and exited 0,
because the fundamental was assumed in bin 13 and the true one was counted among the
harmonics. A record taken at the wrong input frequency would pass unseen whenever its energy
happened to land in a bin that is not a harmonic.

The spectrum now fails unless the named bin holds the largest component other than DC, for THD and
SNDR alike, and a test feeds the 29-cycle record.

The gain printed beside THD read VIN at the mid-crossing of ph_se, 0.5 to 1 ns after the top-plate
reset opens, which lowers the gain reading at higher input frequencies. It now reads VIN at the
rising crossing of ph_seb, the gate of the top-plate reset PMOS.
