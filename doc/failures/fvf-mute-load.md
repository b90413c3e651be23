# Follower mute moves the LNA output gain

## What failed
The lna_gain bench compares the LNA output gains at 917 MHz with either follower muted against both active. With the mute switch alone after the follower, the shift was 0.116 dB at tt, 0.113 dB at ss_cold, 0.127 dB at ss_hot and 0.115 dB at ff_hot (schematic, whole macro at its operating point), against the project limit of 0.1 dB. The tester reads the CG-only and CS-only gains in these modes, so the shift goes straight into the trim code.

## Cause
Opening the series switch removes the follower's own load (R1, Cdc, the mixer switch and the TIA input, about 417 - j116 ohm at 917 MHz). The follower then carries no signal current, so the drain of XM1 (loop_a) swings about -0.08 times the gate instead of -0.52 times, and the follower gain rises from 0.95 to 0.98. Both the Miller current through Cgd and the bootstrapped current through Cgs of XM1 change, and the admittance that the follower input puts on the LNA output moved from -48 + j135 uS to -6 + j95 uS. On the 400 ohm node of out_cg that is about 0.1 dB. The DC level of the follower was never disturbed.

## Fix
Each follower has a dummy load that is switched onto its output while it is muted: a copy of the mute switch, a resistor and a 2 pF MIM capacitor to vss. It is sized to 414 - j126 ohm at 917 MHz, close to the mixer path, so the follower's drain swing and input admittance stay nearly the same in both modes. The mute remains a series switch after the follower, and the dummy carries no DC, so the follower keeps its level. With both switches off the dummy's drain capacitance is the only change in normal operation, and the LNA gain moved by less than 0.01 dB.

## Result
mute_shift_db is now 0.0039 dB at tt, 0.0023 dB at ss_cold, 0.0046 dB at ss_hot and 0.0080 dB at ff_hot (schematic). The dummy also holds the loop of a muted follower close to the active one. In the fvf_loop bench at tt the muted phase margin rose from 59.0 to 65.9 degrees, while the active margin fell from 67.5 to 65.4 degrees because of the drain capacitance of the open dummy switch.
