* input A loaded by 5 fF to ground and 2 fF to the supply, 7 fF in all
.subckt check_cap_cell Y A VDD VSS
Cground A VSS 5f
Csupply A VDD 2f
Rout Y VSS 10k
.ends check_cap_cell
