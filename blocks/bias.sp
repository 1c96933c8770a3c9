* bandgap-referenced bias
.subckt bias vdd vss en ib_dco ib_buf ib_div ib_obuf ib_pd

* enable inverter
xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* core mirror
* two 10u fingers at 1u, a third of each output: 33 uA in each branch, with the same
* current density and length as the outputs so that they copy it over the corners
xpa va pb vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xpb vb pb vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u

* bandgap branches
* The amplifier holds va and vb equal, so each branch carries vbe/R1 plus (VT ln 8)/R2, all
* of it set by rppd. The swing I*R of an rppd load is then (R_load/R1)(vbe + (R1/R2) VT ln 8),
* whatever rppd's sheet corner and drift, and the R1/R2 ratio makes that sum flat in temperature.
* Nx=10 keeps the emitters at a low current density, so va stays near 0.76 V at -40 C and
* the core mirror keeps about 0.38 V of headroom from the 1.14 V supply.
* Self-heating is off: each device dissipates about 10 uW, and its thermal node went to NaN on
* the restart after en at ff, -40 C with wcs passives, which stopped the transient.
xq1 va va vss vss npn13G2 Nx=10 selft=0
* 8 units of the same emitter as xq1, each on its own 0.2 kohm emitter resistor. Tied straight
* to ve and vss, the eight identical copies left gmin stepping with a singular matrix at their
* internal collector nodes. The resistors add 25 ohm to R2 in effect, which R2 gives back.
xq2a ve ve ea vss npn13G2 Nx=10 selft=0
xrea ea vss vss rppd w=1u l=0.5u
xq2b ve ve eb vss npn13G2 Nx=10 selft=0
xreb eb vss vss rppd w=1u l=0.5u
xq2c ve ve ec vss npn13G2 Nx=10 selft=0
xrec ec vss vss rppd w=1u l=0.5u
xq2d ve ve ed vss npn13G2 Nx=10 selft=0
xred ed vss vss rppd w=1u l=0.5u
xq2e ve ve ee vss npn13G2 Nx=10 selft=0
xree ee vss vss rppd w=1u l=0.5u
xq2f ve ve ef vss npn13G2 Nx=10 selft=0
xref ef vss vss rppd w=1u l=0.5u
xq2g ve ve eg vss npn13G2 Nx=10 selft=0
xreg eg vss vss rppd w=1u l=0.5u
xq2h ve ve eh vss npn13G2 Nx=10 selft=0
xreh eh vss vss rppd w=1u l=0.5u
* R1, about 33 kohm: 100 uA at each output at tt
xr1a va vss vss rppd w=1u l=129u
xr1b vb vss vss rppd w=1u l=129u
* R2, about 4.4 kohm with the emitter resistors: with R1 it sets the swing flat from -40 to 125 C
* (within 0.5% in the design sweep at every corner); a shorter R2 tilts it upward with temperature
xr2 vb ve vss rppd w=1u l=16.7u

* amplifier
* tail reference: one finger of the core mirror, 17 uA
xpt nb pb vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* 4u/2u diode and tail: long, so the tail copies the reference with 0.3 V across it at 125 C
xnd nb nb vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnt tail nb vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* input pair in weak inversion: the 0.55 to 0.76 V inputs leave the tail 0.26 V or more
* vb is the non-inverting input: more current raises vb faster than va
xm1 od vb tail vss sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
xm2 pb va tail vss sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
* 5u/1u loads at the core mirror's current density: od sits at pb, so the pair sees no
* systematic offset
xm3 od od vdd vdd sg13_lv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xm4 pb od vdd vdd sg13_lv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* start-up
* weak pull-up, a few uA while running
xs1 st enb vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* releases the kick once the amplifier's tail reference carries current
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
xcva va vss cparasitic c=5f
xcvb vb vss cparasitic c=5f
xcod od vss cparasitic c=2f
xctail tail vss cparasitic c=2f
.ends bias
