# Saturation margins at ff_hot_lowv and a bias cascode in triode

## What failed
Operating points of commit 22b740e, read from a scratch deck on the whole macro at each corner (schematic), showed these margins, |Vds| - Vdsat:

| Device | tt | ss_cold | ss_hot | ff_hot | ff_hot_lowv |
|---|---|---|---|---|---|
| wurx_bias XMN100C, first mirror cascode | -76 mV | -121 mV | -64 mV | -14 mV | -61 mV |
| wurx_tia XM1, XM2, input pair | 237 mV | 341 mV | 172 mV | 115 mV | 63 mV |
| wurx_tia XMC1, CMFB pair | 217 mV | 307 mV | 128 mV | 105 mV | 43 mV |
| wurx_bias XMPCG, CG replica source | 231 mV | 64 mV | 41 mV | 407 mV | 240 mV |

XMN100C was in triode at every corner, so the first mirror had no cascode at all. The TIA's input pair and CMFB pair came closest to triode at the new corner.

## Cause
- XMN100C had its gate at 15/18 of vdd, which put ncas near 0.45 to 0.71 V, above what pgate (0.50 V at ss_cold, 0.86 V at ff_hot) leaves for the cascode. Its aim of holding the drain of XMN100 at the reference diode voltage (near 0.72 V) cannot be met at ss_cold.
- vcm is 5/18 of vdd, so it is lowest at 1.71 V, and the lvt thresholds are least when fast and hot. The pair's tail sits at vcm plus one lvt Vsg (0.32 V at ff_hot_lowv), while d1p and d1n sit one Vgs of XM3 above ground.
- The CMFB pair's margin is about vcm plus its threshold less ncm, and ncm carries the 0.12 V drop of the load degeneration.

## Fix
- The cascode gate is the 11/18 tap, and the reference has the same cascode (XMNREFC, one finger of XMN100C), so XMNREF and XMN100 see the same drain voltage. ncas now lies between 0.24 and 0.41 V. XMN100C is twice as wide, which lowers its Vgs.
- The input pair bodies are tied to vdd. The body effect lifts the tail by about 0.14 V.
- The load degeneration is eight 800 ohm units in parallel under each load and two in series under each diode, which keeps the mirror ratio at 16 and halves the drop to about 60 mV.

The reference cascode removes what XMN100 lost by channel-length modulation, so the CG replica current, 97.8 to 100.3 uA over the corners before, is now 99.0 to 101.0 uA. XMPCG is therefore a little closer to triode at ss_hot than before. Its drain is vg_cg, which the LNA sets, and the master sees nearly the same Vsd through XMPREFC, so the replica current stays accurate. Widening the PMOS mirror lowers its Vdsat but raises pgate by the same amount, and then XMPREFC, the master cascode, loses its margin at ff_hot (3 mV with the mirror twice as wide), so it was left as it was.

The LNA's cascode XMcas keeps about 60 mV at ff_hot and at ss_hot at code 15, where Rcs is largest. Its gate is on the LNA's enable buffer at vdd, which is the LNA's own design.

## Result
The saturation bench prints the least margin of every signal-path device over trim codes 8, 0 and 15. Schematic, commit 114f402, `signoff sim signoff/wurx.toml saturation --corner CORNER`, in mV:

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_hot_lowv |
|---|---|---|---|---|---|
| sat_bias_mirror_cascode_mv | 246 | 169 | 244 | 334 | 247 |
| sat_bias_mirror_mv | 182 | 113 | 117 | 249 | 154 |
| sat_tia_pair_p_mv | 373 | 439 | 303 | 291 | 219 |
| sat_tia_cmfb_reference_mv | 279 | 369 | 195 | 169 | 102 |
| sat_bias_master_cascode_mv | 395 | 692 | 355 | 61 | 169 |
| sat_bias_cg_source_mv | 222 | 42 | 30 | 408 | 232 |
| sat_lna_cascode_mv | 139 | 185 | 58 | 60 | 133 |
| sat_min_mv | 139 | 42 | 30 | 60 | 102 |

The least margin is XMPCG at the slow corners and the LNA's cascode at code 15 at ff_hot.
