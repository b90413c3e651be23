# Best trim code at the top of the range at ff_hot_lowv

## What failed
With the LNA drawn and extracted and 20 fixed Rcs units, the balance bench put the best code at 15 in 13 of 30 mismatch samples at ff_hot_lowv, so trim_range was 0 against its limit of 1 (`signoff run signoff/wurx.toml` on commit d4487ef, extracted LNA). Over the five corners the best codes ran from 3 (ss_hot) to 15 (ff_hot_lowv).

## Cause
The CS current follows the supply. The cascode's gate is at vdd, so the CS device's drain sits near vdd less one Vgs, while its bias diode sits at one Vgs. Channel-length modulation of the 0.15 um devices then moves the CS current with vdd. At ff and 85 C the CS gain fell from 14.16 dB at 1.89 V to 13.15 dB at 1.71 V (lna_gain, same run), and the CG gain by 0.14 dB only.

## Attempts
Each is balance at ss_hot and ff_hot_lowv without mismatch (`signoff sim ... balance --samples 0`), on scratch copies of commit d4487ef.

| Change | Best code at ss_hot | Best code at ff_hot_lowv |
|---|---|---|
| none | 6 | 14 |
| ib_cs 5 % higher | 4 | 14 |
| ib_cs 10 % higher | 3 | 13 |
| 19 fixed Rcs units | one leg unit lower at every code | one leg unit lower at every code |

A higher CS current widened the spread, because it moves the low-supply corner least. Taking one unit from the fixed Rcs moves every code down by exactly one leg unit.

## Fix
The fixed Rcs is 19 units. Over 30 samples a corner the best codes now run from 2 to 14, and trim_range is 1 at worst, at ff_hot_lowv (`signoff run` on commit f95d160). The supply dependence stays, and with it a trimmed phase error of up to 9.65 degrees at ff_hot_lowv. A cascode gate bias that does not follow vdd would remove both.
