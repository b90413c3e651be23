supply: active supply current with the LO running, bench reference excluded

.include benches/harness.spice

ven en_drive 0 {vdd}
vrf_emf emf 0 DC 0

.control
* Averaged over 183 whole LO periods after 0.1 us of settling
save i(vrf) i(vbb) i(vlo)
tran 10p 0.3u 0 20p
meas tran i_rf avg i(vrf) from=0.1u to={0.1u + 183 / 915e6}
meas tran i_bb avg i(vbb) from=0.1u to={0.1u + 183 / 915e6}
meas tran i_lo avg i(vlo) from=0.1u to={0.1u + 183 / 915e6}
let i_active = -1e3 * (i_rf + i_bb + i_lo)
let i_rf_ma = -1e3 * i_rf
let i_bb_ma = -1e3 * i_bb
let i_lo_ma = -1e3 * i_lo
echo "i_active_ma = $&i_active"
echo "i_rf_ma = $&i_rf_ma"
echo "i_bb_ma = $&i_bb_ma"
echo "i_lo_ma = $&i_lo_ma"
.endc
.end
