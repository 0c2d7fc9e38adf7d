* ratrim_var_narrow_pmos: unit PMOS width 0.81 um, source weight 1/4
.SUBCKT ratrim_var_narrow_pmos A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MPA pa A VDD VDD sg13_lv_pmos m=1 w=0.36u l=0.13u ng=1
MPS m VSS pa VDD sg13_lv_pmos m=1 w=0.81u l=1.20u ng=1
MNA na A VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MNS m VDD na VSS sg13_lv_nmos m=1 w=0.30u l=1.20u ng=1
MPO X m VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNO X m VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
.ENDS
