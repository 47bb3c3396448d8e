* enable-to-output check of sg13g2_dllrq_1 at 1.25 V, -10 C, 300 ps GATE_N slew, 8 fF load
.lib cornerMOSlv.lib mos_tt
.include sg13g2_dllrq_1.sp

* enable ramp runs 0 to 100 %, so 300 ps between 20 % and 80 % takes 500 ps in all
.param supply=1.25 edge=500p cload=8f
.temp -10

* supplies
Vpos VDD 0 {supply}
Vneg VSS 0 0

* reset held inactive
Vreset RESET_B 0 {supply}

* latch open at the start to hold the low data level, closed at 0.6 ns, opened at 3 ns (measured),
* closed at 5 ns and opened at 7.5 ns (measured)
Vgaten GATE_N 0 pwl(0 0 0.6n 0 0.64n {supply} 3n {supply} {3n+edge} 0 5n 0 5.04n {supply}
+ 7.5n {supply} {7.5n+edge} 0)

* data changes only while the latch is closed, rising at 1.5 ns and falling at 6 ns
Vd D 0 pwl(0 0 1.5n 0 1.54n {supply} 6n {supply} 6.04n 0)

Cq Q 0 {cload}

Xlatch Q D GATE_N RESET_B VDD VSS sg13g2_dllrq_1

.tran 1p 10n 0 2p

.meas tran q_rise_delay trig v(GATE_N) val=0.625 fall=1 targ v(Q) val=0.625 rise=1
.meas tran q_rise_slew trig v(Q) val=0.25 rise=1 targ v(Q) val=1.0 rise=1
.meas tran q_fall_delay trig v(GATE_N) val=0.625 fall=2 targ v(Q) val=0.625 fall=1
.meas tran q_fall_slew trig v(Q) val=1.0 fall=1 targ v(Q) val=0.25 fall=1

* levels held while closed, ahead of each opening, and at the end
.meas tran q_zero find v(Q) at=2.9n
.meas tran q_one find v(Q) at=7.4n
.meas tran q_last find v(Q) at=9.9n

.end
