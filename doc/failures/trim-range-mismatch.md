# Best trim code at the end of the range over mismatch

## What failed
The trim_range row needs the best code of the 16-code sweep at least one code away from code 0 and code 15, at every corner and every one of the 30 mismatch samples of the balance bench. In the first whole run it failed at ss_hot sample 26, whose best code was 0. The spread of the best code within one corner was about 8 codes (near 2 dB), as large as the spread between the corner medians.

| Corner | Best code, 30 samples | Median |
|---|---|---|
| tt | 4 to 12 | 9 |
| ss_cold | 1 to 11 | 6 |
| ss_hot | 0 to 9 | 4 |
| ff_hot | 8 to 13 | 11 |

The samples keep their order at every corner (sample 26 is the lowest everywhere), so the spread is one mismatch pattern and not a corner effect.

## Cause
We took the sensitivity of the CS/CG gain ratio at 917 MHz and code 8 to every device of wurx_lna, wurx_bias and both followers. Each MOS threshold was shifted by its own sigma from the kit's mismatch model, and each poly resistor body and head by theirs, one at a time, on the whole macro with mismatch off. The terms were then added in quadrature.

| Device | Sigma | Ratio, dB per sigma, tt | Ratio, dB per sigma, ss_hot |
|---|---|---|---|
| XMdio, CS gate diode, one 5/0.15 um finger | 6.0 mV | 0.386 | 0.394 |
| XMNREF, reference diode in wurx_bias | 1.8 mV | 0.082 | 0.162 |
| XRcs head | 2.6 % | 0.049 | 0.047 |
| XMcs | 0.6 mV | 0.043 | 0.044 |
| Total of all devices | | 0.41 dB | 0.44 dB |

XMdio alone gave 91 % of the variance at tt and 81 % at ss_hot. A single short finger has a threshold sigma near 6 mV, and at gm/Id near 14 that moves the CS current by about 8.5 % and the CS gain by 0.39 dB. The CG side hardly mattered, because its current is set mostly by the sink resistor and the replica.

XMNREF is the second term. Its shift moves every bias current together, and the ratio follows because the CS gm rises with current while the CG gm barely does at ss_hot (0.3 % of gm for 1.3 % of current), where the CG device has 0.46 V across it. It lies outside the LNA and was left alone.

## Attempts
1. Eight diode fingers fed from an 8 times current multiplier inside the LNA (NMOS 5/2 um pair at 50 uA, PMOS 5/2 um mirror 4 to 32 fingers). Rejected at the operating point and never run over mismatch. The PMOS diode needed 1.45 V of Vsg at ss_cold, which left the NMOS output 0.26 V of Vds, and the multiplier gave 373 uA instead of 400 uA at that corner. The nominal best codes without mismatch were 9, 8, 6 and 11 at tt, ss_cold, ss_hot and ff_hot.
2. The same multiplier with the PMOS mirror at 5/1 um fingers (8 against 64). The PMOS gate now sits at 0.46 V or more at every corner, and the multiplier gives 383 to 404 uA (the low end at ss_cold). This is kept. Its estimated mismatch is 0.19 dB at tt and 0.24 dB at ss_hot.
3. A 65-finger PMOS output, to win back the 0.03 dB of LNA gain that attempt 2 loses at tt. It moved every corner about 0.3 codes lower, toward the ss_hot end, so it was not kept.

A 12-finger diode at 600 uA was estimated but not simulated. It would take the tt total only from 0.19 to 0.17 dB, for another 200 uA.

## Fix
The 50 uA from the bias block now goes into a long NMOS diode (XMmir_a), which is mirrored 1:1 into a PMOS diode (XMmir_c) and then 1:8 by XMmir_d into an 8-finger CS diode (XMdio, 40/0.15 um). The CS device keeps its 74 fingers, so the ratio is 74:8 at the same finger density as before. Each new node is pulled to its off rail in power-down, and the PMOS devices are at least 0.35 um long.

The matched-width diode also removes a corner offset. The kit's threshold shift at ss and ff depends on the device width, so a single 5 um finger moved against the 370 um CS device at those corners. As a result the ss corners now sit nearer to the middle of the range.

## Result
Balance bench, 30 samples at each corner, schematic, with the CS gain table regenerated at tt:

| Corner | Best code | Median | Least edge_codes | trimmed_gain_db, max | trimmed_phase_deg, max | code_error, max |
|---|---|---|---|---|---|---|
| tt | 8 to 11 | 9 | 4 | 0.140 | 3.79 | 1 |
| ss_cold | 6 to 10 | 8 | 5 | 0.127 | 3.72 | 0 |
| ss_hot | 3 to 8 | 6 | 3 | 0.140 | 2.41 | 1 |
| ff_hot | 10 to 11 | 10.5 | 4 | 0.146 | 3.21 | 1 |

The LNA supply at tt rose from 5.32 to 5.73 mA. The LNA gain g_lna_db is 21.93 dB at tt (21.95 dB before), 23.08 at ss_cold, 22.66 at ss_hot and 20.50 at ff_hot. S11 stays at or below -14.2 dB (ss_hot) and mute_shift_db at or below 0.013 dB (ff_hot). Power-down current of the LNA at ff_hot stays at 0.29 uA, and the CS current settles within 0.32 % by 1 us after enable at ss_cold (scratch transients, LO held static).

ss_hot keeps the widest spread, because the XMNREF term doubles there. A larger reference diode in wurx_bias is the next step if more margin is needed.
