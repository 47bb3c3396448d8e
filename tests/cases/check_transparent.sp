* data-to-output check of sg13g2_dlhq_1 with GATE open at 1.0 V, 70 C, 90 ps data slew, 35 fF load
.lib cornerMOSlv.lib mos_tt
.include sg13g2_dlhq_1.sp

* data ramp runs 0 to 100 %, so 90 ps between 20 % and 80 % takes 150 ps in all
.param supply=1.0 edge=150p cload=35f
.temp 70

* supplies
Vpos VDD 0 {supply}
Vneg VSS 0 0

* latch open from the start, so the operating point already holds each data level
Vgate GATE 0 {supply}

* first latch: data low, rising at 1.5 ns; second latch: data high, falling at 1.5 ns
Vd D 0 pwl(0 0 1.5n 0 {1.5n+edge} {supply})
Vdf DF 0 pwl(0 {supply} 1.5n {supply} {1.5n+edge} 0)

Cq Q 0 {cload}
Cqf QF 0 {cload}

Xlatch Q D GATE VDD VSS sg13g2_dlhq_1
Xlatchf QF DF GATE VDD VSS sg13g2_dlhq_1

.tran 1p 4.5n 0 2p

.meas tran q_rise_delay trig v(D) val=0.5 rise=1 targ v(Q) val=0.5 rise=1
.meas tran q_rise_slew trig v(Q) val=0.2 rise=1 targ v(Q) val=0.8 rise=1
.meas tran q_fall_delay trig v(DF) val=0.5 fall=1 targ v(QF) val=0.5 fall=1
.meas tran q_fall_slew trig v(QF) val=0.8 fall=1 targ v(QF) val=0.2 fall=1

* output levels ahead of the data edges and at the end
.meas tran q_zero find v(Q) at=1.4n
.meas tran q_one find v(Q) at=4.4n
.meas tran qf_one find v(QF) at=1.4n
.meas tran qf_zero find v(QF) at=4.4n

.end
