receive: conversion gain 2 us after enable, from power-down

.include benches/harness.spice

* en rises at 0.2 us; the Fourier window runs from 2.2 to 3.2 us
ven en_drive 0 PWL(0 0 0.2u 0 0.2001u {vdd})
vrf_emf emf 0 DC 0 SIN(0 2m 917e6)

.control
save v(bb_p) v(bb_n)
tran 10p 3.2u 0 20p
wrdata receive.dat v(bb_p) v(bb_n)
.endc
.end
