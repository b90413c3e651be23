# Saturation margin of the CG replica's source

## What failed
XMPCG, the 100 uA PMOS source into the CG replica in wurx_bias, kept 29.6 mV of saturation margin at ss_hot and 42.5 mV at ss_cold, under the saturation row's 50 mV (saturation bench).

## Cause
The replica's gate, vg_cg, is the CG device's Vgs above rf_in, near 1.53 V at ss_hot, which leaves XMPCG 0.18 V of Vsd at 1.71 V against a Vdsat of 0.15 V.

## Fix
XMPREF, XMPCG and XMPCS are twice as wide at the same currents, and XMPDLY with them so the settle pulse keeps its length. XMPCG now keeps 58 mV at ss_hot and 70 mV at ss_cold (`signoff sim crossings/wurx_crossings.toml saturation --schematic`, LNA schematic). The wake-up and bias start-up times did not move by more than 0.06 us.
