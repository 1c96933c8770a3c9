qdiv_drawn measurement case: pulse outputs at a set duty and Q spacing
.param lag=90 duty=50 tclk=250p tout=500p tskip=3n clkcm=0.9 clkpeak=0.17

* I and Q at 2 GHz, crossing mid-edge 10 ps after each start
vip ip 0 pulse(-0.2 0.2 0 20p 20p {duty/100*tout-20p} {tout})
vin in 0 pulse(0.2 -0.2 0 20p 20p {duty/100*tout-20p} {tout})
vqp qp 0 pulse(-0.2 0.2 {lag/360*tout} 20p 20p {tout/2-20p} {tout})
vqn qn 0 pulse(0.2 -0.2 {lag/360*tout} 20p 20p {tout/2-20p} {tout})

* clock rising 40 ps ahead of each I rise, 20% to 80% in 12 ps
vckp ckp 0 pulse(0.73 1.07 210p 20p 20p 105p {tclk})
vckn ckn 0 pulse(1.07 0.73 210p 20p 20p 105p {tclk})

* 6 mA from the divider supply
vvddq vddq 0 1.2
rload vddq 0 200

.tran 1p {tskip+5.5*tout}
