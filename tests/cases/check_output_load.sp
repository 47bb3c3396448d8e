* output-load check of sg13g2_dfrbp_1 at 1.2 V, 25 C, 50 ps clock slew, 5 fF, Q_N loaded and unloaded
.lib cornerMOSlv.lib mos_tt
.include sg13g2_dfrbp_1.sp

* clock ramp runs 0 to 100 %, so 50 ps between 20 % and 80 % takes 83.333 ps in all
.param supply=1.2 edge=83.333p cload=5f
.temp 25

* supplies
Vpos VDD 0 {supply}
Vneg VSS 0 0

* hold reset until 0.3 ns, then raise D at 1 ns and lower it at 6 ns
Vreset RESET_B 0 pwl(0 0 0.3n 0 0.35n {supply})
Vd D 0 pwl(0 0 1n 0 1.05n {supply} 6n {supply} 6.05n 0)

* clock rises at 3 ns, falls at 5 ns, rises again at 8 ns
Vclk CLK 0 pwl(0 0 3n 0 {3n+edge} {supply} 5n {supply} {5n+edge} 0 8n 0 {8n+edge} {supply})

* one flop with both outputs loaded and one with Q_N open, driven by the same sources
Cq1 Q1 0 {cload}
Cqn1 QN1 0 {cload}
Xloaded Q1 QN1 CLK D RESET_B VDD VSS sg13g2_dfrbp_1

Cq2 Q2 0 {cload}
Xopen Q2 QN2 CLK D RESET_B VDD VSS sg13g2_dfrbp_1

.tran 1p 10n 0 2p

* first edge writes a one
.meas tran q_rise_delay_loaded trig v(CLK) val=0.6 rise=1 targ v(Q1) val=0.6 rise=1
.meas tran q_rise_delay_open trig v(CLK) val=0.6 rise=1 targ v(Q2) val=0.6 rise=1
.meas tran q_rise_slew_loaded trig v(Q1) val=0.24 rise=1 targ v(Q1) val=0.96 rise=1
.meas tran q_rise_slew_open trig v(Q2) val=0.24 rise=1 targ v(Q2) val=0.96 rise=1
.meas tran qn_fall_delay_loaded trig v(CLK) val=0.6 rise=1 targ v(QN1) val=0.6 fall=1

* second edge writes a zero
.meas tran q_fall_delay_loaded trig v(CLK) val=0.6 rise=2 targ v(Q1) val=0.6 fall=1
.meas tran q_fall_delay_open trig v(CLK) val=0.6 rise=2 targ v(Q2) val=0.6 fall=1
.meas tran q_fall_slew_loaded trig v(Q1) val=0.96 fall=1 targ v(Q1) val=0.24 fall=1
.meas tran q_fall_slew_open trig v(Q2) val=0.96 fall=1 targ v(Q2) val=0.24 fall=1
.meas tran qn_rise_delay_loaded trig v(CLK) val=0.6 rise=2 targ v(QN1) val=0.6 rise=1

.end
