* S11 of the whole macro around the drawn LNA, bond wire and pad included

* The configuration of the drawn LNA supplies only wurx_lna, so the other blocks come from here.
.include ip/wurx_bias.spice
.include ip/wurx_fvf.spice
.include ip/wurx_mixer.spice
.include ip/wurx_lobuf.spice
.include ip/wurx_tia.spice
.include benches/harness.spice

ven en_drive 0 {vdd}
vrf_emf emf 0 dc 0 ac 2

.control
op
ac lin 41 800meg 1000meg
let s11_db = db(2*v(port)/v(emf) - 1)
meas ac s11_max_db max s11_db
meas ac s11_917_db find s11_db at=917meg
wrdata s11.dat s11_db
.endc
.end
