# CG gain and noise figure lost to the CG source wiring

## What failed
When the LNA is extracted with wire resistance, the noise figure misses its 9 dB limit. It is 10.29 dB at ff_hot_lowv and 8.78 dB at tt, against 8.94 and 7.28 dB with capacitance only. We ran nf at both corners on a copy of signoff/wurx.toml whose LNA has parasitics = "rc", at commit eb70ebd, with the other blocks simulated from their schematics. Each noise share at ff_hot_lowv rises with wire resistance:

| Share of the noise factor | Capacitance only | With wire resistance |
|---|---|---|
| LNA | 2.44 | 4.54 |
| Followers | 1.44 | 1.69 |
| Back end | 2.53 | 2.95 |

`make rc` on the same commit (doc/rc.md) shows the same step in the LNA's own figures:
- The CG gain falls by 1.46 dB at tt and by 1.44 dB at ff_hot_lowv.
- S11 rises by 2.7 to 3.1 dB.
- The CS gain moves by only 0.08 to 0.12 dB.

## Cause
The CG stage's sources are wired through too much resistance. We took the resistors of the rc netlist that the nf run used, tied the 15 CG sources together and solved the network. It gives:
- 11.3 ohm from the rf_in port to the CG sources in parallel;
- 12.0 ohm from the port to the sink;
- 28.6 to 30.5 ohm from the port to any one finger alone.

So about 10 ohm is common to every finger and to the sink, which puts it in series with the CG stage's 1/gm (near 59 ohm). gm times 11 ohm is near 0.19, which matches the 1.46 dB of CG gain. The CS path lost nothing because its source return was drawn for its current and is printed in the layout log (0.36 ohm). The layout log prints no figure for the CG sources.

## Fix
None yet, so the misses stay listed in signoff/pending (lna_rc_nf and lna_rc_cg_gain). The planned route is a layout change:
- Tap each CG finger's source strap along its whole length.
- Join the strap to rf_in and the sink over a short, wide trunk, so that the port sees the fingers in parallel.
- Print the port-to-sources resistance in the layout log, as the CS return is printed.
