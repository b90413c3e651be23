# TIA output latch at vdd

## What failed
With both outputs held near vdd as en rises, the TIA stays there. The inputs follow the outputs through R2 because Cdc blocks DC on the mixer side, so the PMOS input pair is cut off. With no pair current the first-stage loads pull d1p and d1n to ground, the output NMOS stay off and the output PMOS sources hold the outputs at vdd. A common-mode loop that only steers the first-stage loads or the tail has nothing to pull d1p and d1n up with. A transient at ss_cold with the pull-ups disabled confirms it: the output common mode is still 1.71 V at 2.5 us and d1p sits at 26 mV.

## Fix
Each first-stage node has a fixed 25 uA PMOS pull-up from the bias diode, and the first-stage NMOS loads are mirrored from the sense side of the common-mode amplifier. When the outputs sit high, the sense side of that amplifier turns off, the loads follow it down to zero and the pull-ups lift d1p and d1n. The output NMOS then turn on and drag the outputs back until the input pair conducts again. The loads are 16 times the diode, so at balance they carry the pair current plus the pull-up current.

## Result
Starting from both outputs held at vdd by a switch that opens as en rises, with the real bias block and LO buffer, the mixer source of the tia_loop bench and both of its loads, the output common mode is within 10 mV of its final value 0.22 us after en at tt, 0.35 us at ss_cold, 0.15 us at ss_hot and 0.11 us at ff_hot. These are scratch transients of the schematic outside the benches, run after the load degeneration of the note on the noise figure at ff_hot. With XMU1 and XMU2 removed the common mode is still 1.71 V at 3 us at ss_cold. The wakeup bench of the whole macro starts from the same state.
