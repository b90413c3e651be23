# Noise figure with the extracted 35-finger CS stage

## What failed
With the CS stage at the CG device's length and current density in 35 fingers (3.5 mA, gm near 31 mS), the noise figure at ff_hot_lowv was 8.66 dB on the schematic and 9.27 dB with the LNA extracted, against the 9 dB limit; ff_hot gave 9.11 dB (`signoff sim signoff/wurx.toml nf saturation --corner ff_hot_lowv,ff_hot,ss_hot`, extracted LNA, other blocks schematic).

## Cause
Two things add up. The CS device's share of the noise factor rose from 0.76 to 1.82 when its gm fell from about 54 mS (0.15 um, 10 uA/um) to 31 mS. The extraction then lowered both LNA output gains by about 1 dB (the phase-trim capacitors, the fixed capacitor on out_cg and the drawn load array's capacitance), so the followers' share rose from 1.12 to 1.53 and the back end's from 2.00 to 2.67.

## Attempts
Extracted LNA at ff_hot_lowv, with the phase-trim MIM units and XCpg resized in the extracted netlist only:

| Trim unit, XCpg | nf_dsb_db | Largest phase error over the codes at tt, deg |
|---|---|---|
| 3.2 um, 7.6 um | 9.27 | 1.8 |
| 2.6 um, 6.8 um | 9.19 | 3.5 |
| 2.0 um, 6.0 um | 9.12 | 5.0 |

Smaller capacitors bought 0.15 dB and gave up most of the phase trim.

## Fix
The CS stage is 45 fingers at 4.5 mA (gm near 39 mS), with the load units shortened to 10.45 um (legs 8.04 um) and Rcg at 14 units so that the balance and the trim's centre stay where they were, and the cascode at 22 fingers. The noise figure at ff_hot_lowv is 8.94 dB on the extracted LNA, 0.06 dB inside the limit. The LNA takes about 6.5 mA. The trim unit could not grow to match the larger leg conductance (3.6 um units clashed with the switch columns in the layout), so the phase error sits near 5 degrees at every code instead of near 1 degree.
