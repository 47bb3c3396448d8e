* clock-to-output check of sg13g2_dfrbpq_2 at 1.1 V, 40 C, 150 ps clock slew, 25 fF load
.lib cornerMOSlv.lib mos_tt
.include sg13g2_dfrbpq_2.sp

* clock ramp runs 0 to 100 %, so 150 ps between 20 % and 80 % takes 250 ps in all
.param supply=1.1 edge=250p cload=25f
.temp 40

* supplies
Vpos VDD 0 {supply}
Vneg VSS 0 0

* reset held inactive, so a first clock pulse at 1 ns writes the zero from D
Vreset RESET_B 0 {supply}

* raise D at 3 ns and lower it at 8 ns, both while the clock is low
Vd D 0 pwl(0 0 3n 0 3.04n {supply} 8n {supply} 8.04n 0)

* measured clock edges rise at 4.5 ns and 9.5 ns
Vclk CLK 0 pwl(0 0 1n 0 1.04n {supply} 2n {supply} 2.04n 0
+ 4.5n 0 {4.5n+edge} {supply} 6.5n {supply} {6.5n+edge} 0 9.5n 0 {9.5n+edge} {supply})

Cq Q 0 {cload}

Xflop Q CLK D RESET_B VDD VSS sg13g2_dfrbpq_2

.tran 1p 12n 0 2p

* second clock edge writes a one
.meas tran q_rise_delay trig v(CLK) val=0.55 rise=2 targ v(Q) val=0.55 td=4.4n rise=1
.meas tran q_rise_slew trig v(Q) val=0.22 td=4.4n rise=1 targ v(Q) val=0.88 td=4.4n rise=1

* third clock edge writes a zero
.meas tran q_fall_delay trig v(CLK) val=0.55 rise=3 targ v(Q) val=0.55 td=9.4n fall=1
.meas tran q_fall_slew trig v(Q) val=0.88 td=9.4n fall=1 targ v(Q) val=0.22 td=9.4n fall=1

* stored levels ahead of each measured edge and at the end
.meas tran q_zero find v(Q) at=4.4n
.meas tran q_one find v(Q) at=9.4n
.meas tran q_last find v(Q) at=11.9n

.end
