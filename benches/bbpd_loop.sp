bbpd decisions with the loop's reference driver and the feedback divider's output stage
* Five reference cycles: fb leads by 0.5 ns, lags by 0.5 ns, then lags by lag_late, leads by 0.5 ns,
* then lags by lag_early, so that one test edge follows a late decision and the other an early one.
* bluetank.bbpd sets lag_late and lag_early (fb minus ref, in seconds, at the sources).

.param tedge=100p tfb=50p
.param lead=0.5n
* fb source early by its driver's extra delay, so that fb leads by 25 ps or more at the pins in the first run at every corner
.param fbpath=36p
.param t1=8n t2=16n t3=24n t4=32n t5=40n

* supplies
* the detector and the divider share vdd as in pll_analog, and the detector draws through an ammeter
vdd vdd 0 {vdd}
vpd vdd vpd 0
vrefsupply refsupply 0 {vdd}
vgpd gpd 0 0

* reference source, inverted by the three-stage driver
vrs rs 0 pwl(0 {vdd}
+ {t1} {vdd} {t1+tedge} 0 {t1+4n} 0 {t1+4n+tedge} {vdd}
+ {t2} {vdd} {t2+tedge} 0 {t2+4n} 0 {t2+4n+tedge} {vdd}
+ {t3} {vdd} {t3+tedge} 0 {t3+4n} 0 {t3+4n+tedge} {vdd}
+ {t4} {vdd} {t4+tedge} 0 {t4+4n} 0 {t4+4n+tedge} {vdd}
+ {t5} {vdd} {t5+tedge} 0 {t5+4n} 0 {t5+4n+tedge} {vdd})

* reference driver as in the loop bench
xrefr rs refin 0 rppd w=0.5u l=1u
xrefp1 refmid refin refsupply refsupply sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrefn1 refmid refin 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrefp2 refbar refmid refsupply refsupply sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrefn2 refbar refmid 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrefp3 ref refbar refsupply refsupply sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrefn3 ref refbar 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrefwire ref 0 cparasitic c=20f

* feedback source, standing in for the divider's precharged node y7
vfs fs 0 pwl(0 0
+ {t1-lead-fbpath} 0 {t1-lead-fbpath+tfb} {vdd} {t1-lead-fbpath+4n} {vdd} {t1-lead-fbpath+4n+tfb} 0
+ {t2+lead-fbpath} 0 {t2+lead-fbpath+tfb} {vdd} {t2+lead-fbpath+4n} {vdd} {t2+lead-fbpath+4n+tfb} 0
+ {t3+lag_late-fbpath} 0 {t3+lag_late-fbpath+tfb} {vdd} {t3+lag_late-fbpath+4n} {vdd} {t3+lag_late-fbpath+4n+tfb} 0
+ {t4-lead-fbpath} 0 {t4-lead-fbpath+tfb} {vdd} {t4-lead-fbpath+4n} {vdd} {t4-lead-fbpath+4n+tfb} 0
+ {t5+lag_early-fbpath} 0 {t5+lag_early-fbpath+tfb} {vdd} {t5+lag_early-fbpath+4n} {vdd} {t5+lag_early-fbpath+4n+tfb} 0)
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
option reltol=1e-4
tran 1p 44.2n 0 5p
wrdata wave.txt v(ref) v(fb) v(early) i(vpd) i(vgpd)
.endc
.end
