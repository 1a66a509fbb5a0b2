* tri-state phase-frequency detector with early and late flags
* junction area and perimeter of one fin, 7 nm by the 34 nm between 20 nm gates on the 54 nm pitch
.param fin_area=238e-18 fin_perimeter=82e-9

.subckt pfd vdd vss ref fb rst up upb dn dnb early late

* up side, precharge node
Nuxp1 ux_a rst vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nuxp2 ux_b rint ux_a vdd pmos_lvt l=20n nfin=2 asej=0 adej={2*fin_area} psej=0 pdej={2*fin_perimeter}
Nuxp3 ux ref ux_b vdd pmos_lvt l=20n nfin=2 asej=0 adej={2*fin_area} psej=0 pdej={2*fin_perimeter}
Nuxn1 ux rint vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nuxn2 ux rst vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
* keeper, rvt so that reset overpowers it. Without it ux leaks away during a long up pulse at 125 C.
Nuxk ux uy vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}

* up side, evaluate node
Nuyp uy ux vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}
Nuyn1 uy ref uy_m vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nuyn2 uy_m ux vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0
Nuykp uy up vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nuykn uy up vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}

* up outputs, a NOR of uy and rint, so that rint ends the pulse in one stage and not through ux and uy
Nuop1 up_m rint vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Nuop2 up uy up_m vdd pmos_lvt l=20n nfin=8 asej=0 adej={8*fin_area} psej=0 pdej={8*fin_perimeter}
Nuon up uy vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Nuor up rint vss vss nmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter}
Nubp upb up vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Nubn upb up vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}

* down side, precharge node
Ndxp1 dx_a rst vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Ndxp2 dx_b rint dx_a vdd pmos_lvt l=20n nfin=2 asej=0 adej={2*fin_area} psej=0 pdej={2*fin_perimeter}
Ndxp3 dx fb dx_b vdd pmos_lvt l=20n nfin=2 asej=0 adej={2*fin_area} psej=0 pdej={2*fin_perimeter}
Ndxn1 dx rint vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Ndxn2 dx rst vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ndxk dx dy vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}

* down side, evaluate node
Ndyp dy dx vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}
Ndyn1 dy fb dy_m vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Ndyn2 dy_m dx vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0
Ndykp dy dn vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ndykn dy dn vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}

* down outputs
Ndop1 dn_m rint vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Ndop2 dn dy dn_m vdd pmos_lvt l=20n nfin=8 asej=0 adej={8*fin_area} psej=0 pdej={8*fin_perimeter}
Ndon dn dy vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Ndor dn rint vss vss nmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter}
Ndbp dnb dn vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Ndbn dnb dn vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}

* reset, nand and three inverters, 34 ps from up and dn to rint at ss 125 C and 43 ps of pulse there
* The last inverter drives the output NORs as well as the flip-flops, so the chain tapers from 1 to 6 fins.
Nrnp1 rnand up vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nrnp2 rnand dn vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nrnn1 rnand up rnand_m vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nrnn2 rnand_m dn vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0
Nr1p reset1 rnand vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nr1n reset1 rnand vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nr2p reset2 reset1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nr2n reset2 reset1 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nrip rint reset2 vdd vdd pmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter}
Nrin rint reset2 vss vss nmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter}

* late flag, a latch written in a short window that opens about 70 ps after ref rises
* The latch keeps up and not dn as they stand when the window closes, so only fb later than about 100 ps sets it.
* Delay loads are gate capacitance, not ideal capacitors, so the window tracks the logic over corners.
Nlcp ref_slow ref vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nlcn ref_slow ref vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
* load capacitors, gate on the node
Nlmcap1 vss ref_slow vss vss nmos_lvt l=20n nfin=100 asej={100*fin_area} adej={100*fin_area} psej={100*fin_perimeter} pdej={100*fin_perimeter}
Nlsp ref_delay ref_slow vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nlsn ref_delay ref_slow vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nldp ref_close ref_delay vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nldn ref_close ref_delay vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nlmcap2 vss ref_close vss vss nmos_lvt l=20n nfin=70 asej={70*fin_area} adej={70*fin_area} psej={70*fin_perimeter} pdej={70*fin_perimeter}
Nlwin1 late_w ref_delay late_w2 vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}
Nlwin2 late_w2 ref_close vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej=0 psej={3*fin_perimeter} pdej=0
Nlset1 late_b up late_s vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}
Nlset2 late_s dnb late_w vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej=0 psej={3*fin_perimeter} pdej=0
Nlclr1 late_q upb late_w vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}
Nlclr2 late_q dn late_w vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}
Nllp late_q late_b vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nlln late_q late_b vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nllbp late_b late_q vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nllbn late_b late_q vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nlop late late_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nlon late late_b vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}

* early flag, the same on fb
Necp fb_slow fb vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Necn fb_slow fb vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
* load capacitors
Nemcap1 vss fb_slow vss vss nmos_lvt l=20n nfin=100 asej={100*fin_area} adej={100*fin_area} psej={100*fin_perimeter} pdej={100*fin_perimeter}
Nesp fb_delay fb_slow vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nesn fb_delay fb_slow vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nedp fb_close fb_delay vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nedn fb_close fb_delay vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nemcap2 vss fb_close vss vss nmos_lvt l=20n nfin=70 asej={70*fin_area} adej={70*fin_area} psej={70*fin_perimeter} pdej={70*fin_perimeter}
Newin1 early_w fb_delay early_w2 vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}
Newin2 early_w2 fb_close vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej=0 psej={3*fin_perimeter} pdej=0
Neset1 early_b dn early_s vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}
Neset2 early_s upb early_w vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej=0 psej={3*fin_perimeter} pdej=0
Neclr1 early_q dnb early_w vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}
Neclr2 early_q up early_w vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}
Nelp early_q early_b vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Neln early_q early_b vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nelbp early_b early_q vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nelbn early_b early_q vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Neop early early_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Neon early early_b vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}

* local wire load
Cw_ux_a ux_a vss {0.15f*wire_scale}
Cw_ux_b ux_b vss {0.15f*wire_scale}
Cw_ux ux vss {0.15f*wire_scale}
Cw_uy uy vss {0.15f*wire_scale}
Cw_uy_m uy_m vss {0.15f*wire_scale}
Cw_dx_a dx_a vss {0.15f*wire_scale}
Cw_dx_b dx_b vss {0.15f*wire_scale}
Cw_dx dx vss {0.15f*wire_scale}
Cw_dy dy vss {0.15f*wire_scale}
Cw_dy_m dy_m vss {0.15f*wire_scale}
Cw_rnand rnand vss {0.15f*wire_scale}
Cw_rnand_m rnand_m vss {0.15f*wire_scale}
Cw_rint rint vss {0.15f*wire_scale}
Cw_reset1 reset1 vss {0.15f*wire_scale}
Cw_reset2 reset2 vss {0.15f*wire_scale}
Cw_up_m up_m vss {0.15f*wire_scale}
Cw_dn_m dn_m vss {0.15f*wire_scale}
Cw_ref_slow ref_slow vss {0.15f*wire_scale}
Cw_ref_delay ref_delay vss {0.15f*wire_scale}
Cw_ref_close ref_close vss {0.15f*wire_scale}
Cw_late_w late_w vss {0.15f*wire_scale}
Cw_late_w2 late_w2 vss {0.15f*wire_scale}
Cw_late_s late_s vss {0.15f*wire_scale}
Cw_late_b late_b vss {0.15f*wire_scale}
Cw_late_q late_q vss {0.15f*wire_scale}
Cw_fb_slow fb_slow vss {0.15f*wire_scale}
Cw_fb_delay fb_delay vss {0.15f*wire_scale}
Cw_fb_close fb_close vss {0.15f*wire_scale}
Cw_early_w early_w vss {0.15f*wire_scale}
Cw_early_w2 early_w2 vss {0.15f*wire_scale}
Cw_early_s early_s vss {0.15f*wire_scale}
Cw_early_b early_b vss {0.15f*wire_scale}
Cw_early_q early_q vss {0.15f*wire_scale}
.ends pfd
