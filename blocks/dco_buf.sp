* dco_buf: tank to divider clock buffer
.subckt dco_buf vcc vss p n ib outp outn

* bias mirror
* 100 uA reference diode, 4u wide to stay under 0.75 V at ss
xnref ib ib vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 20x the reference: 2 mA tail
xntail et ib vss vss sg13_lv_nmos w=80u l=0.5u ng=20 ad=15.2p as=16.4p pd=87.6u ps=96.2u

* input attenuators
* 40 fF over 13 fF and about 20 fF of base: 0.55 of the tank swing, and the same 18 fF tank load as before
xcinp p bp cap_cmim w=5.14u l=5.14u
xcinn n bn cap_cmim w=5.14u l=5.14u
xcgndp bp vss cap_cmim w=2.9u l=2.9u
xcgndn bn vss cap_cmim w=2.9u l=2.9u
* 10 kOhm to the base bias: 200 MHz corner, about 40 mV of base current drop at ss
xrbasep vb bp vss rhigh w=0.5u l=3u
xrbasen vb bn vss rhigh w=0.5u l=3u

* base bias at 0.76 vcc, about 30 uA: low enough for the 3G swing at ff, while the tail keeps about 0.2 V at ss
* legs of equal length scaled in width, so the ratio holds over the corners
xrbt vcc vb vss rhigh w=1.6u l=13u
xrbb vb vss vss rhigh w=0.5u l=13u
xcvb vb vss cap_cmim w=10u l=10u

* limiting pair, each collector in phase with the tank side of the same name
* Nx=1: 2 mA peak, under the knee of about 3 mA
xqp cn bp et vss npn13G2 Nx=1
xqn cp bn et vss npn13G2 Nx=1
* about 220 Ohm: 0.44 V peak-to-peak a side, which keeps base-collector under 0.4 V in 3G at ff
* and still clocks the divider in 4G at ss
xrlp vcc cp vss rppd w=2u l=1.5u
xrln vcc cn vss rppd w=2u l=1.5u

* output coupling
* 250 fF: about 4x the divider clock load
xcoutp cp outp cap_cmim w=13u l=13u
xcoutn cn outn cap_cmim w=13u l=13u
* one 0.6 vcc divider for both clock lines, about 45 uA, fed to each line through its own 20k
* The gates draw no current, so the lines sit at exactly the same voltage whatever the two
* series resistors' mismatch. A divider on each line set a clock offset of several mV at ss.
xrtop vcc vcm vss rhigh w=0.5u l=4u
xrbot vcm vss vss rhigh w=0.5u l=6.08u
xccm vcm vss cap_cmim w=10u l=10u
xrcmp vcm outp vss rhigh w=0.5u l=6.08u
xrcmn vcm outn vss rhigh w=0.5u l=6.08u

* wire loads
xwbp bp vss cparasitic c=2f
xwbn bn vss cparasitic c=2f
xwet et vss cparasitic c=2f
xwcp cp vss cparasitic c=2f
xwcn cn vss cparasitic c=2f
xwoutp outp vss cparasitic c=2f
xwoutn outn vss cparasitic c=2f
.ends dco_buf
