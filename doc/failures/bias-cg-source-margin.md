# Saturation margin of the CG replica's source

## What failed
XMPCG, the 100 uA PMOS source into the CG replica in wurx_bias, kept 29.6 mV of saturation margin at ss_hot and 42.5 mV at ss_cold, under the saturation row's 50 mV (saturation bench).

## Cause
The replica's gate, vg_cg, is the CG device's Vgs above rf_in, near 1.53 V at ss_hot, which leaves XMPCG 0.18 V of Vsd at 1.71 V against a Vdsat of 0.15 V.

## Attempts
XMPREF, XMPCG and XMPCS at twice their widths gave XMPCG 58 mV at ss_hot, but pgate rose and the master cascode XMPREFC kept only 2.8 mV at ff_hot (finding U1 of the design review), and the settle pulse grew by 31 %.

## Fix
The bias block keeps its widths. The LNA's sink and the replica's 15 units are about 290 ohm instead of 330 ohm, so rf_in and vg_cg sit about 60 mV lower. XMPCG keeps 92.8 mV at ss_hot, and the least margin of the row is the master cascode's 60.6 mV at ff_hot (`.ci/run` on commit a6e6f4c).
