* dco_buf: tank to divider clock buffer
.subckt dco_buf vcc vss p n ib outp outn

* bias mirror
* 100 uA reference diode, 4u wide to stay under 0.75 V at ss
xnref ib ib vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 10x the reference: 1 mA follower sinks
xnsinkp ep ib vss vss sg13_lv_nmos w=40u l=0.5u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u
xnsinkn en ib vss vss sg13_lv_nmos w=40u l=0.5u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u

* input attenuators
* 60 fF over 20 fF plus the base: about 0.7 of the tank swing, keeps Vce under BVCEO
xcinp p bp cap_cmim w=6.3u l=6.3u
xcinn n bn cap_cmim w=6.3u l=6.3u
xcgndp bp vss cap_cmim w=3.65u l=3.65u
xcgndn bn vss cap_cmim w=3.65u l=3.65u
* about 20 kOhm: holds the base at vcc, 100 MHz corner
xrbasep vcc bp vss rhigh w=0.5u l=6u
xrbasen vcc bn vss rhigh w=0.5u l=6u

* emitter followers
* 1 mA at Nx=1, a third of the model's current limit
xqp vcc bp ep vss npn13G2 Nx=1
xqn vcc bn en vss npn13G2 Nx=1

* output coupling
* 250 fF: about 4x the divider clock load
xcoutp ep outp cap_cmim w=13u l=13u
xcoutn en outn cap_cmim w=13u l=13u
* 13k over 20k from vcc: 0.6 vcc common mode for the clock pairs, 45 uA a side
xrtopp vcc outp vss rhigh w=0.5u l=4u
xrtopn vcc outn vss rhigh w=0.5u l=4u
xrbotp outp vss vss rhigh w=0.5u l=6.08u
xrbotn outn vss vss rhigh w=0.5u l=6.08u

* wire loads
xwbp bp vss cparasitic c=2f
xwbn bn vss cparasitic c=2f
xwep ep vss cparasitic c=2f
xwen en vss cparasitic c=2f
xwoutp outp vss cparasitic c=2f
xwoutn outn vss cparasitic c=2f
.ends dco_buf
