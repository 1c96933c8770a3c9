* LC oscillator core

.subckt dco_core vcc vdd vss p n ib band en

* tank coil, centre tap at vcc
* 0.72 nH inner segment, set with the switch's off capacitance across it, so both bands
* centre on the same tank capacitance and the same mid code
xcoil p n ca cb vcc vss coil lout=1.0n lin=0.72n

* band switch across the inner segment
* 1.4 mm: about 1.15 ohm on (1.6 ohm at 1 mm), so the 4G tank Q stays near 7 with the coil's 11
xsw ca swg cb vcc sg13_lv_pmos w=1400u l=0.13u ng=280 ad=266p as=267.5p pd=1506u ps=1517u
xcsw swg vss cparasitic c=20f

* band level shifter, vdd to vcc
xbinvp bandb band vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbinvn bandb band vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlsn1 lsb band vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlsn2 lso bandb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* weak cross-coupled loads so the pull-downs win
xlsp1 lsb lso vcc vcc sg13_lv_pmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlsp2 lso lsb vcc vcc sg13_lv_pmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcls1 lsb vss cparasitic c=2f
xcls2 lso vss cparasitic c=2f
xcbb bandb vss cparasitic c=2f

* switch gate driver, vcc domain: gate low in 4G
* The gate is pulled down to swlow, about vdd/6, and not to vss. The switch's channel sits at
* vcc, so with the gate at vss it saw 1.595 V at ff, 55 mV under the limit. The higher Ron
* lowers the 4G tank Q at ss from 5.4 to 5.2.
xswp swg lso vcc vcc sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xswn swg lso swlow vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* switch gate low level
* 5:1 divider from vdd, 33 kohm in all. Legs of equal length scaled in width keep the ratio
* over the corners. The band only changes with the divider held in reset, so the rail may take
* tens of ns to recover from the gate's charge.
xrslt vdd swlow vss rhigh w=0.5u l=10u
xrslb swlow swlowf vss rhigh w=2.5u l=10u
* divider foot, open when disabled
* swlow then rests at vdd, so in 4G the band switch's gate sees vcc less vdd rather than all of vcc.
* The foot is in the short leg, where it moves swlow by 5/6 of vdd times its share of the divider:
* 16u raises swlow by 1.0 mV at tt.
xswlowsw swlowf en vss vss sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
xcswlowf swlowf vss cparasitic c=2f
xcsl swlow vss cap_cmim w=26u l=26u

* cross-coupled pair
* Nx=4: knee current 9 mA, above the 6 mA each device switches in 4G
xq1 p b1 tail vss npn13G2 Nx=4
xq2 n b2 tail vss npn13G2 Nx=4
xctail tail vss cparasitic c=5f

* base coupling, bases biased below vcc to keep the collector-base junction off at the peaks
* 250 fF: about 0.8 of the swing reaches the base
xcb1 n b1 cap_cmim w=12.8u l=12.8u
xcb2 p b2 cap_cmim w=12.8u l=12.8u
* 1.6 kohm: a low-impedance base for breakdown, about 3% of the tank loss
xrb1 b1 vbb vss rppd w=2u l=12u
xrb2 b2 vbb vss rppd w=2u l=12u
xcbv1 b1 vss cparasitic c=2f
xcbv2 b2 vss cparasitic c=2f

* base bias at 0.82 vcc, about 50 uA
xrbt vcc vbb vss rppd w=1u l=15u
xrbb vbb vbbf vss rppd w=1u l=75u
* divider foot, open when disabled
* The switch sits under the long leg, where its resistance moves vbb by the short leg's share
* only. 4u at the full vcc gate drive raises vbb by 1.3 mV at tt.
xvbbsw vbbf enls vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcvbbf vbbf vss cparasitic c=2f
xcbbyp vbb vss cap_cmim w=20u l=20u

* tail mirror, 40x the 100 uA reference
xdiode ib ib vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xtail tail ntail vss vss sg13_lv_nmos w=160u l=1u ng=40 ad=30.4p as=31.6p pd=175.2u ps=183.8u
xcib ib vss cparasitic c=2f

* 4G tail fingers, 20x more in the 4G band only
* The 4G tank has about 0.6 of the 3G band's parallel resistance, and with 4 mA it swung
* 0.18 V differential at ss at code 0. 6 mA there keeps the swing up without raising the
* 3G swing, which already sets the oxide and collector-base peaks at ff.
xtail4 tail ntail4 vss vss sg13_lv_nmos w=80u l=1u ng=20 ad=15.2p as=16.4p pd=87.6u ps=96.2u
xpass4 ntail band ntail4 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xoff4 ntail4 bandb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcnt4 ntail4 vss cparasitic c=2f

* enable: pass the mirror gate, else pull it down
xenp ib en ntail vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xenoff ntail enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xeninvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xeninvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcenb enb vss cparasitic c=2f

* enable level shifter, vdd to vcc, sized as the band shifter: enls is at vcc while enabled
xelsn1 enlsb en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xelsn2 enls enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xelsp1 enlsb enls vcc vcc sg13_lv_pmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xelsp2 enls enlsb vcc vcc sg13_lv_pmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcels1 enlsb vss cparasitic c=2f
xcels2 enls vss cparasitic c=2f
* mirror gate filter against the tail ripple at twice the oscillation
xcnt ntail vss cap_cmim w=20u l=20u
.ends dco_core
