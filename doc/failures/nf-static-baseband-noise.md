# NF bench: follower noise counted at the IF

## What failed

The first form of the nf bench took every block after the LNA (followers, R1, mixer with one phase on, TIA and bias) from one static .noise run at 2 MHz. At tt the back end alone came out near 33 nV/sqrt(Hz) referred to the follower inputs, which put the double-sideband figure near 17 dB.

## Cause

The static run counts noise at the IF that the mixer moves away from it in operation:

- The follower device (XM1) and the follower bias mirrors (XMNFP, XMNFN) were dominated by flicker noise at 2 MHz. A follower at baseband is commutated up to fLO, so only its noise near fLO and the odd harmonics reaches the IF.
- With the real LNA in place, the bias reference diode reached the outputs through the LNA's bias lines at 2 MHz. That path is upconverted too.

The cascade in the draft assumed the whole back end is white, which holds for R1, the switches and the TIA but not for anything ahead of the commutating switches.

## Fix

The cascade is now split at the R1 inputs (the follower outputs after the mute switches):

- Everything ahead of R1 (source, bond wire, LNA, followers, mute switches, bias block) is taken from .noise of the whole macro at fLO, 3, 5 and 7 fLO, and folded with weight 1/n^2.
- R1, the switches, the TIA, the LO buffer and the load are taken from the static run at 2 MHz, with Cdc bypassed, and the static gain is measured from the R1 inputs to the baseband output.

At tt this gives 7.7 dB. The follower and bias noise now shows up as its own share at RF (about 1.0 of the noise factor at tt) instead of being hidden in the back end.
