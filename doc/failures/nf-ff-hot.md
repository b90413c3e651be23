# Noise figure over the limit at ff_hot

## What failed
The nf bench gave a double-sideband noise figure of 9.72 dB at ff_hot against the specification's limit of 9 dB (7.66 dB at tt, 6.20 dB at ss_cold, 8.30 dB at ss_hot, schematic). At ff_hot the noise factor of 9.38 was made up of the source (1), the CG device (0.23), the CS device (0.73), the sink (0.22), the rest of the LNA (0.43), the followers with their bias (1.80), the folded harmonics (0.53) and the back end from R1 on (4.44).

## Cause
The resistors are low at ff_hot, so the gain from the source to the R1 inputs falls from 6.06 at tt to 4.41, while the output noise of the back end stays near 17 nV/sqrt(Hz). The back end and the followers therefore weigh about twice as much as at tt.

- In the back end, 42 % came from the OTA's first-stage loads XML1 and XML2. At ff_hot they ran at gm/Id near 7.6 (4.9 mS each), and the lvt NMOS model gives them about twice the drain noise per unit gm of the PMOS input pair. The input pair made 23 % and R1 made 19 %.
- In the followers, XM1 made about 1.1 of the noise factor and its current source XMps 0.33. The bias block's mirror devices and the follower's own diode added 0.25 through the mirror gates.

## Attempts
Each figure is nf_dsb_db at ff_hot on the schematic, from scratch runs of the nf bench unless marked.

| Change | NF at ff_hot | Cost or reason not kept |
|---|---|---|
| None | 9.72 dB | |
| Load source degeneration near 115, 185 and 240 ohm, loads as drawn | 9.25, 9.17, 9.12 dB | ncm rises by the drop, toward the CMFB pair's limit |
| Same, loads twice as wide | 9.28, 9.17, 9.10 dB | |
| Loads twice as wide, about 350 ohm | 9.03 dB | XMC1 in triode at ff_hot (0.17 V across it), output common mode 52 mV below vcm |
| CMFB pair bodies at vdd, degeneration with resistors of different widths | not run for NF | common-mode offset still 27 mV at ss_cold, because a wide and a narrow poly resistor do not track over corners |
| Unit resistors, ratio 16, CMFB tail at 78 uA | not run for NF | common-mode offset 21 to 33 mV, because XMT's higher drain voltage raises the pair tail above its mirror ratio |
| Input pair twice as wide (960 um) | -0.2 dB | kept |
| Input pair at L = 0.35 um | 9.47 dB | the OTA lost gain (static gain 2.30 to 1.57), rejected |
| Input pair three times as wide | -0.07 dB more | too little for the area |
| XMps degeneration near 340 and 630 ohm, diode and replica at 20 times | 9.59, 9.55 dB | at ss_cold the diode drop leaves the bias block's sink in triode and the follower current falls from 0.47 to 0.38 mA |
| XMps, diode and replica at L = 1 um | 9.67 dB | little gain |
| Low-pass on the mirror gates, 20 kohm and 0.2 pF | 9.60 dB | kept at 9 kohm, which does as well |
| XM1 and its replica twice as wide | 9.49 dB | LNA imbalance up by 0.1 dB, larger input capacitance |
| Follower scaled to 0.75 mA (XM1, XM2, XMps) | 9.44 dB | 0.5 mA more supply current, kept |
| R2 doubled, C2 halved | 8.67 dB with the first degenerated loads | 6 dB more conversion gain, outside the gain plan |
| R2 raised 1.5 times, C2 reduced to match, on the fixed design | 8.22 dB | 3.5 dB more conversion gain, not kept |

## Fix
The TIA and the follower were changed as follows.

- The first-stage loads are twice as wide (96 um) and each sits on four 800 ohm poly units in parallel. Each CMFB diode is two fingers of a load on four of the same units in series, so the mirror ratio stays at 16 at every corner. The drop is about 0.12 V, and the load noise falls to about a quarter.
- The CMFB pair bodies are tied to vdd. The body effect lifts ctail by about 0.1 V, which keeps XMC1 in saturation at ff_hot now that ncm is higher.
- The CMFB tail is 70 um (84 uA), so that 16 times half of it equals the load current. The output common mode now sits within 3 mV of vcm at every corner (it was 12 to 33 mV low before).
- The input pair is 960 um wide, which brings it near moderate inversion (gm near 6.8 mS at ff_hot).
- The follower runs at 0.75 mA with XM1, XM2 and XMps scaled by 1.5 at the same current density, so the replica still sets its level. The mirror gates of XMps and the replica sit behind 9 kohm and 0.2 pF.
- The follower's compensation capacitor is 150 fF, which restores the phase margin of the wider follower and trims the noise at the LO harmonics.
- XMmu_pa and the enable inverter's XMen_p are 0.35 um long. Each was the only off device between vdd and vss in power-down, and together they leaked about 80 nA per follower at ff_hot.

## Result
Schematic, whole macro, after the fix:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| nf_dsb_db | 6.78 | 5.56 | 7.43 | 8.47 |
| f_backend | 1.44 | 0.89 | 1.71 | 2.72 |
| f_followers | 0.62 | 0.36 | 0.76 | 1.15 |
| tia_loop pm_dm_deg | 74.4 | 82.4 | 74.7 | 69.7 |
| tia_loop pm_cm_deg | 53.3 | 57.2 | 56.5 | 51.4 |
| fvf_loop pm_deg | 63.1 | 62.7 | 63.6 | 66.8 |
| lna_gain mute_shift_db | 0.008 | 0.005 | 0.010 | 0.013 |

The conversion gain is 24.5 dB at tt and 22.3 dB at ff_hot. The active supply current at tt is 9.55 mA (9.04 mA before), and the power-down current at ff_hot is 0.38 uA (0.53 uA before). The common-mode phase margin of the TIA fell from about 65 to 51 degrees at ff_hot, which still clears the 45 degree limit.

The latch recovery still works. In a transient outside the benches, from both outputs held at vdd until en rises, with both loads of the tia_loop bench, the output common mode is within 10 mV of its final value 0.22 us after en at tt, 0.35 us at ss_cold, 0.15 us at ss_hot and 0.11 us at ff_hot.

The largest remaining terms at ff_hot are the LNA itself (about 2.6 of the noise factor including the source), R1 and the input pair in the back end, and XM1 in the followers. A higher R2 would buy about 0.25 dB more, at the price of 3.5 dB more conversion gain than the gain budget plans.
