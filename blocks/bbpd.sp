* bang-bang phase detector
.subckt bbpd vdd vss ib ref fb early

* bias
* 8 units of 12.5 uA: the ib node sits near 0.5 V
xbd ib ib vss vss sg13_lv_nmos w=8u l=0.5u ng=8 ad=1.52p as=1.82p pd=11.04u ps=13.64u

* input inverters
* Each pair compares the second and third inverters' outputs, so a pin's edge rate only moves the
* first inverter's delay. It still moves it by about 0.3 ps per ps of rise time, so both pins must
* see the same edge.
* 0.4/2u: a threshold near 0.5 V fires early on a slow rising edge, which cuts the delay's
* dependence on the rise time by a third
xr1p refa ref vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xr1n refa ref vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 0.75/0.5u: a light load keeps the first inverter fast
xrbp refb refa vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xrbn refb refa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xr2p refd refb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xr2n refd refb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* the same chain on fb
xf1p fba fb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xf1n fba fb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfbp fbb fba vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xfbn fbb fba vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xf2p fbd fbb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xf2n fbd fbb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* clock buffer's copy on fb
* The clock buffer loads refb and refd, and its pair's Miller charge follows its swing, so fb's
* inverters drive a whole copy of it. Dummy gates alone left the threshold at -4.1 ps.
xdi dcn fbb td vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdv dcp fbd td vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdt td ib vss vss sg13_lv_nmos w=12u l=0.5u ng=12 ad=2.28p as=2.58p pd=16.56u ps=19.16u
xdlp vdd dcp vss rppd w=1u l=13.8u
xdln vdd dcn vss rppd w=1u l=13.8u
* 6 fF stands for the clock pairs and wire on ckp and ckn
xdw1 dcp vss cparasitic c=6f
xdw2 dcn vss cparasitic c=6f

* fb load
* The divider drives fb over 100 um of wire and the reference driver drives ref over 200 um. This
* 6.6 fF cmim brings fb's rise time within 0.4 ps of ref's at tt and ss, 1.4 ps at ff.
xfc fb vss cap_cmim w=2.05u l=2.05u

* reference data buffer
* The master compares this buffer's outputs with the feedback buffer's, so both are one design on
* equal loads and the threshold needs no centring delay.
xai rn refb ta vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xav rp refd ta vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 150 uA tail
xat ta ib vss vss sg13_lv_nmos w=12u l=0.5u ng=12 ad=2.28p as=2.58p pd=16.56u ps=19.16u
* 0.55 V swing at 150 uA
xalp vdd rp vss rppd w=1u l=13.8u
xaln vdd rn vss rppd w=1u l=13.8u

* feedback data buffer
xfi fbn fbb tf vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfv fbp fbd tf vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xft tf ib vss vss sg13_lv_nmos w=12u l=0.5u ng=12 ad=2.28p as=2.58p pd=16.56u ps=19.16u
xflp vdd fbp vss rppd w=1u l=13.8u
xfln vdd fbn vss rppd w=1u l=13.8u

* clock buffer
* Driven from the same inverter outputs as the data buffers, so that the master stops tracking while
* the data edges are still at the pairs. A clock one or two inverters later let the master's state
* decay first and raised the latch pair's share of the offset by 15% and 100%.
xri ckn refb tr vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrv ckp refd tr vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 150 uA tail
xrt tr ib vss vss sg13_lv_nmos w=12u l=0.5u ng=12 ad=2.28p as=2.58p pd=16.56u ps=19.16u
* 0.55 V swing at 150 uA: the clock pairs must cut off fully at 125 C
xrlp vdd ckp vss rppd w=1u l=13.8u
xrln vdd ckn vss rppd w=1u l=13.8u

* master latch, transparent while ref is low
* 250 uA tail: twice the charge a picosecond of lag puts on the master's nodes
xmt mt ib vss vss sg13_lv_nmos w=20u l=0.5u ng=20 ad=3.8p as=4.1p pd=27.6u ps=30.2u
* 4/0.13u for the doubled tail current
xmct md ckn mt vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmcl ml ckp mt vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* Two data pairs compare fb with ref on both phases. One gate on each side is always high, so the
* tail never starves, and the pairs see twice the swing. 4/0.26u: a quarter of the 2/0.13u pairs'
* threshold variance.
xmdp mqn fbp md vss sg13_lv_nmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmdn mqp rp md vss sg13_lv_nmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmep mqn rn md vss sg13_lv_nmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmen mqp fbn md vss sg13_lv_nmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 16/0.26u: the latch pair's offset sets most of the spread (0.6 ps/mV), and 8 times the area
* of 4/0.13u cuts its threshold spread to a third
xmlp mqn mqp ml vss sg13_lv_nmos w=16u l=0.26u ng=2 ad=3.04p as=5.44p pd=19.04u ps=27.04u
xmln mqp mqn ml vss sg13_lv_nmos w=16u l=0.26u ng=2 ad=3.04p as=5.44p pd=19.04u ps=27.04u
* 0.4 V swing at 250 uA
xmrp vdd mqp vss rppd w=2u l=12u
xmrn vdd mqn vss rppd w=2u l=12u

* isolation buffer
* The slave's data pair kicks its inputs when its tail switches on, by an amount that depends on the
* state it held. Feed it from this untimed stage, so that the kick never reaches the master's nodes.
* 50 uA tail
xbt bt ib vss vss sg13_lv_nmos w=4u l=0.5u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u
xbp bqn mqp bt vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbn bqp mqn bt vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 0.4 V swing at 50 uA, the same levels as the master's
xbrp vdd bqp vss rppd w=0.5u l=13.5u
xbrn vdd bqn vss rppd w=0.5u l=13.5u

* slave latch, transparent while ref is high
xst st ib vss vss sg13_lv_nmos w=10u l=0.5u ng=10 ad=1.9p as=2.2p pd=13.8u ps=16.4u
xsct sd ckp st vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xscl sl ckn st vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 1u: a light load on the isolation buffer
xsdp sqn bqp sd vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsdn sqp bqn sd vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xslp sqn sqp sl vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsln sqp sqn sl vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsrp vdd sqp vss rppd w=1u l=12u
xsrn vdd sqn vss rppd w=1u l=12u

* level shift
* Drop the slave's levels by 0.3 V across rppd, which holds over the corners. A follower's VGS
* (0.64 V at ss and -40 C) left the converter pair below threshold there, and early settled 7 ns late.
xlsp sqp lp vss rppd w=0.5u l=47u
xlsn sqn ln vss rppd w=0.5u l=47u
* 12.5 uA each
xftp lp ib vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xftn ln ib vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* CML to CMOS
* 50 uA tail
xct cm ib vss vss sg13_lv_nmos w=4u l=0.5u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u
xcn co ln cm vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcp cd lp cm vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcmd cd cd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcmo co cd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* output
xo1p cob co vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xo1n cob co vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xo2p early cob vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xo2n early cob vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire loads
xw1 ckp vss cparasitic c=2f
xw2 ckn vss cparasitic c=2f
xw3 fbp vss cparasitic c=2f
xw4 fbn vss cparasitic c=2f
xw5 mqp vss cparasitic c=2f
xw6 mqn vss cparasitic c=2f
xw7 sqp vss cparasitic c=2f
xw8 sqn vss cparasitic c=2f
xw9 md vss cparasitic c=2f
xw10 ml vss cparasitic c=2f
xw11 sd vss cparasitic c=2f
xw12 sl vss cparasitic c=2f
xw13 tr vss cparasitic c=2f
xw14 tf vss cparasitic c=2f
xw15 lp vss cparasitic c=2f
xw16 ln vss cparasitic c=2f
xw17 co vss cparasitic c=2f
xw18 cd vss cparasitic c=2f
xw19 cob vss cparasitic c=2f
xw20 refb vss cparasitic c=2f
xw21 fbb vss cparasitic c=2f
xw25 refd vss cparasitic c=2f
xw26 fbd vss cparasitic c=2f
xw27 refa vss cparasitic c=2f
xw28 fba vss cparasitic c=2f
xw29 rp vss cparasitic c=2f
xw30 rn vss cparasitic c=2f
xw31 ta vss cparasitic c=2f
xw22 bqp vss cparasitic c=2f
xw23 bqn vss cparasitic c=2f
xw24 bt vss cparasitic c=2f
xw32 td vss cparasitic c=2f
.ends bbpd
