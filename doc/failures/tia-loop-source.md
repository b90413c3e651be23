# TIA loop measured on the wrong source

## What failed
The tia_loop bench fed the TIA through 420 ohm and 10 pF to ground, while the follower's Cdc is 4.46 pF at ff_hot and its source is the follower, R1 and the mute switch. At high frequency the feedback factor is the divider of C2 against the source capacitance, so the larger capacitor hid part of the loop gain. With the real value the differential margin at ff_hot fell from 69.65 to 61.2 degrees against the specification's 60.

The bench now loads each TIA with both followers (wurx_fvf with R1, Cdc, the mute switch and their bias from the bias block), with about the LNA's output resistance on the follower inputs, and with the mixer switches held in one phase by the LO buffer. Both specified loads stay.

With that source, with R1 at 214 ohm and the follower at 1.0 mA, and with the TIA and bias block of commit 22b740e, the margins were (schematic, scratch runs of `signoff sim signoff/wurx.toml tia_loop --corner CORNER`):

| Margin | tt | ss_cold | ss_hot | ff_hot | ff_hot_lowv |
|---|---|---|---|---|---|
| pm_dm_deg | 66.4 | 76.8 | 68.1 | 58.8 | 61.1 |
| pm_cm_deg | 52.8 | 57.0 | 56.8 | 50.8 | 53.7 |

## Cause
The zero resistor Rz was about 200 ohm, close to 1/gm of the output device XM3 (about 200 ohm at 0.31 mA), so it did little more than cancel the right half-plane zero. The output pole near 200 MHz then took most of the phase at a crossover of 60 to 70 MHz.

## Attempts
Scratch runs of the same bench with Rz alone changed:

| Rz | Least pm_dm_deg | Least pm_cm_deg | Note |
|---|---|---|---|
| 300 ohm | 70.5 (ff_hot) | 57.2 (ff_hot) | |
| 400 ohm | 81.3 (ff_hot_lowv) | 63.4 (ff_hot) | kept |
| 600 ohm | 79.7 (ss_cold) | 74.6 (ff_hot) | crossover 352 MHz at ss_cold, too close to parasitic poles |

## Fix
Rz is about 400 ohm (2.85 by 2.25 um), so the left half-plane zero sits near the crossover. At ss_cold the loop gain stays within 3.5 dB of unity from 100 to 300 MHz, with the phase between -63 and -82 degrees over that range, so the margin does not depend on where the crossover lands. The gain margin is 27 dB at ss_cold.

The planted fault tests/faults/tia_miller_cap.patch cuts every Miller unit to 3 by 30 um. On a patched copy the bench gave pm_dm_deg of 41.5 (tt), 45.2 (ss_cold), 42.0 (ss_hot), 38.2 (ff_hot) and 38.6 degrees (ff_hot_lowv), so tia_pm_dm fails at every corner.

## Result
Schematic, commit 114f402:

| Margin | tt | ss_cold | ss_hot | ff_hot | ff_hot_lowv |
|---|---|---|---|---|---|
| pm_dm_deg | 101.7 | 104.3 | 104.9 | 85.0 | 84.6 |
| pm_cm_deg | 69.0 | 77.3 | 73.2 | 61.4 | 62.3 |
| fc_dm_mhz | 112 | 251 | 104 | 85 | 81 |
