* input A loaded by 5 fF, and switched onto a runaway node while input C is high
.subckt check_cap_runaway Y A B C VDD VSS
Ca A VSS 5f
Cb B VSS 2f
Cc C VSS 2f
Rout Y VSS 10k

* A negative capacitance behind the switch runs away between the clamp diodes, so ngspice 45
* aborts the transient with "Timestep too small" in every state with C high.
Sfault A runaway C VSS fault
Crunaway runaway VSS -20f
Dup runaway VSS clamp
Ddown VSS runaway clamp
.model fault sw vt=0.6 vh=0.1 ron=1k roff=1e12
.model clamp d
.ends check_cap_runaway
