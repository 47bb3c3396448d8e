* scan clock-to-output check of sg13g2_sdfbbp_1 with SCE high at 1.3 V, 0 C, 220 ps clock slew, 12 fF loads
.lib cornerMOSlv.lib mos_tt
.include sg13g2_sdfbbp_1.sp

* clock ramp runs 0 to 100 %, so 220 ps between 20 % and 80 % takes 366.667 ps in all
.param supply=1.3 edge=366.667p cload=12f
.temp 0

* supplies
Vpos VDD 0 {supply}
Vneg VSS 0 0

* scan path selected and SET_B inactive, RESET_B low until 0.4 ns to clear the flop
Vsce SCE 0 {supply}
Vset SET_B 0 {supply}
Vreset RESET_B 0 pwl(0 0 0.4n 0 0.43n {supply})

* SCD high from 1.2 ns to 6 ns, D driven the other way to show it is ignored
Vscd SCD 0 pwl(0 0 1.2n 0 1.23n {supply} 6n {supply} 6.03n 0)
Vd D 0 pwl(0 {supply} 1.2n {supply} 1.23n 0 6n 0 6.03n {supply})

* clock rises at 3 ns, falls at 4.5 ns, rises again at 8 ns
Vclk CLK 0 pwl(0 0 3n 0 {3n+edge} {supply} 4.5n {supply} {4.5n+edge} 0 8n 0 {8n+edge} {supply})

Cq Q 0 {cload}
Cqn Q_N 0 {cload}

Xflop Q Q_N CLK D RESET_B SCD SCE SET_B VDD VSS sg13g2_sdfbbp_1

.tran 1p 11n 0 2p

* first edge captures the one from SCD
.meas tran q_rise_delay trig v(CLK) val=0.65 rise=1 targ v(Q) val=0.65 rise=1
.meas tran q_rise_slew trig v(Q) val=0.26 rise=1 targ v(Q) val=1.04 rise=1
.meas tran qn_fall_delay trig v(CLK) val=0.65 rise=1 targ v(Q_N) val=0.65 td=2.9n fall=1
.meas tran qn_fall_slew trig v(Q_N) val=1.04 td=2.9n fall=1 targ v(Q_N) val=0.26 td=2.9n fall=1

* second edge captures the zero from SCD
.meas tran q_fall_delay trig v(CLK) val=0.65 rise=2 targ v(Q) val=0.65 td=7.9n fall=1
.meas tran q_fall_slew trig v(Q) val=1.04 td=7.9n fall=1 targ v(Q) val=0.26 td=7.9n fall=1
.meas tran qn_rise_delay trig v(CLK) val=0.65 rise=2 targ v(Q_N) val=0.65 td=7.9n rise=1
.meas tran qn_rise_slew trig v(Q_N) val=0.26 td=7.9n rise=1 targ v(Q_N) val=1.04 td=7.9n rise=1

* stored levels ahead of each measured edge and at the end
.meas tran q_zero find v(Q) at=2.9n
.meas tran q_one find v(Q) at=7.9n
.meas tran q_last find v(Q) at=10.9n
.meas tran qn_one find v(Q_N) at=2.9n
.meas tran qn_zero find v(Q_N) at=7.9n
.meas tran qn_last find v(Q_N) at=10.9n

.end
