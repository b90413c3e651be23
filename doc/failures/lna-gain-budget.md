# LNA gain short of its budget

## What failed
The plan budgets the LNA at 2 gm1 Rcg, 22.9 dB from the available source voltage to the differential output. The lna_gain bench gave 21.9 dB at tt and 20.4 dB at ff_hot (schematic), about 1 dB short at every corner, which took the conversion gain at ff_hot toward the plan's 22 dB floor.

## Cause
The formula leaves out the output resistance of the CG device. At 1.5 mA and L = 0.25 um it is about 2.9 kohm (gds 0.34 mS at tt), in parallel with Rcg near 410 ohm, which costs about 1.1 dB of the CG gain. The CS path is trimmed to balance the CG path, so the loss reaches both outputs.

## Attempts
- Rcg raised to about 460 ohm, with Rcs scaled to match. The CG device ran short of headroom at ss_hot, so the gain there rose only 0.5 dB, the CS gain lost its monotonic steps above code 11 and the ss_hot best code moved to 2. Not kept.

## Fix
R2 in the TIA is about 1.1 kohm instead of 1 kohm, which makes up the loss in the back end. The conversion gain is 24.3 dB at tt and 22.3 dB at ff_hot (conv_gain, schematic, commit b496593).
