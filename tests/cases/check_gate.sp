* clock-to-gated-clock check of sg13g2_slgcp_1 at 0.95 V, 85 C, 120 ps clock slew, 40 fF load
.lib cornerMOSlv.lib mos_tt
.include sg13g2_slgcp_1.sp

* clock ramp runs 0 to 100 %, so 120 ps between 20 % and 80 % takes 200 ps in all
.param supply=0.95 edge=200p cload=40f
.temp 85

* supplies
Vpos VDD 0 {supply}
Vneg VSS 0 0

* test enable off and GATE high from the start, so the latch passes it while the clock is low
Vsce SCE 0 0
Vgate GATE 0 {supply}

* one clock pulse, rising at 2 ns and falling at 6 ns
Vclk CLK 0 pwl(0 0 2n 0 {2n+edge} {supply} 6n {supply} {6n+edge} 0)

Cg GCLK 0 {cload}

Xgate GCLK CLK GATE SCE VDD VSS sg13g2_slgcp_1

.tran 1p 10n 0 2p

.meas tran g_rise_delay trig v(CLK) val=0.475 rise=1 targ v(GCLK) val=0.475 rise=1
.meas tran g_rise_slew trig v(GCLK) val=0.19 rise=1 targ v(GCLK) val=0.76 rise=1
.meas tran g_fall_delay trig v(CLK) val=0.475 fall=1 targ v(GCLK) val=0.475 fall=1
.meas tran g_fall_slew trig v(GCLK) val=0.76 fall=1 targ v(GCLK) val=0.19 fall=1

* output levels ahead of each clock edge and at the end
.meas tran g_zero find v(GCLK) at=1.9n
.meas tran g_one find v(GCLK) at=5.9n
.meas tran g_last find v(GCLK) at=9.9n

.end
