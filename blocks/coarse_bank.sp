* Coarse capacitor bank

.subckt coarse_bank p n vdd vss en c0 c1 c2 c3 c4 c5 c6

* Each bit is a cmim pair around an NMOS switch. A high code bit turns the switch off
* through the bit's inverter, so a higher code gives a higher frequency. The switch
* nodes are pulled to the code bit through rhigh: to vss when on, and to vdd when off
* to reverse-bias the junctions. Switch width doubles with the bit (ng doubles).

* An off switch's gate sits at vmid, about vdd/4, and not at vss. Its nodes sit at vdd and
* follow about 0.9 of the tank swing, so with the gate at vss the gate-to-drain voltage
* reached 1.77 V at ff in 3G. The gate drivers pull down to vmid, which keeps the switch
* off (VGS near -0.9 V) and the oxide about 0.3 V further from its limit. A vmid of vdd/2
* left the pull-downs at threshold, and the MSB took over 20 ns to turn off at ff.

* The cmim sides were set for binary weights with a uniform 110 kohm bias, and the lower bias
* resistors of the upper bits moved their weights. At tt in 4G the largest carry step (into
* bit 2, near the top of the band) is 9.6 MHz against a mean of 6.8 MHz, and the fine bank
* spans 4.7 of the largest steps.

* bit 0, 5.4 fF differential
xca0 p xa0 cap_cmim w=3.18u l=3.18u
xcb0 n xb0 cap_cmim w=3.18u l=3.18u
* 3.6 um a unit: the MSB at 230 um has Q near 90 at 4 GHz
xsw0 xa0 g0 xb0 vss sg13_lv_nmos w=3.60u l=0.13u ng=1 ad=1.224p as=1.224p pd=7.88u ps=7.88u
* about 118 kohm on bits 0 and 1, falling to 80, 40, 30, 20 and 10 kohm on bits 2 to 6, so that
* each node charges through cmim and switch within about 9 ns. A switched-off node follows most of
* the tank swing, so lower values cost Q: these add about 2% of loss with every bit off. A uniform
* 110 kohm left a 3 MHz tail of 80 ns after a step of bit 3.
xra0 xa0 c0 vss rhigh w=0.5u l=40u
xrb0 xb0 c0 vss rhigh w=0.5u l=40u
* static driver pulling down to vmid, 1 um so that the MSB's gate falls within a few ns
xip0 g0 c0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xin0 g0 c0 vmid vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xwa0 xa0 vss cparasitic c=2f
xwb0 xb0 vss cparasitic c=2f
xwg0 g0 vss cparasitic c=2f

* bit 1
xca1 p xa1 cap_cmim w=4.30u l=4.30u
xcb1 n xb1 cap_cmim w=4.30u l=4.30u
xsw1 xa1 g1 xb1 vss sg13_lv_nmos w=7.20u l=0.13u ng=2 ad=1.368p as=2.448p pd=7.96u ps=15.76u
xra1 xa1 c1 vss rhigh w=0.5u l=40u
xrb1 xb1 c1 vss rhigh w=0.5u l=40u
xip1 g1 c1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xin1 g1 c1 vmid vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xwa1 xa1 vss cparasitic c=2f
xwb1 xb1 vss cparasitic c=2f
xwg1 g1 vss cparasitic c=2f

* bit 2
xca2 p xa2 cap_cmim w=5.91u l=5.91u
xcb2 n xb2 cap_cmim w=5.91u l=5.91u
xsw2 xa2 g2 xb2 vss sg13_lv_nmos w=14.40u l=0.13u ng=4 ad=2.736p as=3.816p pd=15.92u ps=23.72u
xra2 xa2 c2 vss rhigh w=0.5u l=27u
xrb2 xb2 c2 vss rhigh w=0.5u l=27u
xip2 g2 c2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xin2 g2 c2 vmid vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xwa2 xa2 vss cparasitic c=2f
xwb2 xb2 vss cparasitic c=2f
xwg2 g2 vss cparasitic c=2f

* bit 3
xca3 p xa3 cap_cmim w=8.23u l=8.23u
xcb3 n xb3 cap_cmim w=8.23u l=8.23u
xsw3 xa3 g3 xb3 vss sg13_lv_nmos w=28.80u l=0.13u ng=8 ad=5.472p as=6.552p pd=31.84u ps=39.64u
xra3 xa3 c3 vss rhigh w=0.5u l=13u
xrb3 xb3 c3 vss rhigh w=0.5u l=13u
xip3 g3 c3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xin3 g3 c3 vmid vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xwa3 xa3 vss cparasitic c=2f
xwb3 xb3 vss cparasitic c=2f
xwg3 g3 vss cparasitic c=2f

* bit 4
xca4 p xa4 cap_cmim w=11.54u l=11.54u
xcb4 n xb4 cap_cmim w=11.54u l=11.54u
xsw4 xa4 g4 xb4 vss sg13_lv_nmos w=57.60u l=0.13u ng=16 ad=10.94p as=12.02p pd=63.68u ps=71.48u
xra4 xa4 c4 vss rhigh w=0.5u l=10u
xrb4 xb4 c4 vss rhigh w=0.5u l=10u
xip4 g4 c4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xin4 g4 c4 vmid vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xwa4 xa4 vss cparasitic c=2f
xwb4 xb4 vss cparasitic c=2f
xwg4 g4 vss cparasitic c=2f

* bit 5
xca5 p xa5 cap_cmim w=16.26u l=16.26u
xcb5 n xb5 cap_cmim w=16.26u l=16.26u
xsw5 xa5 g5 xb5 vss sg13_lv_nmos w=115.20u l=0.13u ng=32 ad=21.89p as=22.97p pd=127.4u ps=135.2u
xra5 xa5 c5 vss rhigh w=0.5u l=6.5u
xrb5 xb5 c5 vss rhigh w=0.5u l=6.5u
xip5 g5 c5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xin5 g5 c5 vmid vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xwa5 xa5 vss cparasitic c=2f
xwb5 xb5 vss cparasitic c=2f
xwg5 g5 vss cparasitic c=2f

* bit 6
xca6 p xa6 cap_cmim w=22.96u l=22.96u
xcb6 n xb6 cap_cmim w=22.96u l=22.96u
xsw6 xa6 g6 xb6 vss sg13_lv_nmos w=230.40u l=0.13u ng=64 ad=43.78p as=44.86p pd=254.7u ps=262.5u
xra6 xa6 c6 vss rhigh w=0.5u l=3.2u
xrb6 xb6 c6 vss rhigh w=0.5u l=3.2u
xip6 g6 c6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xin6 g6 c6 vmid vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xwa6 xa6 vss cparasitic c=2f
xwb6 xb6 vss cparasitic c=2f
xwg6 g6 vss cparasitic c=2f

* gate low level
* 3:1 divider, 36 kohm in all: 33 uA. Legs of equal length scaled in width keep the ratio
* over the corners. The 2 pF bypass takes the MSB's gate charge with a step under 0.1 V.
xrmt vdd vmid vss rhigh w=0.5u l=10u
xrmb vmid vmidf vss rhigh w=1.5u l=10u
* divider foot, open when disabled
* vmid then rests at vdd, so every switch is on and no gate sees more than vdd. The foot is in the
* short leg, where it moves vmid by 3/4 of vdd times its share of the divider: 16u raises vmid by
* 0.8 mV at tt.
xvmidsw vmidf en vss vss sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
xwvmidf vmidf vss cparasitic c=2f
xcmid vmid vss cap_cmim w=37u l=37u

* fixed bottom: about 1.09 pF, centres the target near code 64 in both bands
xfix p n cap_cmim w=26.9u l=26.9u
.ends coarse_bank
