qdiv_drawn bench: the quadrature divider alone, clocked as by dco_buf
* signoff includes the corner header and the cells ahead of this body, and sets vdd, vcc and ndiv.
.param ndiv=32
.param fclk={ndiv==32 ? 4.0e9 : 3.0e9}
.param tclk={1/fclk}
.param tout={2*tclk}
.param tstep={tclk/50}

* clock at ckp and ckn by corner and mode
* Figures from the qdiv bench's ckp and ckn waveforms (signoff sim on the loop configuration, one
* run a corner and mode, no mismatch) over the last 1.5 ns of the run at the lock code: the mean
* common mode, the peak a side and the 20 to 80% rise of ckp. The supply picks the corner.
.param slow={vdd < 1.17 ? 1 : 0}
.param fast={vdd > 1.23 ? 1 : 0}
.param clkcm={slow ? 0.859 : (fast ? 0.950 : 0.905)}
.param clkpeak4g={slow ? 0.1333 : (fast ? 0.1897 : 0.1729)}
.param clkpeak3g={slow ? 0.1450 : (fast ? 0.1891 : 0.1758)}
.param clkrise4g={slow ? 45.9p : (fast ? 33.4p : 38.3p)}
.param clkrise3g={slow ? 62.0p : (fast ? 39.3p : 46.9p)}
.param clkpeak={ndiv==32 ? clkpeak4g : clkpeak3g}
.param clkrise={ndiv==32 ? clkrise4g : clkrise3g}

* source amplitude and edge behind the buffer's load resistance
* The load resistance and the divider's clock input take 1.3% off the peak and add about 22 ps
* to the 20 to 80% rise (in quadrature), so the source is set ahead by both to land on the figures.
.param rcrise=22p
.param srcpeak={1.013*clkpeak}
.param srcedge={sqrt(clkrise*clkrise-rcrise*rcrise)/0.6}

* measurement window from 10 ns, by when the divider must have left its balanced point by itself
.param tskip=10n
.param tstop={tskip+5.5*tout}

* supplies, the divider's and the bias lines' own so that their currents can be read
vvdd vdd 0 {vdd}
vvddq vddq 0 {vdd}
vvddb vddb 0 {vdd}

* bias lines
* The bias block is not drawn, and a drawn block's row is judged with drawn blocks alone, so each
* bias line is fed through an rppd from vdd. Its length by corner gives the current that the bias
* block gives there (ib_dco of the bias table in the datasheet, the same mirror as ib_div and
* ib_obuf: 100.0, 89.9 and 111.7 uA at tt, ss and ff). Being rppd, the current follows the sheet
* corner as the bias block's does.
.param biaslength={slow ? 21.1u : (fast ? 28.8u : 24.9u)}
xrbiasdiv vddb ib_div 0 rppd w=1u l={biaslength}
xrbiasobuf vddb ib_obuf 0 rppd w=1u l={biaslength}
xwireibdiv ib_div 0 cparasitic c=20f
xwireibobuf ib_obuf 0 cparasitic c=20f

* clock through the collector load of dco_buf
vclkp srcp 0 pulse({clkcm-srcpeak} {clkcm+srcpeak} {tclk/2} {srcedge} {srcedge} {tclk/2-srcedge} {tclk})
vclkn srcn 0 pulse({clkcm+srcpeak} {clkcm-srcpeak} {tclk/2} {srcedge} {srcedge} {tclk/2-srcedge} {tclk})
xrckp srcp ckp 0 rppd w=2u l=1.5u
xrckn srcn ckn 0 rppd w=2u l=1.5u
xwireckp ckp 0 cparasitic c=10f
xwireckn ckn 0 cparasitic c=10f

* divider under test
xqdiv vddq 0 ib_div ib_obuf ckp ckn ip in qp qn div2 qdiv

* feedback divider clock input on div2
xwirediv2 div2 0 cparasitic c=10f
xpdivin divb div2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xndivin divb div2 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xpdivck divck divb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xndivck divck divb 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xwiredivb divb 0 cparasitic c=2f
xwiredivck divck 0 cparasitic c=12f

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

* Set one thread here, because the sign-off header does not, and batch mode runs this block first.
.control
set num_threads=1
.endc

.options method=trap
.tran {tstep} {tstop} 0 {tstep}

* edges after settling
.meas tran irise1 when v(ip)=v(in) rise=1 td={tskip}
.meas tran irise2 when v(ip)=v(in) rise=2 td={tskip}
.meas tran irise3 when v(ip)=v(in) rise=3 td={tskip}
.meas tran irise4 when v(ip)=v(in) rise=4 td={tskip}
.meas tran irise5 when v(ip)=v(in) rise=5 td={tskip}
.meas tran ifall1 when v(ip)=v(in) fall=1 td={tskip}
.meas tran ifall2 when v(ip)=v(in) fall=2 td={tskip}
.meas tran ifall3 when v(ip)=v(in) fall=3 td={tskip}
.meas tran ifall4 when v(ip)=v(in) fall=4 td={tskip}
.meas tran qrise1 when v(qp)=v(qn) rise=1 td={tskip}
.meas tran qrise2 when v(qp)=v(qn) rise=2 td={tskip}
.meas tran qrise3 when v(qp)=v(qn) rise=3 td={tskip}
.meas tran qrise4 when v(qp)=v(qn) rise=4 td={tskip}
.meas tran ckrise1 when v(ckp)=v(ckn) rise=1 td={tskip}
.meas tran ckrise2 when v(ckp)=v(ckn) rise=2 td={tskip}
.meas tran ckrise3 when v(ckp)=v(ckn) rise=3 td={tskip}
.meas tran ckrise4 when v(ckp)=v(ckn) rise=4 td={tskip}

* output period over four I cycles
.meas tran iperiod param='(irise5-irise1)/4'
.meas tran out_ghz param='1e-9/iperiod'

* Take each spacing as a fraction of the period, wrapped into one cycle, so that a Q edge
* ahead of the first I edge still pairs with the I edge that it follows.
.meas tran qspace1 param='(qrise1-irise1)/iperiod-floor((qrise1-irise1)/iperiod)'
.meas tran qspace2 param='(qrise2-irise2)/iperiod-floor((qrise2-irise2)/iperiod)'
.meas tran qspace3 param='(qrise3-irise3)/iperiod-floor((qrise3-irise3)/iperiod)'
.meas tran qspace4 param='(qrise4-irise4)/iperiod-floor((qrise4-irise4)/iperiod)'
.meas tran quad_error_deg param='90*(qspace1+qspace2+qspace3+qspace4)-90'

* duty cycle of I
.meas tran ihigh1 param='(ifall1-irise1)/iperiod-floor((ifall1-irise1)/iperiod)'
.meas tran ihigh2 param='(ifall2-irise2)/iperiod-floor((ifall2-irise2)/iperiod)'
.meas tran ihigh3 param='(ifall3-irise3)/iperiod-floor((ifall3-irise3)/iperiod)'
.meas tran ihigh4 param='(ifall4-irise4)/iperiod-floor((ifall4-irise4)/iperiod)'
.meas tran duty_pct param='25*(ihigh1+ihigh2+ihigh3+ihigh4)'

* clock to I delay, wrapped into one clock cycle
.meas tran ckdelay1 param='(irise1-ckrise1)/tclk-floor((irise1-ckrise1)/tclk)'
.meas tran ckdelay2 param='(irise2-ckrise2)/tclk-floor((irise2-ckrise2)/tclk)'
.meas tran ckdelay3 param='(irise3-ckrise3)/tclk-floor((irise3-ckrise3)/tclk)'
.meas tran ckdelay4 param='(irise4-ckrise4)/tclk-floor((irise4-ckrise4)/tclk)'
.meas tran clk_to_i_ps param='0.25e12*tclk*(ckdelay1+ckdelay2+ckdelay3+ckdelay4)'

* divider supply current
.meas tran iddq avg i(vvddq) from={tskip} to={tskip+4*tout}
.meas tran i_div_ma param='-1e3*iddq'
.meas tran ibdiv avg i(vvddb) from={tskip} to={tskip+4*tout}
.meas tran i_bias_ua param='-0.5e6*ibdiv'

* clock as it reaches the divider
.meas tran ckphigh max v(ckp) from={tskip} to={tskip+4*tout}
.meas tran ckplow min v(ckp) from={tskip} to={tskip+4*tout}
.meas tran clk_peak_v param='(ckphigh-ckplow)/2'
.meas tran ckcm avg par('(v(ckp)+v(ckn))/2') from={tskip} to={tskip+4*tout}
.meas tran clk_cm_v param='ckcm'
.meas tran ckrise trig v(ckp) val={clkcm-0.6*clkpeak} rise=1 td={tskip} targ v(ckp) val={clkcm+0.6*clkpeak} rise=1 td={tskip}
.meas tran clk_rise_ps param='1e12*ckrise'
.end
