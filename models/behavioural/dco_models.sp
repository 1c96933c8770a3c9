* Behavioural oscillator and dividers

* Oscillator as a phase integrator with tank-level outputs
* fband: frequency at coarse cref and fine 32; kc, kf: gain per coarse and fine LSB
.subckt dco_beh vcc vss p n band c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23
+ f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ params: f4g=4e9 f3g=3e9 cref=64 kc4=6.4e6 kc3=4.8e6 kf4=0.5e6 kf3=0.375e6 vlogic=1.2 amp=0.5 rout=100
xcode code vss band c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23
+ f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63 frequency_code
+ params: f4g={f4g} f3g={f3g} cref={cref} kc4={kc4} kc3={kc3} kf4={kf4} kf3={kf3} vlogic={vlogic}

* Integrate the frequency from the first time step on: one volt a cycle
* The leak only gives the operating point a reference; its time constant is 1000 s.
bphase vss cycles i = time > 0 ? {1e-12} * v(code) : 0
cphase cycles vss 1e-12
rleak cycles vss 1e15

* Drive the tank nodes through the tank's own resistance
bp pi vss v = v(vcc) + {amp} * sin(2 * pi * v(cycles))
bn ni vss v = v(vcc) - {amp} * sin(2 * pi * v(cycles))
rp pi p {rout}
rn ni n {rout}
.ends dco_beh

* Oscillator, quadrature divider and feedback divider as one phase integrator
* start: the feedback phase held in reset, in feedback cycles; fb rises where the phase passes a half
.subckt dco_div_beh vdd vss fb band sel16 rst_n c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23
+ f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ params: f4g=4e9 f3g=3e9 cref=64 kc4=6.4e6 kc3=4.8e6 kf4=0.5e6 kf3=0.375e6 vlogic=1.2 start=0.02
xcode code vss band c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23
+ f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63 frequency_code
+ params: f4g={f4g} f3g={f3g} cref={cref} kc4={kc4} kc3={kc3} kf4={kf4} kf3={kf3} vlogic={vlogic}

* Count feedback periods from the reset release
bphase vss fbcycles i = v(rst_n) > {vlogic / 2}
+ ? {1e-12} * v(code) / (v(sel16) > {vlogic / 2} ? 32 : 24)
+ : {1e-12} * ({start} - v(fbcycles)) / {1e-11}
cphase fbcycles vss 1e-12

* Square the phase into a feedback edge of about 60 ps
bfb fbi vss v = {vlogic} * 0.5 * (1 - tanh(30 * sin(2 * pi * v(fbcycles))))
rfb fbi fb 100
cfb fb vss 5f
.ends dco_div_beh

* Frequency of the code lines, in Hz
.subckt frequency_code code vss band c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23
+ f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ params: f4g=4e9 f3g=3e9 cref=64 kc4=6.4e6 kc3=4.8e6 kf4=0.5e6 kf3=0.375e6 vlogic=1.2
bcoarse coarse vss v = (v(c0) + 2 * v(c1) + 4 * v(c2) + 8 * v(c3) + 16 * v(c4) + 32 * v(c5) + 64 * v(c6)) / {vlogic}
bfine fine vss v = (v(f0) + v(f1) + v(f2) + v(f3) + v(f4) + v(f5) + v(f6) + v(f7)
+ + v(f8) + v(f9) + v(f10) + v(f11) + v(f12) + v(f13) + v(f14) + v(f15)
+ + v(f16) + v(f17) + v(f18) + v(f19) + v(f20) + v(f21) + v(f22) + v(f23)
+ + v(f24) + v(f25) + v(f26) + v(f27) + v(f28) + v(f29) + v(f30) + v(f31)
+ + v(f32) + v(f33) + v(f34) + v(f35) + v(f36) + v(f37) + v(f38) + v(f39)
+ + v(f40) + v(f41) + v(f42) + v(f43) + v(f44) + v(f45) + v(f46) + v(f47)
+ + v(f48) + v(f49) + v(f50) + v(f51) + v(f52) + v(f53) + v(f54) + v(f55)
+ + v(f56) + v(f57) + v(f58) + v(f59) + v(f60) + v(f61) + v(f62) + v(f63)) / {vlogic}
bcode code vss v = v(band) > {vlogic / 2}
+ ? {f4g} + {kc4} * (v(coarse) - {cref}) + {kf4} * (v(fine) - 32)
+ : {f3g} + {kc3} * (v(coarse) - {cref}) + {kf3} * (v(fine) - 32)
.ends frequency_code
