* supply droop check of sg13g2_dfrbp_1 clock to Q at 1.2 V, 25 C, 100 ps clock slew, 20 fF loads, 8 % dips
.lib cornerMOSlv.lib mos_tt
.include sg13g2_dfrbp_1.sp

* clock ramp runs 0 to 100 %, so 100 ps between 20 % and 80 % takes 166.67 ps in all
.param supply=1.2 edge=166.667p cload=20f

* dip: down in 100 ps to (1 - sag) of the supply at ton1 and ton2, back up in 200 ps; flat for the quiet run
.param sag=0 down=100p up=200p ton1=1.5n ton2=6.5n

* supplies
Vpos VDD 0 pwl(0 {supply} {ton1} {supply} {ton1+down} {supply*(1-sag)} {ton1+down+up} {supply}
+ {ton2} {supply} {ton2+down} {supply*(1-sag)} {ton2+down+up} {supply})
Vneg VSS 0 0

* hold reset until 0.3 ns, then raise D at 1 ns and lower it at 6 ns
Vreset RESET_B 0 pwl(0 0 0.3n 0 0.35n {supply})
Vd D 0 pwl(0 0 1n 0 1.05n {supply} 6n {supply} 6.05n 0)

* clock rises at 3 ns, falls at 5 ns, rises again at 8 ns
Vclk CLK 0 pwl(0 0 3n 0 {3n+edge} {supply} 5n {supply} {5n+edge} 0 8n 0 {8n+edge} {supply})

* loads on both outputs
Cq Q 0 {cload}
Cqn Q_N 0 {cload}

* temperature read back from the simulator
Btemp ptemp 0 V=temper

Xflop Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_1

.control
set noaskquit
set num_threads=1

* quiet run, for the delays that place the dips
option temp=25
tran 1p 10n 0 2p
meas tran quiet_rise_delay trig v(CLK) val=0.6 rise=1 targ v(Q) val=0.6 rise=1
meas tran quiet_fall_delay trig v(CLK) val=0.6 rise=2 targ v(Q) val=0.6 fall=1
meas tran quiet_temp find v(ptemp) at=2n

* start each dip 0.4 times the quiet delay after the clock's 50 % crossing, half the 166.667 ps ramp after its start
let start1 = 3e-9 + 83.3335e-12 + 0.4 * quiet_rise_delay
let start2 = 8e-9 + 83.3335e-12 + 0.4 * quiet_fall_delay
alterparam sag=0.08
alterparam ton1=$&start1
alterparam ton2=$&start2

* drooped run; reset restores 27 C, so set the temperature again
reset
option temp=25
tran 1p 10n 0 2p

* first edge writes a one, the second a zero
meas tran q_rise_delay trig v(CLK) val=0.6 rise=1 targ v(Q) val=0.6 rise=1
meas tran q_rise_slew trig v(Q) val=0.24 rise=1 targ v(Q) val=0.96 rise=1
meas tran q_fall_delay trig v(CLK) val=0.6 rise=2 targ v(Q) val=0.6 fall=1
meas tran q_fall_slew trig v(Q) val=0.96 fall=1 targ v(Q) val=0.24 fall=1
meas tran droop_temp find v(ptemp) at=2n

* half depth (1.152 V) is crossed 50 ps after each onset
meas tran dip_rise_offset trig v(CLK) val=0.6 rise=1 targ v(VDD) val=1.152 fall=1
meas tran dip_fall_offset trig v(CLK) val=0.6 rise=2 targ v(VDD) val=1.152 fall=2
meas tran dip_floor min v(VDD) from=2n to=10n
.endc

.end
