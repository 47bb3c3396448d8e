* clock-to-gated-clock arc of a clock gate, the enable latched while the clock is low
.lib cornerMOSlv.lib mos_{corner}
.include {netlist}

.param vdd=1.2 ramp=100p load=1f tclock1=2n tclockfall=4n

* supplies
{supply}
Vss VSS 0 0

* one clock pulse at the table slew; the enable is held high, so the low phase latches it
Vclock {clock} 0 pwl(0 0 {tclock1} 0 {tclock1+ramp} {vdd} {tclockfall} {vdd} {tclockfall+ramp} 0)

* enable and test inputs held
{holds}

* output load
Cload {output} 0 {load}

* temperature probe
Btemp tprobe 0 V=temper

Xdut {ports} {cell}

.control
set noaskquit
{samples}
.endc
.end
