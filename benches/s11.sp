* S11 of the whole macro at its operating point, bond wire and pad included

.include benches/harness.spice

ven en_drive 0 {vdd}
vrf_emf emf 0 dc 0 ac 2

.control
* The LO sources sit at their initial levels, so the mixer holds one phase and the
* followers see their real load through R1, the switches and the TIA input.
op
ac lin 41 800meg 1000meg
let s11_db = db(2*v(port)/v(emf) - 1)
meas ac s11_max_db max s11_db
meas ac s11_917_db find s11_db at=917meg
wrdata s11.dat s11_db
.endc
.end
