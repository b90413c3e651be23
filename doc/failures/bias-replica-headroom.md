# CG replica current low at the slow corners

## What failed
The PMOS that feeds the CG replica has its drain on vg_cg, which sits near 1.5 V at ss_cold and ss_hot, so it keeps only about 0.21 to 0.24 V of Vsd. In the first cut the master was a plain lvt diode with about 0.8 V across it. The replica current came out 8 % low at ss_cold (91.7 uA) and the CG-like load in the bias_start bench drew 1.35 mA instead of 1.5 mA. The sourced ib_cs was 10 % high at tt because its Vsd was larger than the master's.

## Cause
Mismatched drain voltages between the master diode and the outputs of a short-channel mirror. Longer or wider lvt devices did not help enough, since the error came from output conductance and from the replica feed nearing triode.

## Fix
The master and output PMOS are standard-Vt pfet_01v8 (8/1 um fingers at 5 uA), which leaves pgate low enough for an lvt cascode in the master branch. Its gate on vcm holds the master drain near vg_cg, and ib_cs has the same cascode. The first NMOS mirror has a cascode from a tap of the vcm divider. The replica current is now within 1.6 % of 100 uA at all four corners and ib_cs within 1.4 %.

A cascode gated by the replica source node (rsrc) was tried first. It forms a positive loop (a higher rsrc squeezes the master, which raises the replica current), and with a longer cascode the master entered triode and the loop latched at 115 uA at ss_cold. The vcm gate has no such loop.
