* Split tank coil

.subckt coil p n a b ct vss lout=1.0n lin=0.70n qout=11 qin=11 fout=4.0g fin=3.0g
+ cout=30f cin=20f

* The kit has no inductor model, so each segment half is a pi model of L, R and C.
* The series R is set from Q at 27 C at the band where the segment matters most: the
* outer segment at 4.0 GHz and the inner one at 3.0 GHz. Q grows with frequency in this
* model, so the outer segment's Q is about 8 in the 3G band.

* The series R carries TopMetal2's TC1 of 3800 ppm/K (the kit's process specification,
* section 2.13) and no skin effect: it is constant with frequency and follows the DC
* coefficient in full. At 3 to 4 GHz the skin depth is about 1.5 um, so the real AC
* resistance drifts less with temperature (about half the coefficient when fully
* skin-limited). The full value overstates the Q lost at 125 C and gained at -40 C, which
* errs toward low swing at ss and high oxide stress at ff.

* outer half p-a
lpa p pa_mid 'lout/2'
rpa pa_mid a '6.2832*fout*lout/2/qout' tc1=3.8e-3
cpa1 p vss 'cout/4'
cpa2 a vss 'cout/4'

* outer half b-n
lbn b bn_mid 'lout/2'
rbn bn_mid n '6.2832*fout*lout/2/qout' tc1=3.8e-3
cbn1 b vss 'cout/4'
cbn2 n vss 'cout/4'

* inner half a-ct
lact a act_mid 'lin/2'
ract act_mid ct '6.2832*fin*lin/2/qin' tc1=3.8e-3
cact1 a vss 'cin/4'
cact2 ct vss 'cin/4'

* inner half ct-b
lctb ct ctb_mid 'lin/2'
rctb ctb_mid b '6.2832*fin*lin/2/qin' tc1=3.8e-3
cctb1 ct vss 'cin/4'
cctb2 b vss 'cin/4'
.ends coil
