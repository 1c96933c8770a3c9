spur bench tank load: fine bank capacitance at three codes, with the buffer on the mid code
* The sign-off header and the block netlist are included ahead of this body. ftank is the band's target
* and swing the tank's differential peak, at which the capacitance is taken from the fundamental current.
.param ftank=4e9 swing=0.4 tstep=5p tstop=2n

* supplies and bias
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
xbias vdd 0 vdd ib_dco ib_buf ib_div ib_obuf ib_pd bias
xnpd ib_pd ib_pd 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xndiv ib_div ib_div 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnobuf ib_obuf ib_obuf 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xndco ib_dco ib_dco 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* code levels through kit resistors
xrhi vdd fhi 0 rppd w=1u l=3u
xrlo 0 flo 0 rppd w=1u l=3u

* three tank pairs at the tank's common mode, each side driven with half the swing
vpa pa 0 sin({vcc} {swing/2} {ftank})
vna na 0 sin({vcc} {-swing/2} {ftank})
vpb pb 0 sin({vcc} {swing/2} {ftank})
vnb nb 0 sin({vcc} {-swing/2} {ftank})
vpc pc 0 sin({vcc} {swing/2} {ftank})
vnc nc 0 sin({vcc} {-swing/2} {ftank})

* mid code 32 with the clock buffer and its clock wires, as the spur run loads the tank
xbankmid pa na vdd 0 vdd
+ fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi
+ fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi
+ flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo
+ flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo
+ fine_bank
xbuf vcc 0 pa na ib_buf ckp ckn dco_buf
xwckp ckp 0 cparasitic c=10f
xwckn ckn 0 cparasitic c=10f
xwpa pa 0 cparasitic c=8f
xwna na 0 cparasitic c=8f

* codes 0 and 64 alone
xbanklow pb nb vdd 0 vdd
+ flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo
+ flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo
+ flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo
+ flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo
+ fine_bank
xbankhigh pc nc vdd 0 vdd
+ fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi
+ fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi
+ fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi
+ fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi
+ fine_bank

.options method=trap
.tran {tstep} {tstop} 0 {tstep}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata bank.txt i(vpa) i(vpb) i(vpc)
.endc
.end
