# Device currents frozen in the wake-up run

## What failed
The wakeup bench saved the follower, TIA, bias and LNA device currents (@m...[id]) before its reference run, then ran `reset` and the wake-up run. In the wake-up record each of these currents held one value, its level at the end of the run, at every time step. Every watched current reported 0 % error at 2 us, and the row judged only the baseband common mode: 0.295 us at tt and 0.422 us at ss_cold on commit 22b740e (schematic), both set by the common mode.

## Cause
`reset` clears the save list. wrdata then writes a device parameter that is no longer saved as its present value, repeated over the whole record.

## Fix
The bench repeats its save list after `reset`, and `wurx.wakeup` refuses a current that never moves in the wake-up run. The LNA's branches are now read as the drops across Rcg and Rcs. With every branch recorded, the followers, TIA and bias settle within 0.29 us at tt, and the CS load drop is the last to settle: 0.354 us at tt and 0.756 us at ss_cold, against the limit of 2 us. These figures are from the schematic, by `signoff sim signoff/wurx.toml wakeup --corner tt` and `--corner ss_cold` on commit 8975110.
