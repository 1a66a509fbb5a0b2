* Loop filter: R, C1, C2 with the standby hold switch and the search clamp
* junction area and perimeter of one fin, 7 nm by the 34 nm between 20 nm gates on the 54 nm pitch
.param fin_area=238e-18 fin_perimeter=82e-9

.subckt lpf vdd vss vctrl vmid hold clamp

* control complements
Nhold_p hold_b hold vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nhold_n hold_b hold vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nclamp_p clamp_b clamp vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nclamp_n clamp_b clamp vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}

* filter
* 11.5k keeps the slow crossing at 125 C above 6 MHz
Rz vctrl c1top {11.5k*res_scale}
* C1/C2 = 19.6 keeps 58 deg from 2.0 to 10.2 times the zero, and the passive crossings span 2.3 to 9.5
C1 c1top c1bot {11p*cap_scale}
* C2 takes each pump pulse, so it stays at the size the reference spur was measured with
C2 vctrl vss {0.5625p*cap_scale}

* hold switch, rvt to cut standby leakage, 16 fins so Ron stays under 6 % of R at every corner and crossing
Nhold c1bot hold_b vss vss nmos_rvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter}

* clamp gates, reverse-biased at mid-rail when open so they leak only tens of pA
* 8 fins each keep C1's path near 1.5 kohm at ss
Nclamp_top_n c1top clamp vmid vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Nclamp_top_p c1top clamp_b vmid vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Nclamp_ctrl_n vctrl clamp vmid vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Nclamp_ctrl_p vctrl clamp_b vmid vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}

* wire loads
Cw_hold_b hold_b vss {0.15f*wire_scale}
Cw_clamp_b clamp_b vss {0.15f*wire_scale}
Cw_c1top c1top vss {0.15f*wire_scale}
Cw_c1bot c1bot vss {0.15f*wire_scale}
.ends lpf
