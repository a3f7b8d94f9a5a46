# Startup bench: a dead stage read as valid

The startup figure took the residue as valid once every later hold lay within 1 mV of the last
one. A stage railed at a constant output meets that from its first hold, and the full-scale DC
input never changed the code, so a dead stage passed.

The input now alternates between +FS and -FS every conversion, so each conversion takes the
other code and its residue the other swing end. The measurement requires the settled residue of
each level within 5 mV of the ideal 2 VIN - K VR and the output common mode within 50 mV of the
mean of the references, and fails otherwise. Validity is judged against each level's own settled
residue, and the bench prints the number of conversions after reset until it holds. A test feeds
a railed record, which must fail.
