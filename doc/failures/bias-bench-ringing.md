# Trapezoidal ringing in the bias_start currents

## What failed
In the bias_start bench the ammeter currents alternated by about plus and minus 3 % from one time step to the next while every node voltage was flat. The 2 % band test then reported a start-up time near 9.9 us for the enable step at ss_cold, ss_hot and ff_hot.

## Cause
Trapezoidal integration rings on the capacitive currents of the diode loads once the time step grows. The averaged final value was right, but single samples left the band.

## Fix
The bench runs with method=gear. The enable-step figure at ss_cold fell to 0.17 us with the same circuit.
