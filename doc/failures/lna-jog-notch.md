# Metal 3 notch on a short trim-leg jog

## What failed
With the trim switches redrawn in fingers of 20 um, the drain jog of XMsw2 landed 0.7 um from the strap riser of its leg. Its two metal 3 segments, joined only through the metal 2 jog, were 0.225 um apart. Both DRC decks flagged it (KLayout m3.2, 3 errors; Magic met3.2, 14 errors) near (448.7, 104) um, while LVS matched (`signoff run signoff/wurx_lna.toml`, extracted layout, on the uncommitted change before commit e7e58f4).

## Cause
The riser check in the layout script compares only risers of different nets, and spacing rules apply between any two shapes, whatever their net.

## Fix
A jog shorter than 1.5 um also gets a metal 3 bridge between its two segments. DRC shows zero errors in both decks (`signoff run signoff/wurx_lna.toml`, extracted layout, commit e7e58f4).
