* enable-to-output arc of a latch, data set while the enable is closed
.lib cornerMOSlv.lib mos_{corner}
.include {netlist}

.param vdd=1.2 ramp=100p dramp=50p load=1f tclose0=500p
.param tdata1=2n topen1=4n tclose1=6n tdata2=7n topen2=9n

* supplies
{supply}
Vss VSS 0 0

* data: high before the first measured opening, low before the second
Vdata {data} 0 pwl(0 0 {tdata1} 0 {tdata1+dramp} {vdd} {tdata2} {vdd} {tdata2+dramp} 0)

* enable: open from the start, closed to store the low level, then two measured openings at the table slew
Venable {enable} 0 pwl(0 {open} {tclose0} {open} {tclose0+dramp} {closed}
+ {topen1} {closed} {topen1+ramp} {open} {tclose1} {open} {tclose1+dramp} {closed}
+ {topen2} {closed} {topen2+ramp} {open})

* other inputs held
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
