# Design notes

The macro follows the plan in "Wake-up receiver front end: architecture" with the fixes of its design review. This note lists where the first transistor-level cut departs from that plan, and why. Figures are from the schematic, from `signoff run signoff/wurx.toml` on commit b496593 unless a note in doc/failures is named for them, with the bench beside each.

## Gain
The plan's LNA gain of 2 gm1 Rcg (22.9 dB) leaves out the output resistance of the CG device, about 2.9 kohm beside Rcg, which costs about 1.1 dB. The LNA gives 21.9 dB at tt, 23.0 dB at ss_cold, 22.6 dB at ss_hot and 20.4 dB at ff_hot (lna_gain). Raising Rcg was tried and dropped, because the CG device then runs short of headroom at ss_hot. R2 is about 1.1 kohm instead of 1 kohm, which makes up the loss at the LO edges. The conversion gain is 24.3 dB at tt, 25.3 dB at ss_cold, 24.2 dB at ss_hot and 22.3 dB at ff_hot (conv_gain).

## Followers
- Each follower runs at 0.75 mA instead of 0.5 mA, with XM1, XM2 and the current source scaled together, because the followers' noise was 1.8 of the noise factor at ff_hot (the note on the noise figure at ff_hot). The followers now take 1.5 mA in all.
- The mirror gates of the follower's current source and replica sit behind 9 kohm and 0.2 pF, which keeps the bias block's noise out of the follower current.
- A dummy load (a copy of the mute switch, a resistor and 2 pF to vss) is switched onto the follower output while it is muted. Without it the muted follower's input admittance moves and the half-path gains shift by 0.12 dB. It carries no DC.

## TIA
- The first-stage NMOS loads are twice as wide and each sits on about 200 ohm of poly, which lowers their noise current. Together with the wider input pair this took the back end's share of the noise factor at ff_hot from 4.44 to 2.71 (nf, and the note on the noise figure at ff_hot). The CMFB diodes use the same units, so the mirror ratio of 16 holds at every corner.
- Each first-stage node has a 25 uA PMOS pull-up, and the loads follow the CMFB amplifier. With both outputs at vdd the pair is cut off, the loads turn off and the pull-ups lift the first stage, so the TIA cannot latch with its outputs at vdd.
- The input pair is 960 um wide at 0.6 mA a side, near moderate inversion.
- The output common mode lies within 3 mV of vcm at every corner.

## LNA bias and trim
The CS gate was first biased from one 5/0.15 um diode finger mirrored 74:1 into the CS device. Its threshold mismatch moved the CS/CG gain ratio by 0.39 dB per sigma (the sensitivity runs in the note on the best trim code), and over 30 mismatch samples the best trim code ran from 0 to 9 at ss_hot. The 50 uA of ib_cs is now multiplied by 8 inside the LNA (a long NMOS pair and a PMOS mirror) into an 8-finger diode at the CS device's finger density. This adds about 0.4 mA to the LNA. The multiplier's 320 um PMOS output is 1 um long and is the only off device in its path in power-down, and the vdd_rf share of pd_current at ff_hot stayed at 0.29 uA. The change brings the estimated ratio mismatch to 0.19 dB rms at tt. Over 30 samples the best code now lies between 3 and 11 at every corner (balance).

The trim legs are as planned in kind: a fixed 185 ohm poly resistor with four binary-weighted legs of 3.71 kohm, 1.86 kohm, 928 ohm and 464 ohm, each with its own PMOS switch at vdd_rf. Code 8 gives about 138 ohm, and the range is about -2.0 to +2.1 dB around code 8 in steps of 0.20 to 0.33 dB.

## Noise estimate
The nf bench splits the cascade at the R1 inputs. Everything ahead of R1 (source, bond wire, LNA, followers, mute switches and bias) comes from .noise of the whole macro at fLO and at 3, 5 and 7 fLO, folded by 1/n^2 with both sidebands. Harmonics above 7 fLO are counted at the 7 fLO level. R1, the switches, the TIA and the LO buffer come from a static .noise run at 2 MHz, in which Cdc is bypassed by 1 uF so that the TIA sees the source of R1 + Ron that it sees through the commutating switches in operation. A static run of the followers at 2 MHz would count their flicker noise and the bias noise at the IF, which the mixer moves away in operation.

## Supply current at tt
| Supply | Current | Plan |
|---|---|---|
| vdd_rf (LNA) | 5.73 mA | 5.5 mA |
| vdd_bb (followers, TIA, bias) | 3.79 mA | 3.3 mA, with the followers at 1.0 mA |
| vdd_lo (LO buffers) | 0.57 mA | 1.5 mA |
| Total | 10.09 mA (supply) | 10.3 mA, limit 12 mA |
