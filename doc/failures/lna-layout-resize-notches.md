# Metal 4 notches after the load array was resized

## What failed
With the CS stage at 45 fingers and the load units shortened to 10.45 um, the drawn LNA failed DRC with two metal 4 spacing errors (m4.2, met4.2): the out_cg port line started 0.2 um above the out_cs landing, and the out_cs landing's via pads stood 0.03 um out of its 0.8 um line over a 0.21 um run. A first fill of both gaps shorted out_cg to out_cs in LVS. The script's own checks also stopped the build on the cascode drain strap (1.3 um of metal 3 for 4.5 mA) and, with 3.6 um phase-trim units, on four metal 3 clashes between the trim switches' lines.

## Cause
The array's new height moved the out_cg strap and the out_cs landing under the port lines, whose start was taken from the out_cs strap for both outputs.

## Fix
Each output's port line starts at its own strap, the landing's line takes the width of its via pads down to the jog, and the cascode drain strap is 1.4 um. The phase-trim units stay 3.2 um. `signoff run signoff/wurx_lna.toml` ends SIGNOFF PASS (`.ci/run` on commit a6e6f4c).
