* input A loaded by 5 fF and input B by 2 fF, both to ground
.subckt check_cap_pair Y A B VDD VSS
Ca A VSS 5f
Cb B VSS 2f
Rout Y VSS 10k
.ends check_cap_pair
