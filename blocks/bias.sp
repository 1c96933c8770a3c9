* rppd-referenced bias
.subckt bias vdd vss en ib_dco ib_buf ib_div ib_obuf ib_pd

* enable inverter
xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* self-biased core
* 1.5u/2u at about 0.2 V overdrive: high enough that mobility and rppd drift cancel over temperature
xn1 nb nb vss vss sg13_lv_nmos w=1.5u l=2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* 2x mn1: a small ratio keeps the overdrive high for the same current
xn2 pb nb nr vss sg13_lv_nmos w=3u l=2u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
* about 4.3 kohm: 33 uA in each core branch
xr nr vss vss rppd w=1u l=14.5u
xp1 nb pb vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xp2 pb pb vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u

* start-up
* weak pull-up, a few uA while running
xs1 st enb vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xs2 st nb vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* strong kick: the output mirror gates load pb with about 3 pF
xs3 pb st nb vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xs4 st enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* power-down clamps
xoffp pb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoffn nb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* outputs
* 3x the core: 100 uA each
xo1 ib_dco pb vdd vdd sg13_lv_pmos w=60u l=1u ng=6 ad=11.4p as=14.4p pd=62.28u ps=82.88u
xo2 ib_buf pb vdd vdd sg13_lv_pmos w=60u l=1u ng=6 ad=11.4p as=14.4p pd=62.28u ps=82.88u
xo3 ib_div pb vdd vdd sg13_lv_pmos w=60u l=1u ng=6 ad=11.4p as=14.4p pd=62.28u ps=82.88u
xo4 ib_obuf pb vdd vdd sg13_lv_pmos w=60u l=1u ng=6 ad=11.4p as=14.4p pd=62.28u ps=82.88u
xo5 ib_pd pb vdd vdd sg13_lv_pmos w=60u l=1u ng=6 ad=11.4p as=14.4p pd=62.28u ps=82.88u

* wire loads
xcpb pb vss cparasitic c=20f
xcnb nb vss cparasitic c=2f
xcst st vss cparasitic c=2f
xcenb enb vss cparasitic c=2f
.ends bias
