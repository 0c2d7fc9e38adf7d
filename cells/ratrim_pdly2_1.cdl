* ratrim_pdly2_1: starved inverter with a base leg of weight 1/8 and legs of 1/8 (S0) and 2/8 (S1)
.SUBCKT ratrim_pdly2_1 A S0 S1 X VDD VSS
*.PININFO A:I S0:I S1:I X:O VDD:B VSS:B
* PMOS legs, 2/8 as two devices
MPB pl VSS VDD VDD sg13_lv_pmos m=1 w=0.65u l=2.40u ng=1
MP0 pl s0b VDD VDD sg13_lv_pmos m=1 w=0.65u l=2.40u ng=1
MP1A pl s1b VDD VDD sg13_lv_pmos m=1 w=0.65u l=2.40u ng=1
MP1B pl s1b VDD VDD sg13_lv_pmos m=1 w=0.65u l=2.40u ng=1
* NMOS legs, 2/8 as one device of twice the width
MNB nl VDD VSS VSS sg13_lv_nmos m=1 w=0.30u l=2.40u ng=1
MN0 nl S0 VSS VSS sg13_lv_nmos m=1 w=0.30u l=2.40u ng=1
MN1 nl S1 VSS VSS sg13_lv_nmos m=1 w=0.60u l=2.40u ng=1
* switch pair and the capacitor on m
MPA m A pl VDD sg13_lv_pmos m=1 w=0.34u l=0.13u ng=1
MNA m A nl VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MNC VSS m VSS VSS sg13_lv_nmos m=1 w=0.30u l=2.40u ng=1
* output inverter
MPO X m VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNO X m VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
* select inverters make the complements for the PMOS legs
MPI0 s0b S0 VDD VDD sg13_lv_pmos m=1 w=0.45u l=0.13u ng=1
MNI0 s0b S0 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPI1 s1b S1 VDD VDD sg13_lv_pmos m=1 w=0.45u l=0.13u ng=1
MNI1 s1b S1 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
.ENDS
