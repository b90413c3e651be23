# CS current on the supply, and a CS/CG ratio that did not track process

## What failed
The CS cascode's gate sat at vdd, so the drain of the 0.15 um CS device sat near vdd less one Vgs while its bias diode sat at one Vgs, and the CS device took part of its current from its drain voltage (about 2 of 6.6 mA at ff_hot). On the schematic LNA, holding the cascode gate at 1.2 V moved the LNA current at ff_hot from 6.57 to 4.54 mA and the CS gain at code 8 from 14.77 to 10.39 dB. The code-8 CS/CG gain ratio then spread by 4.25 dB between ss_hot and ff_hot_lowv, against a trim range of 3.6 dB. The supply-driven current hid half of that spread, so the trim covered the corners by luck. The cascode kept 29 mV of saturation margin at ss_hot and -9.6 mV at ss, 1.89 V and 85 C (code 15).

## Cause
The CG device (L 0.25 um, about 19 uA/um) and the CS device (L 0.15 um, about 10 uA/um) differ in length and current density, so their gm ratio moves with process. A cascode gate at vdd ties the CS drain to the supply.

## Fix
- The CS device and its diode are made of the CG device's finger (5.33/0.25 um) at its current, 100 uA a finger: 45 CS fingers (35 at first, the note on the noise figure with the extracted CS stage), 4 diode fingers, 15 CG fingers.
- The cascode gate cas_g comes from a diode-connected NMOS referred to vss, fed from the LNA's own PMOS mirror, and the diode has its own cascode on cas_g with its gate taken from that cascode's drain. The CS device and its diode see the same Vds at every supply, near 0.33 V.
- The load array and the trim legs were resized with the CS stage (the design notes give the sizes).

On the schematic of the final stage, the code-8 ratio is -0.52 dB at tt and lies within 0.71 dB of that at every locked corner and crossing, nearest the edge at ss_hot (+0.71 dB from tt); the design notes give the table. At ss_hot the CG current falls by 1.6 % against the replica's, whose drain sits at its gate while the CG device's drain sits about 0.5 V above its source, and the CG's output resistance loads Rcg more. Three sizes of the cascode bias were tried at ss_hot against tt: CS drain at 0.33 V (0.80 dB apart), 0.43 V (0.80 dB) and 0.59 V (0.61 dB, with the cascode out of saturation at ss_hot, code 15). A 4.5 mA CS stage of 45 fingers took the ss_hot ratio to 0.92 dB from tt with rf_in at 0.5 V; with the shorter sink of the bias review (rf_in near 0.44 V) it sits 0.71 dB from tt, and that stage was taken for the noise figure.
