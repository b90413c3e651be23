pd_current: power-down supply current with the LO pins still toggling, bench reference excluded

.include benches/harness.spice

ven en_drive 0 0
vrf_emf emf 0 DC 0

.control
* A transient, because a failed operating point would pass silently for one
save i(vrf) i(vbb) i(vlo)
tran 10p 0.3u 0 20p
meas tran i_rf avg i(vrf) from=0.1u to={0.1u + 183 / 915e6}
meas tran i_bb avg i(vbb) from=0.1u to={0.1u + 183 / 915e6}
meas tran i_lo avg i(vlo) from=0.1u to={0.1u + 183 / 915e6}
let i_pd = -1e6 * (i_rf + i_bb + i_lo)
let i_rf_ua = -1e6 * i_rf
let i_bb_ua = -1e6 * i_bb
let i_lo_ua = -1e6 * i_lo
echo "i_pd_ua = $&i_pd"
echo "i_pd_rf_ua = $&i_rf_ua"
echo "i_pd_bb_ua = $&i_bb_ua"
echo "i_pd_lo_ua = $&i_lo_ua"
.endc
.end
