dco corner bench: tank loaded by its buffer and the quadrature divider, biased from the bias block

* supplies, the core on its own vcc source for its current
vvcc vcc 0 {vcc}
vvccbuf vccbuf 0 {vcc}
vvdd vdd 0 {vdd}
vvss vss 0 0

* bias block, 200 um lines
xbias vdd vss vdd ib_dco ib_buf ib_div ib_obuf ib_pd bias
xwibdco ib_dco vss cparasitic c=20f
xwibbuf ib_buf vss cparasitic c=20f
xwibdiv ib_div vss cparasitic c=20f
xwibobuf ib_obuf vss cparasitic c=20f
xwibpd ib_pd vss cparasitic c=20f
* detector reference diode, as in bbpd
xnpd ib_pd ib_pd vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* oscillator with its banks
xdco vcc vdd vss p n ib_dco band en c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ dco

* buffer and divider as in the loop, 100 um of clock wire
xbuf vccbuf vss p n ib_buf ckp ckn dco_buf
xwckp ckp vss cparasitic c=10f
xwckn ckn vss cparasitic c=10f
xdiv vdd vss ib_div ib_obuf ckp ckn ip in qp qn div2 qdiv

* lane wires on the outputs, feedback divider clock input on div2
xwip ip vss cparasitic c=200f
xwin in vss cparasitic c=200f
xwqp qp vss cparasitic c=200f
xwqn qn vss cparasitic c=200f
xwdiv2 div2 vss cparasitic c=10f
xnclk clkb div2 vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
xpclk clkb div2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.3u ps=18.9u

* start from a small imbalance
.ic v(p)={vcc+0.02} v(n)={vcc-0.02}
* Give the base bias and the mirrors a start: without these the first solve hits a singular matrix.
.nodeset v(xdco.xcore.vbb)={0.82*vcc} v(xdco.xcore.b1)={0.82*vcc} v(xdco.xcore.b2)={0.82*vcc}
.nodeset v(xdco.xcore.tail)=0.4 v(xdco.xcore.ntail)=0.65 v(ib_dco)=0.65 v(xbuf.vb)={6*vcc/7}
.options method=trap

.tran {tstep} {tstop} {tstart} {tstep}
.control
save v(p) v(n) i(vvcc) v(ckp) v(ckn) v(xdco.xcore.tail) v(xdco.xcore.b1) v(xdco.xcore.b2)
+ v(xdco.xcore.ca) v(xdco.xcore.cb) v(xdco.xcore.swg) v(xdco.xfine.xp) v(xdco.xfine.xn)
+ v(xdco.xfine.g0) v(xdco.xfine.g1) v(xdco.xfine.g62) v(xdco.xfine.g63) v(xdco.xcoarse.xa0)
+ v(xdco.xcoarse.xb0) v(xdco.xcoarse.g0) v(xdco.xcoarse.xa1) v(xdco.xcoarse.xb1) v(xdco.xcoarse.g1)
+ v(xdco.xcoarse.xa2) v(xdco.xcoarse.xb2) v(xdco.xcoarse.g2) v(xdco.xcoarse.xa3) v(xdco.xcoarse.xb3)
+ v(xdco.xcoarse.g3) v(xdco.xcoarse.xa4) v(xdco.xcoarse.xb4) v(xdco.xcoarse.g4) v(xdco.xcoarse.xa5)
+ v(xdco.xcoarse.xb5) v(xdco.xcoarse.g5) v(xdco.xcoarse.xa6) v(xdco.xcoarse.xb6) v(xdco.xcoarse.g6)
+ v(xdco.xcoarse.h0) v(xdco.xcoarse.h1) v(xdco.xcoarse.h2) v(xdco.xcoarse.h3) v(xdco.xcoarse.h4) v(xdco.xcoarse.h5) v(xdco.xcoarse.h6)
+ v(xdco.xcoarse.s0) v(xdco.xcoarse.s1) v(xdco.xcoarse.s2) v(xdco.xcoarse.s3) v(xdco.xcoarse.s4) v(xdco.xcoarse.s5) v(xdco.xcoarse.s6)
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata dco.txt v(p) v(n) i(vvcc) v(ckp) v(ckn) v(xdco.xcore.tail) v(xdco.xcore.b1) v(xdco.xcore.b2)
+ v(xdco.xcore.ca) v(xdco.xcore.cb) v(xdco.xcore.swg) v(xdco.xfine.xp) v(xdco.xfine.xn)
+ v(xdco.xfine.g0) v(xdco.xfine.g1) v(xdco.xfine.g62) v(xdco.xfine.g63) v(xdco.xcoarse.xa0)
+ v(xdco.xcoarse.xb0) v(xdco.xcoarse.g0) v(xdco.xcoarse.xa1) v(xdco.xcoarse.xb1) v(xdco.xcoarse.g1)
+ v(xdco.xcoarse.xa2) v(xdco.xcoarse.xb2) v(xdco.xcoarse.g2) v(xdco.xcoarse.xa3) v(xdco.xcoarse.xb3)
+ v(xdco.xcoarse.g3) v(xdco.xcoarse.xa4) v(xdco.xcoarse.xb4) v(xdco.xcoarse.g4) v(xdco.xcoarse.xa5)
+ v(xdco.xcoarse.xb5) v(xdco.xcoarse.g5) v(xdco.xcoarse.xa6) v(xdco.xcoarse.xb6) v(xdco.xcoarse.g6)
+ v(xdco.xcoarse.h0) v(xdco.xcoarse.h1) v(xdco.xcoarse.h2) v(xdco.xcoarse.h3) v(xdco.xcoarse.h4) v(xdco.xcoarse.h5) v(xdco.xcoarse.h6)
+ v(xdco.xcoarse.s0) v(xdco.xcoarse.s1) v(xdco.xcoarse.s2) v(xdco.xcoarse.s3) v(xdco.xcoarse.s4) v(xdco.xcoarse.s5) v(xdco.xcoarse.s6)
.endc
.end
