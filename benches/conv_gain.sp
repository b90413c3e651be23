conv_gain: conversion gain, 917 MHz RF at -50 dBm available, 915 MHz LO, 2 MHz IF

.include benches/harness.spice

ven en_drive 0 {vdd}
* 2 mV peak EMF behind 50 ohm is 1 mV peak available, -50 dBm
vrf_emf emf 0 DC 0 SIN(0 2m 917e6)

.control
* SWITCH OVERDRIVE
* At the operating point lo_n is high, so the switches on lo_sw_n conduct.
op
let vov_sw = v(xfe.lo_sw_n) - v(xfe.if_n) - @m.xfe.xmixer.xm3.msky130_fd_pr__nfet_01v8_lvt[vth]
let bb_cm = (v(bb_p) + v(bb_n)) / 2
echo "vov_sw_v = $&vov_sw"
echo "vcm_v = $&v(xfe.vcm)"
echo "bb_cm_v = $&bb_cm"

* GAIN
* Fourier window from 0.5 us, after the baseband has settled
save v(bb_p) v(bb_n)
tran 10p 1.5u 0 20p
wrdata conv_gain.dat v(bb_p) v(bb_n)
.endc
.end
