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

* Gear: trap leaves a step-to-step ringing of about 1% in the diode currents after the en edge,
* which the 1% settling band would read as a slow restart
.options method=gear

* The bench script reads the table and finds the settling times, so the step is held to 20 ns
.control
set num_threads=1
tran 10n 40u 0 20n
set wr_singlescale
set wr_vecnames
wrdata bias_start.txt v(vdd) v(en) i(va1) i(va2) i(va3) i(va4) i(va5) i(vdd)
.endc
.end
