* data fall of sg13g2_dlhq_1 with GATE open, settled and 10 ns after a rise, at 1.2 V, 25 C, 251.7 ps, 3.8 fF
.lib cornerMOSlv.lib mos_tt
.include sg13g2_dlhq_1.sp

* data ramp runs 0 to 100 %, so 251.7 ps between 20 % and 80 % takes 419.5 ps in all
.param supply=1.2 edge=419.5p cload=3.8f
.temp 25

* supplies
Vpos VDD 0 {supply}
Vneg VSS 0 0

* latch open from the start
Vgate GATE 0 {supply}

* settled latch: data high from the operating point, falling at 2 ns
Vds DS 0 pwl(0 {supply} 2n {supply} {2n+edge} 0)

* history latch: data low from the operating point, rising at 2 ns and falling 10 ns later
Vdh DH 0 pwl(0 0 2n 0 {2n+edge} {supply} 12n {supply} {12n+edge} 0)

Cqs QS 0 {cload}
Cqh QH 0 {cload}

Xsettled QS DS GATE VDD VSS sg13g2_dlhq_1
Xhistory QH DH GATE VDD VSS sg13g2_dlhq_1

.options reltol=1e-4 trtol=1 chgtol=1e-16
.tran 9.6p 13.5n 0 38.4p

.meas tran settled_fall_delay trig v(DS) val=0.6 fall=1 targ v(QS) val=0.6 fall=1
.meas tran history_rise_delay trig v(DH) val=0.6 rise=1 targ v(QH) val=0.6 rise=1
.meas tran history_fall_delay trig v(DH) val=0.6 fall=1 targ v(QH) val=0.6 fall=1

* output levels ahead of each data edge and at the end
.meas tran settled_one find v(QS) at=1.9n
.meas tran settled_zero find v(QS) at=13.4n
.meas tran history_zero find v(QH) at=1.9n
.meas tran history_one find v(QH) at=11.9n
.meas tran history_last find v(QH) at=13.4n

.end
