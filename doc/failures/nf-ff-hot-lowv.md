# Noise figure and gain at ff_hot_lowv

## What failed
At the corner ff_hot_lowv (ff, 1.71 V, 85 C, resistors and capacitors low) the nf bench gave 9.07 dB against the specification's limit of 9 dB, and conv_gain gave 21.09 dB, the least of any corner (schematic, commit 22b740e, `signoff sim signoff/wurx.toml nf --corner ff_hot_lowv` and the same for conv_gain). At tt the figures were 6.80 dB and 24.32 dB. We aim for 0.5 dB of margin on the noise figure and 1.5 dB on the gain at every corner.

The noise factor of 8.07 was made up of the source (1), the LNA (1.75), the followers (1.36), the folded harmonics (0.57) and the back end from R1 on (3.38). The LNA's own noise figure was 4.45 dB and the static gain from the R1 inputs to the output 2.21.

## Cause
Resistors are 15 % low at this corner, so the LNA gain falls with Rcg, and the low supply and fast devices take a little more. The noise of the back end stays, so its share grows. In the back end the largest terms were R1 (0.97, of which 0.29 from its contact heads), the OTA input pair (0.91), R2 (0.65) and the first-stage loads (0.34). R1 at 380 ohm set both its own noise and the OTA's noise gain, 1 + (R1 + Ron)/R2 referred to the R1 input.

The OTA input pair also had only 63 mV of saturation margin here (see the note on TIA headroom at low supply), which cost loop gain and so static gain.

## Attempts
Noise figure at ff_hot_lowv from scratch runs of the nf bench on copies of commit 22b740e with the change named in the row, schematic.

| Change | NF | Static gain | Kept |
|---|---|---|---|
| none | 9.07 dB | 2.21 | |
| R1 248 ohm | 8.51 dB | 3.05 | in part |
| R1 200 ohm | 8.29 dB | 3.53 | in part |
| R1 248 ohm, R2 1.4 kohm with C2 of six units | 8.39 dB | 3.67 | no, R1 buys more per dB of gain |
| R1 248 ohm, XM1 and its replica twice as wide | 8.40 dB | 3.05 | no, LNA noise figure up 0.06 dB from the load |
| R1 248 ohm, follower at 1.0 mA | 8.37 dB | 3.05 | yes |
| R1 214 ohm, follower at 1.0 mA | 8.21 dB | 3.38 | yes |
| same, with the OTA pair bodies at vdd and load degeneration halved | 8.08 dB | 3.70 | yes |

A bias that tracks the poly resistors was not tried. It would raise the LNA gain at this corner, but it also changes the LNA's input match and currents over the corners, and the steps above were enough.

## Fix
- R1 is about 214 ohm (one 5.73 um wide poly strip), and the follower's dummy load is shortened to match the new mixer path (275 - j170 ohm at 917 MHz, seen from fo).
- Each follower runs at 1.0 mA, with XM1, XM2 and XMps scaled from 0.75 mA at the same density and the mirror ratio at 40.
- The OTA pair bodies sit at vdd, and the load degeneration is about 100 ohm.

The conversion gain rises by 3.8 to 3.9 dB at tt and ff_hot_lowv. The supply current at tt rises by 0.77 mA, of which 0.6 mA is the followers' (both followers drew 1.46 mA at tt before, and lna_gain prints i_fvf_ma = 2.06 mA now).

## Result
Schematic, commit 114f402, `signoff sim signoff/wurx.toml nf --corner CORNER` and the same for conv_gain:

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_hot_lowv |
|---|---|---|---|---|---|
| nf_dsb_db | 6.06 | 5.01 | 6.78 | 7.52 | 8.01 |
| f_backend | 0.90 | 0.56 | 1.12 | 1.68 | 2.00 |
| f_followers | 0.51 | 0.31 | 0.65 | 0.95 | 1.09 |
| baseband_gain | 3.96 | 3.99 | 3.72 | 3.84 | 3.71 |
| conv_gain gain_db | 28.11 | 29.09 | 27.74 | 26.09 | 25.02 |

The supply bench gives 10.86 mA at tt (10.09 mA before).
