# Wide load units loaded the CS output

## What failed
Rcg, the fixed Rcs and the trim legs were first rewritten as 44 units of 2.85 by 31.1 um, one width in one array. The poly area on the load grew from about 130 um² to about 3,900 um², and the kit's resistor model puts half of each unit's poly capacitance on out_cs or out_cg. At tt the phase error between the two LNA outputs at code 8 went from 0.10 to 5.29 degrees and g_cs_db fell from 15.72 to 15.46 dB (`signoff sim signoff/wurx.toml lna_gain --corner tt`, schematic, on the uncommitted change before commit 42c7edc).

## Cause
The area of a poly resistor of fixed value grows with the square of its width. A unit width chosen for current density alone made the array 30 times larger than the single resistors it replaced.

## Fix
The units are 0.69 by 6.72 um (near 3.69 kohm each), so the array holds about 210 um² of poly. A unit carries at most 170 uA, 250 uA/um, below the 490 uA/um of the former 5.73 um Rcs. The phase error at code 8 is 1.98 degrees at tt with the wire-load estimates also removed (lna_gain, tt, schematic, commit 42c7edc).
