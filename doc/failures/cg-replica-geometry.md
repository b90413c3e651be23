# CG replica no longer matched the CG device

## What failed
The CG device of the LNA was changed to 15 fingers of 5.33/0.25 um, for an output resistance near 3 kohm against Rcg, while the replica in wurx_bias that sets vg_cg stayed a 4/0.15 um finger. The replica then set the gate for a device of another threshold and current density, so the CG current no longer followed the replica's 100 uA times 15 over the corners. The LNA benches had been run with a bench copy of the replica, which hid it.

## Cause
A geometry change in one block that the matched device in another block did not follow.

## Fix
The replica XMREP is one finger of the CG device (5.3333/0.25 um) over 15 units of the sink geometry. The LNA benches now run on the real bias block, so a replica that stops matching shows in s11, lna_gain and conv_gain. The CG current is 1.48 mA at tt (lna_gain, schematic, commit b496593).
