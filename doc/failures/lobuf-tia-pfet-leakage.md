# LO buffer and TIA power-down leakage from short PMOS

## What failed
With en low at ff_hot (1.89 V, 85 C) and the LO pins static, wurx_lobuf drew 84 nA and wurx_tia 80 nA from their supplies (operating point, bench reference excluded). In wurx_lobuf the enable inverter PMOS (1 um) gave 44 nA, and the four gated stacks of the chain gave the rest, although each inverter PMOS sat under an off header. In wurx_tia the PMOS of the second enable inverter (2 um) gave all of it.

## Cause
Every one of these devices was a pfet_01v8 at L = 0.15 um, which leaks about 40 nA per um at ff_hot with Vgs = 0. A header at that length leaks nearly as much as the inverter it gates, so the stack of two cut the chain's leakage by only a factor of about 4.

## Fix
- The enable inverter PMOS of both blocks and the TIA's bias pull-up (XMBS) are now 0.35 um long. They are static, so their speed does not matter.
- The LO chain headers (XMPK, XMNK, XMPM, XMNM) are 0.25 um long and wider (10 um and 40 um in place of 6 um and 24 um), so they keep the drive of the old headers. The inverters of the chain keep L = 0.15 um.

The two blocks with the bias block now leak 1.1 nA together at the same operating point. With the LO running at tt, the lo_sw_p rise time is 116 ps against 118 ps before, the fall time is unchanged at 47 ps, and the LO buffer current is unchanged at 0.44 mA.
