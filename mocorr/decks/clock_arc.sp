* clock-to-output arc of a flip-flop, both output edges
.lib cornerMOSlv.lib mos_{corner}
.include {netlist}

.param vdd=1.2 ramp=100p dramp=50p load=1f
.param tclear=500p tdata1=1n tclock1=4n tclockfall=6n tdata2=7n tclock2=10n

* supplies
{supply}
Vss VSS 0 0

* clear, write a one on the first rising edge, then a zero on the second
Vclear {clear} 0 pwl(0 0 {tclear} 0 {tclear+dramp} {vdd})
Vdata {data} 0 pwl(0 0 {tdata1} 0 {tdata1+dramp} {vdd} {tdata2} {vdd} {tdata2+dramp} 0)
Vclock {clock} 0 pwl(0 0 {tclock1} 0 {tclock1+ramp} {vdd} {tclockfall} {vdd} {tclockfall+ramp} 0 {tclock2} 0 {tclock2+ramp} {vdd})

* other inputs held, the clear released and the preset off
{holds}

* output loads
{loads}

* temperature probe
Btemp tprobe 0 V=temper

Xdut {ports} {cell}

.control
set noaskquit
{samples}
.endc
.end
