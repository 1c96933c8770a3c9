power-down bench: pll_analog with both enables low and every control input at its reset level
* The corner header, the block netlist, blocks/dco.sp and blocks/pll_analog.sp are included ahead of this body.
* supplies of the analog part, each read on its own
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}

* reset levels from the logic, each pin through a kit resistor
* Held high: band and sel16 (4G), coarse bit 6 (code 64) and fine lines 0 to 31 (code 32).
vlogic logic 0 {vdd}
xren_bias 0 en_bias 0 rppd w=1u l=3u
xren_dco 0 en_dco 0 rppd w=1u l=3u
xrband logic band 0 rppd w=1u l=3u
xrsel16 logic sel16 0 rppd w=1u l=3u
xrdiv_rst_n 0 div_rst_n 0 rppd w=1u l=3u
xrref 0 ref 0 rppd w=0.5u l=3u
xrc0 0 c0 0 rppd w=1u l=3u
xrc1 0 c1 0 rppd w=1u l=3u
xrc2 0 c2 0 rppd w=1u l=3u
xrc3 0 c3 0 rppd w=1u l=3u
xrc4 0 c4 0 rppd w=1u l=3u
xrc5 0 c5 0 rppd w=1u l=3u
xrc6 logic c6 0 rppd w=1u l=3u
xrf0 logic f0 0 rppd w=1u l=3u
xrf1 logic f1 0 rppd w=1u l=3u
xrf2 logic f2 0 rppd w=1u l=3u
xrf3 logic f3 0 rppd w=1u l=3u
xrf4 logic f4 0 rppd w=1u l=3u
xrf5 logic f5 0 rppd w=1u l=3u
xrf6 logic f6 0 rppd w=1u l=3u
xrf7 logic f7 0 rppd w=1u l=3u
xrf8 logic f8 0 rppd w=1u l=3u
xrf9 logic f9 0 rppd w=1u l=3u
xrf10 logic f10 0 rppd w=1u l=3u
xrf11 logic f11 0 rppd w=1u l=3u
xrf12 logic f12 0 rppd w=1u l=3u
xrf13 logic f13 0 rppd w=1u l=3u
xrf14 logic f14 0 rppd w=1u l=3u
xrf15 logic f15 0 rppd w=1u l=3u
xrf16 logic f16 0 rppd w=1u l=3u
xrf17 logic f17 0 rppd w=1u l=3u
xrf18 logic f18 0 rppd w=1u l=3u
xrf19 logic f19 0 rppd w=1u l=3u
xrf20 logic f20 0 rppd w=1u l=3u
xrf21 logic f21 0 rppd w=1u l=3u
xrf22 logic f22 0 rppd w=1u l=3u
xrf23 logic f23 0 rppd w=1u l=3u
xrf24 logic f24 0 rppd w=1u l=3u
xrf25 logic f25 0 rppd w=1u l=3u
xrf26 logic f26 0 rppd w=1u l=3u
xrf27 logic f27 0 rppd w=1u l=3u
xrf28 logic f28 0 rppd w=1u l=3u
xrf29 logic f29 0 rppd w=1u l=3u
xrf30 logic f30 0 rppd w=1u l=3u
xrf31 logic f31 0 rppd w=1u l=3u
xrf32 0 f32 0 rppd w=1u l=3u
xrf33 0 f33 0 rppd w=1u l=3u
xrf34 0 f34 0 rppd w=1u l=3u
xrf35 0 f35 0 rppd w=1u l=3u
xrf36 0 f36 0 rppd w=1u l=3u
xrf37 0 f37 0 rppd w=1u l=3u
xrf38 0 f38 0 rppd w=1u l=3u
xrf39 0 f39 0 rppd w=1u l=3u
xrf40 0 f40 0 rppd w=1u l=3u
xrf41 0 f41 0 rppd w=1u l=3u
xrf42 0 f42 0 rppd w=1u l=3u
xrf43 0 f43 0 rppd w=1u l=3u
xrf44 0 f44 0 rppd w=1u l=3u
xrf45 0 f45 0 rppd w=1u l=3u
xrf46 0 f46 0 rppd w=1u l=3u
xrf47 0 f47 0 rppd w=1u l=3u
xrf48 0 f48 0 rppd w=1u l=3u
xrf49 0 f49 0 rppd w=1u l=3u
xrf50 0 f50 0 rppd w=1u l=3u
xrf51 0 f51 0 rppd w=1u l=3u
xrf52 0 f52 0 rppd w=1u l=3u
xrf53 0 f53 0 rppd w=1u l=3u
xrf54 0 f54 0 rppd w=1u l=3u
xrf55 0 f55 0 rppd w=1u l=3u
xrf56 0 f56 0 rppd w=1u l=3u
xrf57 0 f57 0 rppd w=1u l=3u
xrf58 0 f58 0 rppd w=1u l=3u
xrf59 0 f59 0 rppd w=1u l=3u
xrf60 0 f60 0 rppd w=1u l=3u
xrf61 0 f61 0 rppd w=1u l=3u
xrf62 0 f62 0 rppd w=1u l=3u
xrf63 0 f63 0 rppd w=1u l=3u

xpll vcc vdd 0 ref en_bias en_dco band sel16 div_rst_n c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ ip in qp qn early fb st0 st1 st2 st3 st4 st5 st6 st7 pll_analog

* lane CML inputs on I and Q, on their own supply, each with 200 fF of output wire
vvlane vlane 0 {vdd}
xlaner vlane lanebias 0 rppd w=0.5u l=6u
xlaned lanebias lanebias 0 0 sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlaneit laneitail lanebias 0 0 sg13_lv_nmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xlaneip laneioutn ip laneitail 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xlanein laneioutp in laneitail 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xlaneirp vlane laneioutp 0 rppd w=1u l=2u
xlaneirn vlane laneioutn 0 rppd w=1u l=2u
xwireip ip 0 cparasitic c=200f
xwirein in 0 cparasitic c=200f
xlaneqt laneqtail lanebias 0 0 sg13_lv_nmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xlaneqp laneqoutn qp laneqtail 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xlaneqn laneqoutp qn laneqtail 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xlaneqrp vlane laneqoutp 0 rppd w=1u l=2u
xlaneqrn vlane laneqoutn 0 rppd w=1u l=2u
xwireqp qp 0 cparasitic c=200f
xwireqn qn 0 cparasitic c=200f

* detector output and divider state into the logic's input gates
xloadearly early 0 cparasitic c=2f
xloadst0 st0 0 cparasitic c=2f
xloadst1 st1 0 cparasitic c=2f
xloadst2 st2 0 cparasitic c=2f
xloadst3 st3 0 cparasitic c=2f
xloadst4 st4 0 cparasitic c=2f
xloadst5 st5 0 cparasitic c=2f
xloadst6 st6 0 cparasitic c=2f
xloadst7 st7 0 cparasitic c=2f

* Start every HBT's thermal node at no self-heating and skip the plain Newton solve, which takes
* the HBTs to NaN at ff and 125 C, after which gmin and source stepping both fail.
.nodeset v(xpll.xdco.xcore.xq1.t)=0 v(xpll.xdco.xcore.xq2.t)=0 v(xpll.xbuf.xqp.t)=0 v(xpll.xbuf.xqn.t)=0
.options noopiter
* Shunt every node to ground with 1 TOhm. At ss and -40 C every node went to NaN at the first time
* point without it. The shunts draw about 1 pA per volt each, far below the currents read here.
.options rshunt=1e12

* Average each supply over the second microsecond, after the first has let the
* bypass capacitors and floating taps settle. ngspice counts a drawn current negative.
.options method=trap
.tran 1n 2u 0 10n
.save i(vvdd) i(vvcc)
.control
run
meas tran idd_mean avg i(vvdd) from=1u to=2u
meas tran icc_mean avg i(vvcc) from=1u to=2u
print idd_mean icc_mean
rusage totcputime
.endc
.end
