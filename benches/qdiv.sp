qdiv bench: the oscillator clocks dco_buf and qdiv, all biased from the bias block
* The sign-off header, the block netlist and blocks/dco.sp are included ahead of this body.
* ndiv 32 runs the 4 GHz band, 24 the 3 GHz band. coarse and fine hold the oscillator's code.
.param ndiv=32 coarse=64 fine=32 tstep=5p tstop=8n tstart=0
.param band={ndiv==32 ? 1 : 0}

* supplies, one a block so that each current can be read
vvcc vcc 0 {vcc}
vvccb vccb 0 {vcc}
vvdd vdd 0 {vdd}
vvddq vddq 0 {vdd}
vvddt vddt 0 {vdd}

* bias block, enabled
xbias vdd 0 vdd ib_dco ib_buf ib_div ib_obuf ib_pd bias

* oscillator at the lock code, every control pin through a kit resistor as from the logic
vtband tband 0 {vdd*band}
xrband tband band 0 rppd w=1u l=3u
xren vdd en 0 rppd w=1u l=3u
vtc0 tc0 0 {vdd*(floor(coarse/1)-2*floor(coarse/2))}
xrc0 tc0 c0 0 rppd w=1u l=3u
vtc1 tc1 0 {vdd*(floor(coarse/2)-2*floor(coarse/4))}
xrc1 tc1 c1 0 rppd w=1u l=3u
vtc2 tc2 0 {vdd*(floor(coarse/4)-2*floor(coarse/8))}
xrc2 tc2 c2 0 rppd w=1u l=3u
vtc3 tc3 0 {vdd*(floor(coarse/8)-2*floor(coarse/16))}
xrc3 tc3 c3 0 rppd w=1u l=3u
vtc4 tc4 0 {vdd*(floor(coarse/16)-2*floor(coarse/32))}
xrc4 tc4 c4 0 rppd w=1u l=3u
vtc5 tc5 0 {vdd*(floor(coarse/32)-2*floor(coarse/64))}
xrc5 tc5 c5 0 rppd w=1u l=3u
vtc6 tc6 0 {vdd*(floor(coarse/64)-2*floor(coarse/128))}
xrc6 tc6 c6 0 rppd w=1u l=3u
vtf0 tf0 0 {vdd*(fine>0 ? 1 : 0)}
xrf0 tf0 f0 0 rppd w=1u l=3u
vtf1 tf1 0 {vdd*(fine>1 ? 1 : 0)}
xrf1 tf1 f1 0 rppd w=1u l=3u
vtf2 tf2 0 {vdd*(fine>2 ? 1 : 0)}
xrf2 tf2 f2 0 rppd w=1u l=3u
vtf3 tf3 0 {vdd*(fine>3 ? 1 : 0)}
xrf3 tf3 f3 0 rppd w=1u l=3u
vtf4 tf4 0 {vdd*(fine>4 ? 1 : 0)}
xrf4 tf4 f4 0 rppd w=1u l=3u
vtf5 tf5 0 {vdd*(fine>5 ? 1 : 0)}
xrf5 tf5 f5 0 rppd w=1u l=3u
vtf6 tf6 0 {vdd*(fine>6 ? 1 : 0)}
xrf6 tf6 f6 0 rppd w=1u l=3u
vtf7 tf7 0 {vdd*(fine>7 ? 1 : 0)}
xrf7 tf7 f7 0 rppd w=1u l=3u
vtf8 tf8 0 {vdd*(fine>8 ? 1 : 0)}
xrf8 tf8 f8 0 rppd w=1u l=3u
vtf9 tf9 0 {vdd*(fine>9 ? 1 : 0)}
xrf9 tf9 f9 0 rppd w=1u l=3u
vtf10 tf10 0 {vdd*(fine>10 ? 1 : 0)}
xrf10 tf10 f10 0 rppd w=1u l=3u
vtf11 tf11 0 {vdd*(fine>11 ? 1 : 0)}
xrf11 tf11 f11 0 rppd w=1u l=3u
vtf12 tf12 0 {vdd*(fine>12 ? 1 : 0)}
xrf12 tf12 f12 0 rppd w=1u l=3u
vtf13 tf13 0 {vdd*(fine>13 ? 1 : 0)}
xrf13 tf13 f13 0 rppd w=1u l=3u
vtf14 tf14 0 {vdd*(fine>14 ? 1 : 0)}
xrf14 tf14 f14 0 rppd w=1u l=3u
vtf15 tf15 0 {vdd*(fine>15 ? 1 : 0)}
xrf15 tf15 f15 0 rppd w=1u l=3u
vtf16 tf16 0 {vdd*(fine>16 ? 1 : 0)}
xrf16 tf16 f16 0 rppd w=1u l=3u
vtf17 tf17 0 {vdd*(fine>17 ? 1 : 0)}
xrf17 tf17 f17 0 rppd w=1u l=3u
vtf18 tf18 0 {vdd*(fine>18 ? 1 : 0)}
xrf18 tf18 f18 0 rppd w=1u l=3u
vtf19 tf19 0 {vdd*(fine>19 ? 1 : 0)}
xrf19 tf19 f19 0 rppd w=1u l=3u
vtf20 tf20 0 {vdd*(fine>20 ? 1 : 0)}
xrf20 tf20 f20 0 rppd w=1u l=3u
vtf21 tf21 0 {vdd*(fine>21 ? 1 : 0)}
xrf21 tf21 f21 0 rppd w=1u l=3u
vtf22 tf22 0 {vdd*(fine>22 ? 1 : 0)}
xrf22 tf22 f22 0 rppd w=1u l=3u
vtf23 tf23 0 {vdd*(fine>23 ? 1 : 0)}
xrf23 tf23 f23 0 rppd w=1u l=3u
vtf24 tf24 0 {vdd*(fine>24 ? 1 : 0)}
xrf24 tf24 f24 0 rppd w=1u l=3u
vtf25 tf25 0 {vdd*(fine>25 ? 1 : 0)}
xrf25 tf25 f25 0 rppd w=1u l=3u
vtf26 tf26 0 {vdd*(fine>26 ? 1 : 0)}
xrf26 tf26 f26 0 rppd w=1u l=3u
vtf27 tf27 0 {vdd*(fine>27 ? 1 : 0)}
xrf27 tf27 f27 0 rppd w=1u l=3u
vtf28 tf28 0 {vdd*(fine>28 ? 1 : 0)}
xrf28 tf28 f28 0 rppd w=1u l=3u
vtf29 tf29 0 {vdd*(fine>29 ? 1 : 0)}
xrf29 tf29 f29 0 rppd w=1u l=3u
vtf30 tf30 0 {vdd*(fine>30 ? 1 : 0)}
xrf30 tf30 f30 0 rppd w=1u l=3u
vtf31 tf31 0 {vdd*(fine>31 ? 1 : 0)}
xrf31 tf31 f31 0 rppd w=1u l=3u
vtf32 tf32 0 {vdd*(fine>32 ? 1 : 0)}
xrf32 tf32 f32 0 rppd w=1u l=3u
vtf33 tf33 0 {vdd*(fine>33 ? 1 : 0)}
xrf33 tf33 f33 0 rppd w=1u l=3u
vtf34 tf34 0 {vdd*(fine>34 ? 1 : 0)}
xrf34 tf34 f34 0 rppd w=1u l=3u
vtf35 tf35 0 {vdd*(fine>35 ? 1 : 0)}
xrf35 tf35 f35 0 rppd w=1u l=3u
vtf36 tf36 0 {vdd*(fine>36 ? 1 : 0)}
xrf36 tf36 f36 0 rppd w=1u l=3u
vtf37 tf37 0 {vdd*(fine>37 ? 1 : 0)}
xrf37 tf37 f37 0 rppd w=1u l=3u
vtf38 tf38 0 {vdd*(fine>38 ? 1 : 0)}
xrf38 tf38 f38 0 rppd w=1u l=3u
vtf39 tf39 0 {vdd*(fine>39 ? 1 : 0)}
xrf39 tf39 f39 0 rppd w=1u l=3u
vtf40 tf40 0 {vdd*(fine>40 ? 1 : 0)}
xrf40 tf40 f40 0 rppd w=1u l=3u
vtf41 tf41 0 {vdd*(fine>41 ? 1 : 0)}
xrf41 tf41 f41 0 rppd w=1u l=3u
vtf42 tf42 0 {vdd*(fine>42 ? 1 : 0)}
xrf42 tf42 f42 0 rppd w=1u l=3u
vtf43 tf43 0 {vdd*(fine>43 ? 1 : 0)}
xrf43 tf43 f43 0 rppd w=1u l=3u
vtf44 tf44 0 {vdd*(fine>44 ? 1 : 0)}
xrf44 tf44 f44 0 rppd w=1u l=3u
vtf45 tf45 0 {vdd*(fine>45 ? 1 : 0)}
xrf45 tf45 f45 0 rppd w=1u l=3u
vtf46 tf46 0 {vdd*(fine>46 ? 1 : 0)}
xrf46 tf46 f46 0 rppd w=1u l=3u
vtf47 tf47 0 {vdd*(fine>47 ? 1 : 0)}
xrf47 tf47 f47 0 rppd w=1u l=3u
vtf48 tf48 0 {vdd*(fine>48 ? 1 : 0)}
xrf48 tf48 f48 0 rppd w=1u l=3u
vtf49 tf49 0 {vdd*(fine>49 ? 1 : 0)}
xrf49 tf49 f49 0 rppd w=1u l=3u
vtf50 tf50 0 {vdd*(fine>50 ? 1 : 0)}
xrf50 tf50 f50 0 rppd w=1u l=3u
vtf51 tf51 0 {vdd*(fine>51 ? 1 : 0)}
xrf51 tf51 f51 0 rppd w=1u l=3u
vtf52 tf52 0 {vdd*(fine>52 ? 1 : 0)}
xrf52 tf52 f52 0 rppd w=1u l=3u
vtf53 tf53 0 {vdd*(fine>53 ? 1 : 0)}
xrf53 tf53 f53 0 rppd w=1u l=3u
vtf54 tf54 0 {vdd*(fine>54 ? 1 : 0)}
xrf54 tf54 f54 0 rppd w=1u l=3u
vtf55 tf55 0 {vdd*(fine>55 ? 1 : 0)}
xrf55 tf55 f55 0 rppd w=1u l=3u
vtf56 tf56 0 {vdd*(fine>56 ? 1 : 0)}
xrf56 tf56 f56 0 rppd w=1u l=3u
vtf57 tf57 0 {vdd*(fine>57 ? 1 : 0)}
xrf57 tf57 f57 0 rppd w=1u l=3u
vtf58 tf58 0 {vdd*(fine>58 ? 1 : 0)}
xrf58 tf58 f58 0 rppd w=1u l=3u
vtf59 tf59 0 {vdd*(fine>59 ? 1 : 0)}
xrf59 tf59 f59 0 rppd w=1u l=3u
vtf60 tf60 0 {vdd*(fine>60 ? 1 : 0)}
xrf60 tf60 f60 0 rppd w=1u l=3u
vtf61 tf61 0 {vdd*(fine>61 ? 1 : 0)}
xrf61 tf61 f61 0 rppd w=1u l=3u
vtf62 tf62 0 {vdd*(fine>62 ? 1 : 0)}
xrf62 tf62 f62 0 rppd w=1u l=3u
vtf63 tf63 0 {vdd*(fine>63 ? 1 : 0)}
xrf63 tf63 f63 0 rppd w=1u l=3u
xdco vcc vdd 0 p n ib_dco band en c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ dco

* clock buffer and quadrature divider
xbuf vccb 0 p n ib_buf ckp ckn dco_buf
xqdiv vddq 0 ib_div ib_obuf ckp ckn ip in qp qn div2 qdiv

* feedback divider on div2, counting in the mode's ratio
vtsel tsel 0 {vdd*band}
xrsel tsel sel16 0 rppd w=0.5u l=3u
xrrst vdd rst_n 0 rppd w=0.5u l=3u
xtspc vddt 0 div2 sel16 rst_n fb st0 st1 st2 st3 st4 st5 st6 st7 tspc_div

* detector on fb with the reference held low, for its fb input and its bias line
xrref 0 ref 0 rppd w=0.5u l=3u
xpd vdd 0 ib_pd ref fb early bbpd

* bias, clock and feedback wires as in the analog top level
xwireibdco ib_dco 0 cparasitic c=20f
xwireibbuf ib_buf 0 cparasitic c=20f
xwireibdiv ib_div 0 cparasitic c=20f
xwireibobuf ib_obuf 0 cparasitic c=20f
xwireibpd ib_pd 0 cparasitic c=20f
xwireckp ckp 0 cparasitic c=10f
xwireckn ckn 0 cparasitic c=10f
xwirediv2 div2 0 cparasitic c=10f
xwirefb fb 0 cparasitic c=10f
xwireearly early 0 cparasitic c=5f
xwirest0 st0 0 cparasitic c=5f
xwirest1 st1 0 cparasitic c=5f
xwirest2 st2 0 cparasitic c=5f
xwirest3 st3 0 cparasitic c=5f
xwirest4 st4 0 cparasitic c=5f
xwirest5 st5 0 cparasitic c=5f
xwirest6 st6 0 cparasitic c=5f
xwirest7 st7 0 cparasitic c=5f

* lane CML inputs on I and Q, each with 200 fF of output wire
xlaner vdd lanebias 0 rppd w=0.5u l=6u
xlaned lanebias lanebias 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlaneit laneitail lanebias 0 0 sg13_lv_nmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xlaneip laneioutn ip laneitail 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xlanein laneioutp in laneitail 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xlaneirp vdd laneioutp 0 rppd w=1u l=2u
xlaneirn vdd laneioutn 0 rppd w=1u l=2u
xwireip ip 0 cparasitic c=200f
xwirein in 0 cparasitic c=200f
xlaneqt laneqtail lanebias 0 0 sg13_lv_nmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xlaneqp laneqoutn qp laneqtail 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xlaneqn laneqoutp qn laneqtail 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xlaneqrp vdd laneqoutp 0 rppd w=1u l=2u
xlaneqrn vdd laneqoutn 0 rppd w=1u l=2u
xwireqp qp 0 cparasitic c=200f
xwireqn qn 0 cparasitic c=200f

* Help the operating point of the core, which otherwise meets a singular matrix.
.nodeset v(xdco.xcore.vbb)={0.82*vcc} v(xdco.xcore.tail)=0.4 v(xdco.xcore.ntail)=0.65 v(ib_dco)=0.65
* Start every HBT's thermal node at no self-heating: source stepping then converges on mismatch samples
* where it otherwise fails.
.nodeset v(xdco.xcore.xq1.t)=0 v(xdco.xcore.xq2.t)=0 v(xbuf.xqp.t)=0 v(xbuf.xqn.t)=0

* Kick the tank with 0.24 pC in the first 80 ps, then leave the source open. The latches get no kick:
* the divider must leave its balanced point by itself, as it must after a restart with the oscillator
* already at its lock code. An .ic across p and n stops the operating point from converging.
ikick n p pulse(0 4m 0 20p 20p 40p 1)

.options method=trap
.tran {tstep} {tstop} {tstart} {tstep}
.save v(p) v(n) v(ip) v(in) v(qp) v(qn) v(div2) v(fb) v(ckp) v(ckn) v(xbuf.bp) v(xbuf.bn) v(xbuf.cp) v(xbuf.cn) v(xbuf.et) i(vvddq) i(vvccb) i(vvcc)
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata qdiv.txt v(p) v(n) v(ip) v(in) v(qp) v(qn) v(div2) v(fb) v(ckp) v(ckn) v(xbuf.bp) v(xbuf.bn) v(xbuf.cp) v(xbuf.cn) v(xbuf.et) i(vvddq) i(vvccb) i(vvcc)
rusage totcputime
.endc
.end
