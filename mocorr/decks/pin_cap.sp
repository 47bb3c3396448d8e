* input pin capacitance as charge over swing, rising and falling
.lib cornerMOSlv.lib mos_{corner}
.include {netlist}

.param vdd=1.2 ramp=100p tedge1=1n tedge2=3n

* supplies
Vdd VDD 0 {vdd}
Vss VSS 0 0

* measured pin: rising edge, then falling edge
Vin {input} 0 pwl(0 0 {tedge1} 0 {tedge1+ramp} {vdd} {tedge2} {vdd} {tedge2+ramp} 0)

* other inputs held in one state
{sides}

* outputs loaded lightly
{loads}

* temperature probe
Btemp tprobe 0 V=temper

Xdut {ports} {cell}

.control
set noaskquit
{samples}
.endc
.end
