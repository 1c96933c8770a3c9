* Analog part of the PLL

.subckt pll_analog vcc vdd vss ref en_bias en_dco band sel16 div_rst_n
+ c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ ip in qp qn early fb st0 st1 st2 st3 st4 st5 st6 st7

xbias vdd vss en_bias ib_dco ib_buf ib_div ib_obuf ib_pd bias

xdco vcc vdd vss p n ib_dco band en_dco c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ dco

xbuf vcc vss p n ib_buf ckp ckn dco_buf

xqdiv vdd vss ib_div ib_obuf ckp ckn ip in qp qn div2 qdiv

xtspc vdd vss div2 sel16 div_rst_n fb st0 st1 st2 st3 st4 st5 st6 st7 tspc_div

xpd vdd vss ib_pd ref fb early bbpd

* bias lines, about 200 um each
xwireibdco ib_dco vss cparasitic c=20f
xwireibbuf ib_buf vss cparasitic c=20f
xwireibdiv ib_div vss cparasitic c=20f
xwireibobuf ib_obuf vss cparasitic c=20f
xwireibpd ib_pd vss cparasitic c=20f

* clock and feedback wires, about 100 um each
xwireckp ckp vss cparasitic c=10f
xwireckn ckn vss cparasitic c=10f
xwirediv2 div2 vss cparasitic c=10f
xwirefb fb vss cparasitic c=10f

* detector output and divider state to the logic, about 50 um each
xwireearly early vss cparasitic c=5f
xwirest0 st0 vss cparasitic c=5f
xwirest1 st1 vss cparasitic c=5f
xwirest2 st2 vss cparasitic c=5f
xwirest3 st3 vss cparasitic c=5f
xwirest4 st4 vss cparasitic c=5f
xwirest5 st5 vss cparasitic c=5f
xwirest6 st6 vss cparasitic c=5f
xwirest7 st7 vss cparasitic c=5f
.ends pll_analog
