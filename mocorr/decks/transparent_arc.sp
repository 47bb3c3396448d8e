* data-to-output arc of a latch with its enable held open, one instance for each output edge
.lib cornerMOSlv.lib mos_{corner}
.include {netlist}

.param vdd=1.2 ramp=100p load=1f tedge=2n

* supplies
Vdd VDD 0 {vdd}
Vss VSS 0 0

* related input of each instance: low from the start and rising, or high from the start and falling
Vrise {data}_r 0 pwl(0 0 {tedge} 0 {tedge+ramp} {vdd})
Vfall {data}_f 0 pwl(0 {vdd} {tedge} {vdd} {tedge+ramp} 0)

* enable held open and the clear released, so the latch holds no state of its own
{holds}

* output loads
Crise {output}_r 0 {load}
Cfall {output}_f 0 {load}

* temperature probe
Btemp tprobe 0 V=temper

Xrise {ports_rise} {cell}
Xfall {ports_fall} {cell}

.control
set noaskquit
{samples}
.endc
.end
