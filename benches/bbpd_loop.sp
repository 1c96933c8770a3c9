bbpd threshold search with the loop's reference driver and the feedback divider's output stage
* Reference cycles repeat in fours: fb lags by 0.1 ns, fb tests the threshold after that late decision,
* fb leads by 0.1 ns, and fb tests the threshold after that early decision. Each test then moves its own
* lag (lagl or lage, in ps at the source) towards the threshold by a step that shrinks from one search to
* the next. Eleven searches take 44 cycles, after one cycle that measures the drivers' skew.
* bluetank.bbpd reads the lags at the pins from the waveform.

.param tedge=100p tfb=0.05
.param lead=0.1
* fb source early by its driver's extra delay at tt
.param fbpath=0.025
.param period=8n tstart=6n pace=60p
* first step in ps: each search then reaches 41 ps either side of zero lag at the pins
.param first=20

* supplies
* the detector and the divider share vdd as in pll_analog, and the detector draws through an ammeter
vdd vdd 0 {vdd}
vpd vdd vpd 0
vrefsupply refsupply 0 {vdd}
vgpd gpd 0 0

* reference source, inverted by the three-stage driver
* Its first ref edge comes with fb low and only sets both latches from the operating point, which can
* hold a latch balanced. The script drops that flush cycle.
vrs rs 0 pulse({vdd} 0 0 {tedge} {tedge} {period/2-tedge} {period})

* reference driver as in the loop bench
xrefr rs refin 0 rppd w=0.5u l=1u
xrefp1 refmid refin refsupply refsupply sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrefn1 refmid refin 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrefp2 refbar refmid refsupply refsupply sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrefn2 refbar refmid 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrefp3 ref refbar refsupply refsupply sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrefn3 ref refbar 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrefwire ref 0 cparasitic c=20f

* cycle roles
* The sawtooth phase runs in ns from each ref edge, and each role holds from 2 ns before its ref edge
* to 6 ns after it, where fb is low at every lag. All are functions of time, so that they add no
* breakpoints. Cycle 0 calibrates, and the searches follow from cycle 1.
.func clip(x) {min(max(x, 0), 1)}
bcycle cycle 0 v={time < tstart ? -1 : floor((time-tstart)/period)}
bphase phase 0 v={time < tstart ? -2 : (time-tstart)/1n - 8*v(cycle) - 2}
bcalibrate calibrate 0 v={abs(v(cycle)) < 0.5 ? 1 : 0}
brole role 0 v={v(cycle) - 1 - 4*floor((v(cycle)-1)/4)}
bsetlate setlate 0 v={v(cycle) > 0.5 && abs(v(role)) < 0.5 ? 1 : 0}
btestlate testlate 0 v={v(cycle) > 0.5 && abs(v(role)-1) < 0.5 ? 1 : 0}
bsetearly setearly 0 v={v(cycle) > 0.5 && abs(v(role)-2) < 0.5 ? 1 : 0}
btestearly testearly 0 v={v(cycle) > 0.5 && abs(v(role)-3) < 0.5 ? 1 : 0}

* drivers' skew
* In cycle 0 the source lag is zero, and the integral of ref less fb over both rising edges gives the
* lag at the pins in ps on skew. Every later cycle has its source lag moved to cancel it, so that the
* search reaches the same span either side of zero at every corner.
bskew 0 skew i={1000*v(calibrate)*(clip((v(phase)+0.1)/0.02) - clip((v(phase)-1.5)/0.02))*(v(ref)-v(fb))/vdd}
cskew skew 0 1n
rskew skew 0 1e12

* search steps
* A window from 2.2 to 5.9 ns after each test edge, once early has settled and before the role ends,
* adds the step to that test's lag, upwards when early is high. The window is a smooth bump, so that
* coarse steps integrate its area to well under 1%, and the sign follows early through a tanh, so that a
* slow decision inside the window leaves no step in the current for Newton to stall on. The step shrinks
* by 0.51 from one search to the next, a little slower than halving, so that each search can make up a
* small error in the steps before it.
bwindow window 0 v={u(v(phase)-2.2)*u(5.9-v(phase))*pow(sin(3.14159265*(v(phase)-2.2)/3.7), 2)/1.85}
bstep step 0 v={first*exp(-0.673345*floor((v(cycle)-1)/4))*v(window)*tanh((v(early)-vdd/2)/0.02)}
blate 0 lagl i={v(testlate)*v(step)}
bearly 0 lage i={v(testearly)*v(step)}
* 1 nF turns the window's 1 A ns into 1 V, which stands for 1 ps
clagl lagl 0 1n
clage lage 0 1n
rlagl lagl 0 1e12
rlage lage 0 1e12

* time step
* Steps of 10 ps or more through the edges move the threshold by up to 0.7 ps at tt. A sine and a cosine
* on two idle capacitors hold the step near 3.6 ps in the calibration and test cycles from the fb
* source's edge to 360 ps after the ref edge, and near 7 ps on to 600 ps, where the master has decided
* at ss (pacing that stopped at 360 ps moved the threshold by 3 ps there). The threshold then lies within
* 0.07 ps of a run with 2 or 5 ps steps throughout.
bgate gate 0 v={(v(calibrate)+v(testlate)+v(testearly))*(clip((v(phase)+0.08)/0.02) - clip((v(phase)-0.36)/0.02))}
btail tail 0 v={(v(calibrate)+v(testlate)+v(testearly))*(clip((v(phase)-0.36)/0.02) - clip((v(phase)-0.6)/0.02))}
bsine sine 0 v={v(gate)*sin(6.2831853*v(phase)*1n/pace) + v(tail)*sin(3.1415927*v(phase)*1n/pace)}
bcosine cosine 0 v={v(gate)*cos(6.2831853*v(phase)*1n/pace) + v(tail)*cos(3.1415927*v(phase)*1n/pace)}
csine sine 0 1p
ccosine cosine 0 1p
* A breakpoint 160 ps before every ref edge starts the steps of each cycle from the same point.
vmark mark 0 pulse(0 1 {tstart+2n-160p} 10p 10p {period-20p} {period})
rmark mark 0 1k

* feedback source, standing in for the divider's precharged node y7
* fb rises tfb after its delay in the cycle and falls 4 ns later.
bdelay delay 0 v={-fbpath + lead*(v(setlate)-v(setearly)) + 1e-3*(v(testlate)*v(lagl) + v(testearly)*v(lage) - (1-v(calibrate))*v(skew))}
bfs fs 0 v={vdd*(clip((v(phase)-v(delay))/tfb) - clip((v(phase)-v(delay)-4)/tfb))}
xyp y7 fs vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xyn y7 fs 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcy7 y7 0 cparasitic c=2f

* copy of the divider's stage 7 output, its state output and its fb gate, as in tspc_div (sel16 high, s5 high)
xp7up s7 y7 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xn7dn s7 y7 o7 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn7oc o7 vdd 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcs7 s7 0 cparasitic c=2f
xpt7 st7 s7 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnt7 st7 s7 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xwst7 st7 0 cparasitic c=5f
xpfa ufb vdd vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpfb nfb vdd ufb vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xpfc nfb s7 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnfa nfb vdd wfb 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnfb nfb vdd wfb 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnfc wfb s7 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpf2 fb nfb vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnf2 fb nfb 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcnfb nfb 0 cparasitic c=2f
xcwfb wfb 0 cparasitic c=2f
xwirefb fb 0 cparasitic c=10f

* bias with its other outputs in diode loads
xbias vdd 0 vdd ib1 ib2 ib3 ib4 ibpd bias
xl1 ib1 ib1 0 0 sg13_lv_nmos w=4u l=0.5u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u
xl2 ib2 ib2 0 0 sg13_lv_nmos w=4u l=0.5u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u
xl3 ib3 ib3 0 0 sg13_lv_nmos w=4u l=0.5u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u
xl4 ib4 ib4 0 0 sg13_lv_nmos w=4u l=0.5u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u
xwireibpd ibpd 0 cparasitic c=20f

* detector, its ground returned through an ammeter
xpd vpd gpd ibpd ref fb early bbpd

* logic flip-flop input and 50 um of wire
xle early 0 cparasitic c=5f
xwireearly early 0 cparasitic c=5f

.control
set num_threads=1
* trtol 20 widens the steps outside the paced windows, where only the decisions count
option reltol=1e-4 trtol=20
tran 1p 364.2n 0 400p
wrdata wave.txt v(ref) v(fb) v(early) i(vpd) i(vgpd)
.endc
.end
