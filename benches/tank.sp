tank bench: coil segments and band switch in AC, against the series-impedance relation

* supplies
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvss vss 0 0

* on gate at the core's low level, with its divider, its enabled foot and bypass
xrgont vdd gon vss rhigh w={wlowtop} l={llowtop}
xrgonb gon gonf vss rhigh w={wlowbottom} l={llowbottom}
xngonf gonf vdd vss vss sg13_lv_nmos w={wlowfoot} l={llowfoot} ng={nglowfoot} ad={adlowfoot} as={aslowfoot} pd={pdlowfoot} ps={pslowfoot}
xcgon gon vss cap_cmim w={wlowbypass} l={llowbypass}

* Each case drives 1 A of AC between its two ports, so a port voltage difference reads as ohms.
* The switch alone has its drain and source held at vcc through 1 H jig chokes, open at these
* frequencies. A 1 Gohm bias read the on switch as 19.6 ohm, about 17 times its value in the
* tank, because leakage through so large a resistor moves the switch's bias.
.subckt tank_case vcc vss gon k=1
xcoilon pon non aon bon vcc vss coil lout={lout} lin={lin}
xswon aon gon bon vcc sg13_lv_pmos w={k*wsw} l={lsw} ng={k*ngsw} ad={k*adsw} as={k*assw} pd={k*pdsw} ps={k*pssw}
ion non pon ac 1

xcoiloff poff noff aoff boff vcc vss coil lout={lout} lin={lin}
xswoff aoff vcc boff vcc sg13_lv_pmos w={k*wsw} l={lsw} ng={k*ngsw} ad={k*adsw} as={k*assw} pd={k*pdsw} ps={k*pssw}
ioff noff poff ac 1

xaloneon don gon son vcc sg13_lv_pmos w={k*wsw} l={lsw} ng={k*ngsw} ad={k*adsw} as={k*assw} pd={k*pdsw} ps={k*pssw}
ljdon don vcc 1
ljson son vcc 1
idon son don ac 1

xaloneoff doff vcc soff vcc sg13_lv_pmos w={k*wsw} l={lsw} ng={k*ngsw} ad={k*adsw} as={k*assw} pd={k*pdsw} ps={k*pssw}
ljdoff doff vcc 1
ljsoff soff vcc 1
idoff soff doff ac 1
.ends tank_case

* switch widths from a quarter to four times the core's own
xk0 vcc vss gon tank_case k=0.25
xk1 vcc vss gon tank_case k=0.5
xk2 vcc vss gon tank_case k=1
xk3 vcc vss gon tank_case k=2
xk4 vcc vss gon tank_case k=4

* outer segment alone, inner one shorted
xcoilouter pout nout aout aout vcc vss coil lout={lout} lin={lin}
iout nout pout ac 1

* inner segment alone, outer ends left open
xcoilinner pin nin ain bin vcc vss coil lout={lout} lin={lin}
iin bin ain ac 1

.control
* A linear sweep of two points gives one row, so three points are run.
ac lin 3 3g 4g
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata tank.txt v(pout) v(nout) v(ain) v(bin)
+ v(xk0.pon) v(xk0.non) v(xk0.poff) v(xk0.noff) v(xk0.don) v(xk0.son) v(xk0.doff) v(xk0.soff)
+ v(xk1.pon) v(xk1.non) v(xk1.poff) v(xk1.noff) v(xk1.don) v(xk1.son) v(xk1.doff) v(xk1.soff)
+ v(xk2.pon) v(xk2.non) v(xk2.poff) v(xk2.noff) v(xk2.don) v(xk2.son) v(xk2.doff) v(xk2.soff)
+ v(xk3.pon) v(xk3.non) v(xk3.poff) v(xk3.noff) v(xk3.don) v(xk3.son) v(xk3.doff) v(xk3.soff)
+ v(xk4.pon) v(xk4.non) v(xk4.poff) v(xk4.noff) v(xk4.don) v(xk4.son) v(xk4.doff) v(xk4.soff)
.endc
.end
