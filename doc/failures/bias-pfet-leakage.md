# Bias block power-down leakage from short PMOS

## What failed
With en low at ff_hot (1.89 V, 85 C), wurx_bias drew 452 nA from its supply, against a block allowance well under 0.2 uA. Every off PMOS of length 0.15 um contributed: the settle output stage (122 nA), the vcm divider switch (118 nA), the enable buffer and the delay inverter (80 nA each) and the NOR stack (53 nA).

## Cause
The kit's pfet_01v8 model at L = 0.15 um leaks about 44 nA per um of width at ff_hot with Vgs = 0. At L = 0.25 um the same device leaks about 2.5 pA per um, and at 0.35 um less still. The nfet_01v8 at L = 0.15 um leaks about 41 pA per um, so only the PMOS matter.

## Fix
Every PMOS in the block is now at least 0.35 um long. The block leaks 0.27 nA at ff_hot (transient, en low, bench reference excluded). Any other block with an off pfet_01v8 at L = 0.15 um in power-down meets the same leakage.
