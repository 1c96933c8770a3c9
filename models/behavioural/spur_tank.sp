* Behavioural tank for the spur bench

* ltank, ctank, rtank: differential inductance, capacitance and parallel loss
* ilim: peak of the limited drive current, which sets the swing to (4/pi) ilim rtank
.subckt spur_tank vcc vss p n params: ltank=1n ctank=1.5p rtank=160 ilim=2m vlim=20m

* coil halves from each side to the centre tap
lp p vcc {ltank / 2}
ln n vcc {ltank / 2}

* capacitance and loss, half of each to either side
cp p vss {2 * ctank}
cn n vss {2 * ctank}
rp p vcc {rtank / 2}
rn n vcc {rtank / 2}

* Limiting negative conductance in place of the cross-coupled pair. Its small-signal gain of
* ilim/vlim is many times 1/rtank, so the swing is set by ilim alone.
bdrive p n i = -{ilim} * tanh((v(p) - v(n)) / {vlim})
.ends spur_tank
