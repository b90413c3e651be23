# Trimmed phase that follows the code

## What failed
The trimmed phase error was near zero at codes 3 to 5 and rose by 1.0 to 1.5 degrees a code above, to 9.65 degrees at ff_hot_lowv sample 27, code 15, against the limit of 10 degrees (`signoff run signoff/wurx.toml` on commit 04ae704, extracted LNA).

## Cause
Each code switches load resistance at out_cs and nothing else, so it moves the pole at out_cs and leaves the pole at out_cg. Matching the two poles at one code flattens the phase there only.

## Attempts
On the schematic LNA at tt with the new CS path (lna_gain):
- No phase trim: the output phase difference ran from 180.25 to 172.58 degrees from code 0 to 15, about 0.5 degrees a code.
- Binary MIM units (9.5 fF each, 1, 2, 4 and 8 units) switched onto out_cg with the bit: 0.096 degrees per fF, so 9.5 fF a code was nearly twice what a code needs, and the error ran from 1.0 to 6.3 degrees. The kit's MIM generator draws nothing under 2 by 2 um.

## Fix
Each leg unit brings one MIM unit to out_cs, switched to vss by an NMOS while its leg conducts (its gate is the bit's inverse). The load's conductance and capacitance change together, so its time constant holds at every code, exactly and not by a linear fit. A fixed MIM on out_cg takes out the offset. The units were sized on the extracted LNA (3.2 um trim units, 7.6 um on out_cg). Over 30 samples a corner the phase error now lies between 2.5 and 5.8 degrees at every code (`.ci/run` on commit a6e6f4c), flat but offset, because the trim units could not grow with the later 45-finger CS stage (the note on the noise figure with the extracted CS stage).
