* Coarse capacitor bank

.subckt coarse_bank p n vdd vss en c0 c1 c2 c3 c4 c5 c6

* Each bit is a cmim pair around an NMOS switch. A high code bit turns the switch off
* through the bit's gate driver, so a higher code gives a higher frequency. The switch nodes
* are biased through rhigh from s_k, a buffered copy of the code bit: to vss when on, and to vdd
* when off to reverse-bias the junctions. Switch width doubles with the bit (ng doubles).

* Each switch node also has a pull-down NMOS to s_k, in parallel with its rhigh, so it carries no
* static current in power-down or in normal operation. Its gate h_k rises with the switch's gate and
* falls slowly. When a bit turns on, s_k falls and the pull-downs discharge the nodes within 1 ns,
* where rhigh alone took up to 10 ns and left the switch off meanwhile. When a bit turns off, s_k
* rises while h_k is still high, and the pull-downs lift the nodes as followers within 1 ns, to about
* 0.6 V on bit 0 and 1.1 V on the MSB, which turns the upper bits' switches off while their gates
* are still falling. On the upper bits h_k is bootstrapped above vdd on the way, through the
* pull-downs' own gate capacitance, so their gate-to-channel voltage stays near vdd.

* An off switch's gate sits at vmid, about vdd/4, and not at vss. Its nodes sit at vdd and
* follow about 0.9 of the tank swing, so with the gate at vss the gate-to-drain voltage
* reached 1.77 V at ff in 3G. The gate drivers pull down to vmid, which keeps the switch
* off (VGS near -0.9 V) and the oxide about 0.3 V further from its limit. A vmid of vdd/2
* left the pull-downs at threshold, and the MSB took over 20 ns to turn off at ff.

* With the pull-downs and these bias resistors the bits lie within 1% of binary weights at tt in 4G
* (the MSB at 0.992). The carry steps still run from about 4.4 to 9.4 MHz over the band, because a
* fixed capacitance step moves the frequency in proportion to f^3. A uniform 118 kohm does not even
* them out (4.8 to 9.3 MHz), and it left the MSB's nodes 0.08 V short of vdd 16 ns after turning off,
* with the frequency still moving.

* bit 0, 5.4 fF differential
xca0 p xa0 cap_cmim w=3.18u l=3.18u
xcb0 n xb0 cap_cmim w=3.18u l=3.18u
* 3.6 um a unit: the MSB at 230 um has Q near 90 at 4 GHz
xsw0 xa0 g0 xb0 vss sg13_lv_nmos w=3.60u l=0.13u ng=1 ad=1.224p as=1.224p pd=7.88u ps=7.88u
* 0.3 um a unit: the MSB's 19.2 um discharges its 0.8 pF nodes within 1 ns, and its drain
* junction adds about 8% to the switch's on each off node. Two fingers put the drain on the
* shared inner diffusion.
xda0 xa0 h0 s0 vss sg13_lv_nmos w=0.3u l=0.13u ng=2 ad=0.057p as=0.102p pd=1.06u ps=1.96u
xdb0 xb0 h0 s0 vss sg13_lv_nmos w=0.3u l=0.13u ng=2 ad=0.057p as=0.102p pd=1.06u ps=1.96u
* about 118 kohm on bits 0 and 1, falling to 80, 40, 30, 20 and 10 kohm on bits 2 to 6. The
* pull-downs set the switching time, and these the tail while an off node covers its last
* 0.1 to 0.6 V. A switched-off node follows most of the tank swing, so lower values cost Q:
* these add about 2% of loss with every bit off.
xra0 xa0 s0 vss rhigh w=0.5u l=40u
xrb0 xb0 s0 vss rhigh w=0.5u l=40u
* gate driver, pulling down to vmid. The PMOS doubles with the bits from bit 3 (16 um on the MSB),
* so that a gate rises within 0.3 ns. The NMOS is kept weak so that a switch turning off lets go
* only after the ones turning on at the same carry have discharged their nodes: 0.3 um on bit 0,
* half the PMOS on bits 1 to 5 and 3/4 of it on the MSB. With both devices equal, bits 0 to 5 opened
* about 0.3 ns before the MSB closed at ss, and the carry from 64 to 63 ran 5.1% fast.
xip0 g0 c0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xin0 g0 c0 vmid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* pull-down gate driver: a PMOS a quarter as wide as one pull-down (0.3 um at least) lifts h_k
* at once, and a 0.15 um NMOS lets it fall over about 1 ns, after the nodes have followed s_k up.
* The NMOS is 1.6 um long on bit 0 and shorter on each bit up to 0.13 um on bits 5 and 6, because
* the smaller bits' h_k carry less gate load. At minimum length on every bit, the nodes of
* bits 0 to 2 were still under 0.32 V 1 ns after turning off, against about 0.6 V now.
xhp0 h0 c0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xhn0 h0 c0 vmid vss sg13_lv_nmos w=0.15u l=1.6u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* code buffer: the first stage drives the output stage at about a quarter of its width
xan0 cb0 c0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xap0 cb0 c0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* output stage, twice as wide as one pull-down, so that it sinks both nodes' charge at turn-on
xsn0 s0 cb0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xsp0 s0 cb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xwa0 xa0 vss cparasitic c=2f
xwb0 xb0 vss cparasitic c=2f
xwg0 g0 vss cparasitic c=2f
xwh0 h0 vss cparasitic c=1f
xws0 s0 vss cparasitic c=2f

* bit 1
xca1 p xa1 cap_cmim w=4.30u l=4.30u
xcb1 n xb1 cap_cmim w=4.30u l=4.30u
xsw1 xa1 g1 xb1 vss sg13_lv_nmos w=7.20u l=0.13u ng=2 ad=1.368p as=2.448p pd=7.96u ps=15.76u
xda1 xa1 h1 s1 vss sg13_lv_nmos w=0.6u l=0.13u ng=2 ad=0.114p as=0.204p pd=1.36u ps=2.56u
xdb1 xb1 h1 s1 vss sg13_lv_nmos w=0.6u l=0.13u ng=2 ad=0.114p as=0.204p pd=1.36u ps=2.56u
xra1 xa1 s1 vss rhigh w=0.5u l=40u
xrb1 xb1 s1 vss rhigh w=0.5u l=40u
xip1 g1 c1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xin1 g1 c1 vmid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xhp1 h1 c1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xhn1 h1 c1 vmid vss sg13_lv_nmos w=0.15u l=1.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xan1 cb1 c1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xap1 cb1 c1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xsn1 s1 cb1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xsp1 s1 cb1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xwa1 xa1 vss cparasitic c=2f
xwb1 xb1 vss cparasitic c=2f
xwg1 g1 vss cparasitic c=2f
xwh1 h1 vss cparasitic c=1f
xws1 s1 vss cparasitic c=2f

* bit 2
xca2 p xa2 cap_cmim w=5.91u l=5.91u
xcb2 n xb2 cap_cmim w=5.91u l=5.91u
xsw2 xa2 g2 xb2 vss sg13_lv_nmos w=14.40u l=0.13u ng=4 ad=2.736p as=3.816p pd=15.92u ps=23.72u
xda2 xa2 h2 s2 vss sg13_lv_nmos w=1.2u l=0.13u ng=2 ad=0.228p as=0.408p pd=1.96u ps=3.76u
xdb2 xb2 h2 s2 vss sg13_lv_nmos w=1.2u l=0.13u ng=2 ad=0.228p as=0.408p pd=1.96u ps=3.76u
xra2 xa2 s2 vss rhigh w=0.5u l=27u
xrb2 xb2 s2 vss rhigh w=0.5u l=27u
xip2 g2 c2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xin2 g2 c2 vmid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xhp2 h2 c2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xhn2 h2 c2 vmid vss sg13_lv_nmos w=0.15u l=0.76u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xan2 cb2 c2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xap2 cb2 c2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xsn2 s2 cb2 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
xsp2 s2 cb2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
xwa2 xa2 vss cparasitic c=2f
xwb2 xb2 vss cparasitic c=2f
xwg2 g2 vss cparasitic c=2f
xwh2 h2 vss cparasitic c=1f
xws2 s2 vss cparasitic c=2f

* bit 3
xca3 p xa3 cap_cmim w=8.23u l=8.23u
xcb3 n xb3 cap_cmim w=8.23u l=8.23u
xsw3 xa3 g3 xb3 vss sg13_lv_nmos w=28.80u l=0.13u ng=8 ad=5.472p as=6.552p pd=31.84u ps=39.64u
xda3 xa3 h3 s3 vss sg13_lv_nmos w=2.4u l=0.13u ng=2 ad=0.456p as=0.816p pd=3.16u ps=6.16u
xdb3 xb3 h3 s3 vss sg13_lv_nmos w=2.4u l=0.13u ng=2 ad=0.456p as=0.816p pd=3.16u ps=6.16u
xra3 xa3 s3 vss rhigh w=0.5u l=13u
xrb3 xb3 s3 vss rhigh w=0.5u l=13u
xip3 g3 c3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xin3 g3 c3 vmid vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xhp3 h3 c3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xhn3 h3 c3 vmid vss sg13_lv_nmos w=0.15u l=0.45u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xan3 cb3 c3 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xap3 cb3 c3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
xsn3 s3 cb3 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=2 ad=0.912p as=1.632p pd=5.56u ps=10.96u
xsp3 s3 cb3 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2 ad=0.912p as=1.632p pd=5.56u ps=10.96u
xwa3 xa3 vss cparasitic c=2f
xwb3 xb3 vss cparasitic c=2f
xwg3 g3 vss cparasitic c=2f
xwh3 h3 vss cparasitic c=1f
xws3 s3 vss cparasitic c=2f

* bit 4
xca4 p xa4 cap_cmim w=11.54u l=11.54u
xcb4 n xb4 cap_cmim w=11.54u l=11.54u
xsw4 xa4 g4 xb4 vss sg13_lv_nmos w=57.60u l=0.13u ng=16 ad=10.94p as=12.02p pd=63.68u ps=71.48u
xda4 xa4 h4 s4 vss sg13_lv_nmos w=4.8u l=0.13u ng=2 ad=0.912p as=1.632p pd=5.56u ps=10.96u
xdb4 xb4 h4 s4 vss sg13_lv_nmos w=4.8u l=0.13u ng=2 ad=0.912p as=1.632p pd=5.56u ps=10.96u
xra4 xa4 s4 vss rhigh w=0.5u l=10u
xrb4 xb4 s4 vss rhigh w=0.5u l=10u
xip4 g4 c4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xin4 g4 c4 vmid vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xhp4 h4 c4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xhn4 h4 c4 vmid vss sg13_lv_nmos w=0.15u l=0.25u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xan4 cb4 c4 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
xap4 cb4 c4 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2 ad=0.912p as=1.632p pd=5.56u ps=10.96u
xsn4 s4 cb4 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=4 ad=1.824p as=2.544p pd=11.12u ps=16.52u
xsp4 s4 cb4 vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=4 ad=1.824p as=2.544p pd=11.12u ps=16.52u
xwa4 xa4 vss cparasitic c=2f
xwb4 xb4 vss cparasitic c=2f
xwg4 g4 vss cparasitic c=2f
xwh4 h4 vss cparasitic c=1f
xws4 s4 vss cparasitic c=2f

* bit 5
xca5 p xa5 cap_cmim w=16.26u l=16.26u
xcb5 n xb5 cap_cmim w=16.26u l=16.26u
xsw5 xa5 g5 xb5 vss sg13_lv_nmos w=115.20u l=0.13u ng=32 ad=21.89p as=22.97p pd=127.4u ps=135.2u
xda5 xa5 h5 s5 vss sg13_lv_nmos w=9.6u l=0.13u ng=2 ad=1.824p as=3.264p pd=10.36u ps=20.56u
xdb5 xb5 h5 s5 vss sg13_lv_nmos w=9.6u l=0.13u ng=2 ad=1.824p as=3.264p pd=10.36u ps=20.56u
xra5 xa5 s5 vss rhigh w=0.5u l=6.5u
xrb5 xb5 s5 vss rhigh w=0.5u l=6.5u
xip5 g5 c5 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xin5 g5 c5 vmid vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xhp5 h5 c5 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
xhn5 h5 c5 vmid vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xan5 cb5 c5 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=2 ad=0.912p as=1.632p pd=5.56u ps=10.96u
xap5 cb5 c5 vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=4 ad=1.824p as=2.544p pd=11.12u ps=16.52u
xsn5 s5 cb5 vss vss sg13_lv_nmos w=19.2u l=0.13u ng=8 ad=3.648p as=4.368p pd=22.24u ps=27.64u
xsp5 s5 cb5 vdd vdd sg13_lv_pmos w=19.2u l=0.13u ng=8 ad=3.648p as=4.368p pd=22.24u ps=27.64u
xwa5 xa5 vss cparasitic c=2f
xwb5 xb5 vss cparasitic c=2f
xwg5 g5 vss cparasitic c=2f
xwh5 h5 vss cparasitic c=1f
xws5 s5 vss cparasitic c=2f

* bit 6
xca6 p xa6 cap_cmim w=22.96u l=22.96u
xcb6 n xb6 cap_cmim w=22.96u l=22.96u
xsw6 xa6 g6 xb6 vss sg13_lv_nmos w=230.40u l=0.13u ng=64 ad=43.78p as=44.86p pd=254.7u ps=262.5u
xda6 xa6 h6 s6 vss sg13_lv_nmos w=19.2u l=0.13u ng=2 ad=3.648p as=6.528p pd=19.96u ps=39.76u
xdb6 xb6 h6 s6 vss sg13_lv_nmos w=19.2u l=0.13u ng=2 ad=3.648p as=6.528p pd=19.96u ps=39.76u
xra6 xa6 s6 vss rhigh w=0.5u l=3.2u
xrb6 xb6 s6 vss rhigh w=0.5u l=3.2u
xip6 g6 c6 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
* The MSB's NMOS is 3/4 of the PMOS, because it turns off against bits 0 to 5 turning on.
xin6 g6 c6 vmid vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
* The MSB's pull-up is half a pull-down wide, so that its larger gate load rises as fast.
xhp6 h6 c6 vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=4 ad=1.824p as=2.544p pd=11.12u ps=16.52u
xhn6 h6 c6 vmid vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* The MSB's first-stage PMOS is only 1.5 times its NMOS, to keep the load on c6 down, and the
* output stage is three pull-downs wide (NMOS) and four (PMOS), because the PMOS supplies the
* follower current of the largest nodes at turn-off. The MSB's edges arrive later than the other
* bits' behind the same line resistance, and these sizes make up for part of that: in schematic
* step runs at tt in 4G, fine 32, the MSB carry from 63 to 64 moved the edges by 15 ps with the
* other bits' ratios and by 8 ps with these.
xan6 cb6 c6 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=4 ad=1.824p as=2.544p pd=11.12u ps=16.52u
xap6 cb6 c6 vdd vdd sg13_lv_pmos w=14.4u l=0.13u ng=6 ad=2.736p as=3.456p pd=16.68u ps=22.08u
xsn6 s6 cb6 vss vss sg13_lv_nmos w=57.6u l=0.13u ng=24 ad=10.94p as=11.66p pd=66.72u ps=72.12u
xsp6 s6 cb6 vdd vdd sg13_lv_pmos w=76.8u l=0.13u ng=32 ad=14.59p as=15.31p pd=88.96u ps=94.36u
xwa6 xa6 vss cparasitic c=2f
xwb6 xb6 vss cparasitic c=2f
xwg6 g6 vss cparasitic c=2f
xwh6 h6 vss cparasitic c=1f
xws6 s6 vss cparasitic c=2f

* gate low level
* 3:1 divider, 36 kohm in all: 33 uA. Legs of equal length scaled in width keep the ratio
* over the corners. The gate charge of the bits that turn off at a carry lands on the 2 pF bypass at
* once, and lifts vmid from 0.27 to 0.51 V at the MSB carry at tt, from which it recovers over about
* 13 ns. The off switches stay off meanwhile, because their nodes sit near vdd.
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
