bias start-up, enable and output currents
* vdd ramps from 0 over 20 us with en following it, en drops at 30 us and rises again at 35 us

* supply and enable
vdd vdd 0 pwl(0 0 20u {vdd})
ven enin 0 pwl(0 0 20u {vdd} 30u {vdd} 30.01u 0 35u 0 35.01u {vdd})
xd1 end1 enin vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xd2 end1 enin 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xd3 en end1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xd4 en end1 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

xbias vdd 0 en ib_dco ib_buf ib_div ib_obuf ib_pd bias

* receiving diodes, alternately at the low and high ends of the 0.35 to 0.75 V window
xl1 ib_dco ib_dco s1 0 sg13_lv_nmos w=24u l=0.5u ng=6 ad=4.56p as=5.88p pd=21.9u ps=31.36u
xl2 ib_buf ib_buf s2 0 sg13_lv_nmos w=3u l=0.5u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xl3 ib_div ib_div s3 0 sg13_lv_nmos w=24u l=0.5u ng=6 ad=4.56p as=5.88p pd=21.9u ps=31.36u
xl4 ib_obuf ib_obuf s4 0 sg13_lv_nmos w=3u l=0.5u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xl5 ib_pd ib_pd s5 0 sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
va1 s1 0 0
va2 s2 0 0
va3 s3 0 0
va4 s4 0 0
va5 s5 0 0

* 500 um of wire to each block
xw1 ib_dco 0 cparasitic c=50f
xw2 ib_buf 0 cparasitic c=50f
xw3 ib_div 0 cparasitic c=50f
xw4 ib_obuf 0 cparasitic c=50f
xw5 ib_pd 0 cparasitic c=50f

.control
set num_threads=1
tran 10n 40u
meas tran i_dco avg i(va1) from=28u to=29u
meas tran i_buf avg i(va2) from=28u to=29u
meas tran i_div avg i(va3) from=28u to=29u
meas tran i_obuf avg i(va4) from=28u to=29u
meas tran i_pd avg i(va5) from=28u to=29u
meas tran node_dco avg v(ib_dco) from=28u to=29u
meas tran node_buf avg v(ib_buf) from=28u to=29u
meas tran node_pd avg v(ib_pd) from=28u to=29u
meas tran supply avg i(vdd) from=28u to=29u
meas tran supply_v avg v(vdd) from=28u to=29u
meas tran off_max max i(va1) from=33u to=35u
meas tran supply_off avg i(vdd) from=33u to=35u
let target = 0.99 * i_dco
meas tran t_start when i(va1)=target rise=1
meas tran t_restart when i(va1)=target rise=1 from=35u
let outputs = i_dco + i_buf + i_div + i_obuf + i_pd
let power_mw = -supply * supply_v * 1e3
let core_power_mw = (-supply - outputs) * supply_v * 1e3
let off_ua = max(abs(off_max), 0) * 1e6
let restart_ns = (t_restart - 35.01u) * 1e9
let start_us = t_start * 1e6
print i_dco i_buf i_div i_obuf i_pd node_dco node_buf node_pd
print power_mw core_power_mw off_ua start_us restart_ns
.endc
.end
