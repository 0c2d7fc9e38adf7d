.subckt starved_delay X A VDD VSS pwidth=${pmos_w} plength=${pmos_l} nlength=${nmos_l}

* STARVED INVERTER
xmp_switch pa A VDD VDD sg13_lv_pmos w={pwidth*1e-6} l=${switch_l}u
xmp_source m VSS pa VDD sg13_lv_pmos w={pwidth*1e-6} l={plength*1e-6}
xmn_switch na A VSS VSS sg13_lv_nmos w=${nmos_w}u l=${switch_l}u
xmn_source m VDD na VSS sg13_lv_nmos w=${nmos_w}u l={nlength*1e-6}

* OUTPUT INVERTER
xmp_out X m VDD VDD sg13_lv_pmos w=${inverter_pmos_w}u l=${inverter_l}u
xmn_out X m VSS VSS sg13_lv_nmos w=${inverter_nmos_w}u l=${inverter_l}u

.ends
