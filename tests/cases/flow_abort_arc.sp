* input-to-output arc with a fault that aborts the transient at large loads
.lib cornerMOSlv.lib mos_{corner}
.include {netlist}

.param vdd=1.2 ramp=100p load=1f tedge1=1n tedge2=4n

* supplies
Vdd VDD 0 {vdd}
Vss VSS 0 0

* related input: rising edge, then falling edge
Vin {input} 0 pwl(0 0 {tedge1} 0 {tedge1+ramp} {vdd} {tedge2} {vdd} {tedge2+ramp} 0)

* side inputs held at their side state
{sides}

* output load
Cload {output} 0 {load}

* Place a negative capacitance of three times the load on the output once the load exceeds
* 50 fF. The net output capacitance turns negative, so the node runs away on the first
* edge and ngspice 45 aborts the transient with "Timestep too small".
Cfault {output} 0 {load > 50f ? -3*load : 0}

* temperature probe
Btemp tprobe 0 V=temper

Xdut {ports} {cell}

.control
set noaskquit
{samples}
.endc
.end
