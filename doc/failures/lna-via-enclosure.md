# Minimum via pads failed both DRC decks

## What failed
The first drawn LNA had thousands of DRC errors in the kit's KLayout deck and in Magic's full rules: via.5a and m2.5 (metal enclosure of via1), via2.5 and m3.4 (metal 3 around via2), met1.6 (metal 1 area), ct.2 (mcon spacing), capm.11 (metal 3 near a MIM bottom plate) and m2.2 (metal 2 spacing between the straps of one-finger devices). LVS matched throughout (`signoff run signoff/wurx_lna.toml --only drc`, layout, commit a65a74e).

## Cause
- Vias were painted at Magic's minimum contact size. Both decks want 0.085 um of metal on two opposite sides of a via1 or via2 cut, and Magic wants the pad 0.03 um past the contact in one direction.
- Via centres off the 5 nm grid rounded the pad and the cut differently, leaving 0.08 um enclosures and 0.135 um gaps.
- The unused gate contact of a one-finger device is a 0.29 by 0.23 um pad, below the metal 1 area rule.
- Ring taps with mcon strips on three sides met at the corners closer than 0.19 um.
- Top-plate risers ran 1.1 um from the next capacitor's bottom plate, where 1.34 um is needed.

## Fix
The layout script snaps every via centre to the grid and draws 0.26 by 0.32 um via1 pads across columns and ring sides (0.32 by 0.26 um along gate strips), with 0.37 um via2 and 0.38 um via3 pads. Unused gate contacts get a 0.29 by 0.30 um pad, ring taps carry mcon strips on their left and right sides only, and the capacitor groups are 5 um apart. DRC shows zero errors in both decks (`signoff run signoff/wurx_lna.toml`, layout, commit 56e3dd1).
