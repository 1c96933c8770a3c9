* dco_buf: tank to divider clock buffer
.subckt dco_buf vcc vss p n ib outp outn

* bias mirror
* 100 uA reference diode, 4u wide to stay under 0.75 V at ss
xnref ib ib vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 20x the reference: 2 mA tail
xntail et ib vss vss sg13_lv_nmos w=80u l=0.5u ng=20 ad=15.2p as=16.4p pd=87.6u ps=96.2u

* power-down sense on the bias line, in vcc
* The block has no enable and no vdd, so en is taken from ib: with the bias off the line rests at
* vss. 1u/0.5u copies a quarter of the 100 uA reference, far above the pull-up.
xnpdsense pdb ib vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 1 uA while enabled at tt, and leakage alone when disabled
xppdpull pdb vss vcc vcc sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* minimum-size inverter: en drives only the two divider feet
xppdinv en pdb vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnpdinv en pdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* input attenuators
* 27 fF over 22 fF and the base: 0.45 of the tank swing reaches the base, for about 15 fF of tank load
* as before. 40 fF over 13 fF passed 0.63, and the 0.93 V tank at ff and -40 C took the pair to 0.48 V
* base to collector.
xcinp p bp cap_cmim w=4.2u l=4.2u
xcinn n bn cap_cmim w=4.2u l=4.2u
xcgndp bp vss cap_cmim w=3.8u l=3.8u
xcgndn bn vss cap_cmim w=3.8u l=3.8u
* 10 kOhm to the base bias: 200 MHz corner, about 40 mV of base current drop at ss
xrbasep vb bp vss rhigh w=0.5u l=3u
xrbasen vb bn vss rhigh w=0.5u l=3u

* base bias at 0.76 vcc, about 30 uA: low enough for the 3G swing at ff, while the tail keeps about 0.2 V at ss
* legs of equal length scaled in width, so the ratio holds over the corners
xrbt vcc vb vss rhigh w=1.6u l=13u
xrbb vb vbf vss rhigh w=0.5u l=13u
* divider foot, open when disabled
* Under the long leg, so that its resistance moves vb by the short leg's share only. 2u at the
* full vcc gate drive raises vb by 1.5 mV at tt.
xvbsw vbf en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcvb vb vss cap_cmim w=10u l=10u

* limiting pair, each collector in phase with the tank side of the same name
* Nx=1: 2 mA peak, under the knee of about 3 mA
xqp cn bp et vss npn13G2 Nx=1
xqn cp bn et vss npn13G2 Nx=1
* about 220 Ohm: 0.44 V peak-to-peak a side, which keeps base-collector under 0.4 V at ff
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
xrbot vcm vcmf vss rhigh w=0.5u l=6.08u
* divider foot, open when disabled
* The legs are close in value here, so the foot is wider. 8u raises vcm by 1.1 mV at tt.
xvcmsw vcmf en vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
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
xwpdb pdb vss cparasitic c=2f
xwen en vss cparasitic c=5f
xwvbf vbf vss cparasitic c=2f
xwvcmf vcmf vss cparasitic c=2f
.ends dco_buf
