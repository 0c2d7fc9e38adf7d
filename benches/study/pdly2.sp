.subckt ratrim_pdly2_1 A S0 S1 X VDD VSS

* PMOS LEGS
xmpb pl VSS VDD VDD sg13_lv_pmos w=${pmos_leg_w}u l=${leg_l}u
xmp0 pl s0b VDD VDD sg13_lv_pmos w=${pmos_leg_w}u l=${leg_l}u
xmp1a pl s1b VDD VDD sg13_lv_pmos w=${pmos_leg_w}u l=${leg_l}u
xmp1b pl s1b VDD VDD sg13_lv_pmos w=${pmos_leg_w}u l=${leg_l}u

* NMOS LEGS
xmnb nl VDD VSS VSS sg13_lv_nmos w=${nmos_w}u l=${leg_l}u
xmn0 nl S0 VSS VSS sg13_lv_nmos w=${nmos_w}u l=${leg_l}u
xmn1 nl S1 VSS VSS sg13_lv_nmos w=${double_nmos_w}u l=${leg_l}u

* SWITCH PAIR
xmpa m A pl VDD sg13_lv_pmos w=${pmos_switch_w}u l=${switch_l}u
xmna m A nl VSS sg13_lv_nmos w=${nmos_w}u l=${switch_l}u

* STARVED-NODE LOAD
${load}

* OUTPUT INVERTER
xmpo X m VDD VDD sg13_lv_pmos w=${inverter_pmos_w}u l=${inverter_l}u
xmno X m VSS VSS sg13_lv_nmos w=${inverter_nmos_w}u l=${inverter_l}u

* SELECT INVERTERS
xmpi0 s0b S0 VDD VDD sg13_lv_pmos w=${select_pmos_w}u l=${select_l}u
xmni0 s0b S0 VSS VSS sg13_lv_nmos w=${select_nmos_w}u l=${select_l}u
xmpi1 s1b S1 VDD VDD sg13_lv_pmos w=${select_pmos_w}u l=${select_l}u
xmni1 s1b S1 VSS VSS sg13_lv_nmos w=${select_nmos_w}u l=${select_l}u

.ends
