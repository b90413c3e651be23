# Follower p-well junction missing from the schematic

## What failed
XM1 and XM1r in wurx_fvf have their bodies on their sources, so each sits in its own p-well over deep n-well at vdd. The junction of that well to the deep n-well was not in the schematic, so the follower output fo carried none of it. A probe with 150 um2 of well and 50 um of edge (the kit's sky130_fd_pr__model__parasitic__diode_pw2dn) put 52 fF on fo and lowered the follower's loop margin at ss_cold from 62.7 to 56.4 degrees, with the follower of commit 22b740e.

## The kit's junction in a transient
We first carried both junctions with the kit's pw2dn model, sized from the planned wells: XM1 at 20 fingers (the follower now runs at 1.0 mA) needs a well of 19.3 by 10 um (195 um2, 59 um of edge) and the replica one of 6 by 5 um. The model has a series resistance of 900e-12 ohm per unit area, so near 5e-12 ohm here, and its internal node makes the circuit matrix very stiff.

- With one junction on fo and one on rep_s, the supply bench at tt and the pd_current bench at ff_hot stopped with a time step too small (schematic, commit 6005d26). With the series resistance set to zero in a scratch copy of the model both ran.
- With the fo junction split in two halves the benches ran, but the supply bench took 481 s against 41 s without the junctions (scratch runs at tt), and conv_gain at ff_hot_lowv had used 19 CPU minutes when it was stopped.
- The operating point was wrong as well. fo sat at 0.432 V at ss_hot with the junctions and at 0.458 V with plain capacitors, where the replica's 25 uA in Rrep puts it. The junction carries no current at that bias.

## Fix
Each junction is carried as a capacitor to vdd of its value at ss_hot, the largest over the corners, taken from the kit's model at the bias of fo in a small AC run: 83 fF for the XM1 well (52 fF at ff_hot, 66 fF at tt) and 17 fF for the replica's. They stand beside the wire loads and are dropped once the follower is drawn and its wells are extracted. The compensation capacitor on the drain node is 200 fF, up from 150 fF with the larger follower.

## Result
Schematic, commit 114f402, `signoff sim signoff/wurx.toml fvf_loop --corner CORNER`, worst of the active and muted loops:

| Corner | tt | ss_cold | ss_hot | ff_hot | ff_hot_lowv |
|---|---|---|---|---|---|
| pm_deg | 58.46 | 57.94 | 58.74 | 62.32 | 62.50 |

Without the two capacitors the same bench gives 64.84 degrees at ss_cold and 64.89 at tt (scratch runs), so the well costs about 7 degrees.
