* qdiv: CML quadrature divide-by-2 with output buffers
.subckt qdiv vdd vss ib_div ib_buf ckp ckn ip in qp qn div2

* bias mirrors
* 100 uA reference diodes, 4u fingers as in every tail
xnrefdiv ib_div ib_div vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnrefbuf ib_buf ib_buf vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* power-down sense on the divider bias line
* The bias block has no enable out to this block, so en is taken from ib_div: with the bias off the
* line rests at vss. 1u/0.5u copies a quarter of the 100 uA reference, far above the pull-up.
xnpdsense pdb ib_div vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 0.6 uA while enabled at tt, and leakage alone when disabled
xppdpull pdb vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* minimum-size inverters: en drives gates only, enb the four heads and pull-downs
xppdinv en pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnpdinv en pdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xppdbuf enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnpdbuf enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* master latch, transparent while ckp is high
* The layout draws each pair of this block as one device interdigitated ABBA, with an off dummy finger
* (gate, drain and source on the pair's common source) at each end. The dummies carry no current and
* are not listed here.
* 14x the reference: 1.4 mA tail
* Raised from 1.1 mA to keep the latch edges under the longer buffer pairs' load.
xnmtail mtail ib_div vss vss sg13_lv_nmos w=56u l=0.5u ng=14 ad=10.64p as=11.84p pd=61.32u ps=69.92u
* clock pair: wide, so the tail keeps 0.2 V at the clock crossing
xnmck mtrack ckp mtail vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19u ps=23.6u
xnmckb mhold ckn mtail vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19u ps=23.6u
* track pair, fed inverted from the slave: 8u at 0.55 mA did not regenerate at 4 GHz
xnmdp mn sn mtrack vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19u ps=23.6u
xnmdn mp sp mtrack vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19u ps=23.6u
* hold pair 1.25x the track pair, in fingers of 2.5u, so that the balanced latch regenerates by itself
* At ff and 125 C the clock pair runs in triode over a tail at 0.2 V, which gives 1.2 mA, and a 16u pair's
* gm only matched the load and the pairs' output conductance: the divider stayed balanced in 3G.
* 24u slowed the latch below 4 GHz at ss on Magic's netlist, and in 2u fingers it lengthened the latch
* wires as well.
xnmhp mn mp mhold vss sg13_lv_nmos w=20u l=0.13u ng=8 ad=3.8p as=4.55p pd=23.04u ps=28.64u
xnmhn mp mn mhold vss sg13_lv_nmos w=20u l=0.13u ng=8 ad=3.8p as=4.55p pd=23.04u ps=28.64u
* about 500 Ohm
xrmp vdd mp vss rppd w=2u l=3.6u
xrmn vdd mn vss rppd w=2u l=3.6u

* slave latch, transparent while ckn is high
* 14x the reference: 1.4 mA tail
xnstail stail ib_div vss vss sg13_lv_nmos w=56u l=0.5u ng=14 ad=10.64p as=11.84p pd=61.32u ps=69.92u
* same as the master
xnsck strack ckn stail vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19u ps=23.6u
xnsckb shold ckp stail vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19u ps=23.6u
xnsdp sn mp strack vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19u ps=23.6u
xnsdn sp mn strack vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19u ps=23.6u
xnshp sn sp shold vss sg13_lv_nmos w=20u l=0.13u ng=8 ad=3.8p as=4.55p pd=23.04u ps=28.64u
xnshn sp sn shold vss sg13_lv_nmos w=20u l=0.13u ng=8 ad=3.8p as=4.55p pd=23.04u ps=28.64u
xrsp vdd sp vss rppd w=2u l=3.6u
xrsn vdd sn vss rppd w=2u l=3.6u

* I buffer from the master
* 20x the reference: 2 mA tail
xnitail itail ib_buf vss vss sg13_lv_nmos w=80u l=0.5u ng=20 ad=15.2p as=16.4p pd=87.6u ps=96.2u
* 24u: switches almost fully on the latch swing
* 0.26u long for matching: the kit spreads every gate length by 2 nm whatever the width, which
* at 0.13u was a third of the pair's offset. 32u at this length slowed the latches.
xnip in mp itail vss sg13_lv_nmos w=24u l=0.26u ng=12 ad=4.56p as=5.16p pd=28.6u ps=33.2u
xnin ip mn itail vss sg13_lv_nmos w=24u l=0.26u ng=12 ad=4.56p as=5.16p pd=28.6u ps=33.2u
* about 200 Ohm: 0.4 V swing into the lane input and 200 fF of wire
xrip vdd ip vss rppd w=3u l=2.04u
xrin vdd in vss rppd w=3u l=2.04u

* Q buffer from the slave
* same as the I buffer
xnqtail qtail ib_buf vss vss sg13_lv_nmos w=80u l=0.5u ng=20 ad=15.2p as=16.4p pd=87.6u ps=96.2u
xnqp qn sp qtail vss sg13_lv_nmos w=24u l=0.26u ng=12 ad=4.56p as=5.16p pd=28.6u ps=33.2u
xnqn qp sn qtail vss sg13_lv_nmos w=24u l=0.26u ng=12 ad=4.56p as=5.16p pd=28.6u ps=33.2u
xrqp vdd qp vss rppd w=3u l=2.04u
xrqn vdd qn vss rppd w=3u l=2.04u

* div2 tap on I
* 100 fF coupling into a self-biased inverter, with the tap side on the top plate. Extracted at ss
* in 4G, 50 fF into 1.5u/3u stages gave div2 only 0.55 V and the feedback divider stopped: the
* stages had a gain near 1 into their 12 to 16 fF of wire. Now 0.16 V of ip's 0.20 V reaches tip0.
xctip tip0 ip cap_cmim w=8.16u l=8.16u
* about 50 kOhm: biases the inverter at its threshold
xrtip tip1 tip0 vss rhigh w=0.5u l=15u
* 3u/6u stages: enough gain at 2 GHz into the wire, for 0.3 mA more at ss over the four taps
xntip0 tip1 tip0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xptip0 tip1 tip0 tiph vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
* first-stage head, open when disabled so that the bias resistor carries no current
* 24u, 4x the stage's PMOS, so that the tap's bias point falls by only a few mV
xphtip tiph enb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
* Input held at vss when disabled, so that div2 rests low: the feedback divider draws
* 54 uA with its clock held high. Smallest width, since it only fights leakage.
xndtip tip0 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xntip1 tip2 tip1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xptip1 tip2 tip1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
* drives the 30 fF divider clock input and 100 um of wire
xntip2 div2 tip2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xptip2 div2 tip2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u
* same input stages on in, so that ip and in see equal loads
xctin tin0 in cap_cmim w=8.16u l=8.16u
xrtin tin1 tin0 vss rhigh w=0.5u l=15u
xntin0 tin1 tin0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xptin0 tin1 tin0 tinh vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xphtin tinh enb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xndtin tin0 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xntin1 tin2 tin1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xptin1 tin2 tin1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* dummy tap on Q, equal to the div2 tap
xctqp tqp0 qp cap_cmim w=8.16u l=8.16u
xrtqp tqp1 tqp0 vss rhigh w=0.5u l=15u
xntqp0 tqp1 tqp0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xptqp0 tqp1 tqp0 tqph vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xphtqp tqph enb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xndtqp tqp0 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xntqp1 tqp2 tqp1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xptqp1 tqp2 tqp1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xntqp2 tqp3 tqp2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xptqp2 tqp3 tqp2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u
* dummy load equal to the divider clock input
xntqpl tqp4 tqp3 vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
xptqpl tqp4 tqp3 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.3u ps=18.9u
xctqn tqn0 qn cap_cmim w=8.16u l=8.16u
xrtqn tqn1 tqn0 vss rhigh w=0.5u l=15u
xntqn0 tqn1 tqn0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xptqn0 tqn1 tqn0 tqnh vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xphtqn tqnh enb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xndtqn tqn0 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xntqn1 tqn2 tqn1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xptqn1 tqn2 tqn1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

.ends qdiv
