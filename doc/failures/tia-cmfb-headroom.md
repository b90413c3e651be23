# TIA common-mode amplifier out of headroom at ff_hot

## What failed
With a wide common-mode pair (pfet_01v8_lvt, 48 um) and regular-threshold NMOS diodes, the output common mode settled at 0.41 V at ff_hot instead of 0.5 V. The low threshold of the lvt pair at ff_hot put its source only 80 mV above the drain of the vcm-side device, so that device sat in triode and the amplifier lost most of its gain. The low common mode then pushed the input pair to the edge of triode as well.

## Fix
The common-mode pair was narrowed to 12 um, which raises its source-gate voltage, and the NMOS diodes and first-stage loads moved to nfet_01v8_lvt, which lowers the diode voltage. The output common mode now lies between 0.466 V (ff_hot) and 0.488 V (ss_cold). Caps of 0.2 pF across the 100 kohm sense resistors remove the pole of the sense node, which had cut the common-mode phase margin to 44 degrees.
