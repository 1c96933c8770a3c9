* two fingers of one device, one written with drain and source swapped, a third of another length
.subckt pair vdd vss a b g
X0 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.26u pre_layout=0
X3 vdd a vss rppd l=3.6u w=2u b=0
C0 a b 1.5e-15
C1 a vss 2e-15
.ends pair
