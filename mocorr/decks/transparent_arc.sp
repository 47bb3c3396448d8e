* data-to-output arc of a latch with its enable held open
.lib cornerMOSlv.lib mos_{corner}
.include {netlist}

.param vdd=1.2 ramp=100p load=1f tedge1=2n tedge2=6n

* supplies
Vdd VDD 0 {vdd}
Vss VSS 0 0

* related input: rising edge, then falling edge
Vdata {data} 0 pwl(0 0 {tedge1} 0 {tedge1+ramp} {vdd} {tedge2} {vdd} {tedge2+ramp} 0)

* enable held open and the clear released, so the latch holds no state of its own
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
