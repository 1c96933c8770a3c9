bbpd decisions after a late and after an early decision
* Five reference cycles: fb leads by 0.5 ns, lags by 0.5 ns, then lags by lag_late, leads by 0.5 ns,
* then lags by lag_early, so that one test edge follows a late decision and the other an early one.
* bluetank.bbpd sets lag_late and lag_early (fb minus ref, in seconds).

.param tedge=50p
.param lead=0.5n
.param t1=8n t2=16n t3=24n t4=32n t5=40n

* supplies
vdrv drv 0 {vdd}
vpd vpd 0 {vdd}
vbs vbs 0 {vdd}
vgpd gpd 0 0

* reference and feedback sources, each behind two kit inverters
vrs rs 0 pwl(0 0
+ {t1} 0 {t1+tedge} {vdd} {t1+4n} {vdd} {t1+4n+tedge} 0
+ {t2} 0 {t2+tedge} {vdd} {t2+4n} {vdd} {t2+4n+tedge} 0
+ {t3} 0 {t3+tedge} {vdd} {t3+4n} {vdd} {t3+4n+tedge} 0
+ {t4} 0 {t4+tedge} {vdd} {t4+4n} {vdd} {t4+4n+tedge} 0
+ {t5} 0 {t5+tedge} {vdd} {t5+4n} {vdd} {t5+4n+tedge} 0)
vfs fs 0 pwl(0 0
+ {t1-lead} 0 {t1-lead+tedge} {vdd} {t1-lead+4n} {vdd} {t1-lead+4n+tedge} 0
+ {t2+lead} 0 {t2+lead+tedge} {vdd} {t2+lead+4n} {vdd} {t2+lead+4n+tedge} 0
+ {t3+lag_late} 0 {t3+lag_late+tedge} {vdd} {t3+lag_late+4n} {vdd} {t3+lag_late+4n+tedge} 0
+ {t4-lead} 0 {t4-lead+tedge} {vdd} {t4-lead+4n} {vdd} {t4-lead+4n+tedge} 0
+ {t5+lag_early} 0 {t5+lag_early+tedge} {vdd} {t5+lag_early+4n} {vdd} {t5+lag_early+4n+tedge} 0)
xr1p r1 rs drv drv sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xr1n r1 rs 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xr2p ref r1 drv drv sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xr2n ref r1 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xf1p f1 fs drv drv sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xf1n f1 fs 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xf2p fb f1 drv drv sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xf2n fb f1 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 100 um of wire on each input
xwr ref 0 cparasitic c=10f
xwf fb 0 cparasitic c=10f

* bias with its other outputs in diode loads
xbias vbs 0 vbs ib1 ib2 ib3 ib4 ibpd bias
xl1 ib1 ib1 0 0 sg13_lv_nmos w=4u l=0.5u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u
xl2 ib2 ib2 0 0 sg13_lv_nmos w=4u l=0.5u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u
xl3 ib3 ib3 0 0 sg13_lv_nmos w=4u l=0.5u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u
xl4 ib4 ib4 0 0 sg13_lv_nmos w=4u l=0.5u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u
xwib ibpd 0 cparasitic c=50f

* detector, its ground returned through an ammeter
xpd vpd gpd ibpd ref fb early bbpd

* logic flip-flop input and 50 um of wire
xle early 0 cparasitic c=5f
xwe early 0 cparasitic c=5f

.control
set num_threads=1
option reltol=1e-4
tran 1p 44.2n 0 5p
wrdata wave.txt v(ref) v(fb) v(early) i(vpd) i(vgpd)
.endc
.end
