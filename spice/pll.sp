* goulockringpll analog core: the blocks wired as in the architecture, with between-block wire loads
* junction area and perimeter of one fin, 7 nm by the 34 nm between 20 nm gates on the 54 nm pitch
.param fin_area=238e-18 fin_perimeter=82e-9

.subckt pll vdd vss ref clk_out fb early late
+ band5 band4 band3 band2 band1 band0 range1 range0 icp3 icp2 icp1 icp0 m3 m2 m1 m0
+ bias_en cp_en clamp hold osc_en div_rst_n pfd_rst buf_en vctrl

* bias
Xbias vdd vss bias_en clamp nbias vmid bias_switched

* detector and pump
Xpfd vdd vss ref fb pfd_rst up upb dn dnb early late pfd
* The pump's and the buffer's enables are buffered here, as the logic's enables would reach the blocks on
* the chip. Straight from the logic's 10 ps ramp their enable nodes would step in the same time step as osc_en.
* one fin, then four for the pump's 43 fins of enable gate
Ncp_en_b_p cp_en_b cp_en vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ncp_en_b_n cp_en_b cp_en vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ncp_en_local_p cp_en_local cp_en_b vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Ncp_en_local_n cp_en_local cp_en_b vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Xcp vdd vss up upb dn dnb icp3 icp2 icp1 icp0 range1 range0 cp_en_local nbias vctrl cp

* filter
Xlpf vdd vss vctrl vmid hold clamp lpf

* ring
Xvco vdd vss vctrl band5 band4 band3 band2 band1 band0 range1 range0 osc_en nbias osc oscb vco

* feedback dividers
Xdiv2 vdd vss osc div_rst_n half halfb div2
Xdivn vdd vss half m3 m2 m1 m0 div_rst_n fb divn

* output
* one fin, then one for the buffer's footer
Nbuf_en_b_p buf_en_b buf_en vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nbuf_en_b_n buf_en_b buf_en vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nbuf_en_local_p buf_en_local buf_en_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nbuf_en_local_n buf_en_local buf_en_b vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Xbuf vdd vss oscb buf_en_local clk_out outbuf

* wires between blocks
Cw_nbias nbias vss {1f*wire_scale}
Cw_vmid vmid vss {1f*wire_scale}
Cw_up up vss {1f*wire_scale}
Cw_upb upb vss {1f*wire_scale}
Cw_dn dn vss {1f*wire_scale}
Cw_dnb dnb vss {1f*wire_scale}
Cw_vctrl vctrl vss {1f*wire_scale}
Cw_osc osc vss {1f*wire_scale}
Cw_oscb oscb vss {1f*wire_scale}
Cw_half half vss {1f*wire_scale}
Cw_halfb halfb vss {1f*wire_scale}
Cw_fb fb vss {1f*wire_scale}
Cw_early early vss {1f*wire_scale}
Cw_late late vss {1f*wire_scale}
Cw_ref ref vss {1f*wire_scale}
Cw_clk_out clk_out vss {1f*wire_scale}
Cw_cp_en_b cp_en_b vss {0.15f*wire_scale}
Cw_cp_en_local cp_en_local vss {0.15f*wire_scale}
Cw_buf_en_b buf_en_b vss {0.15f*wire_scale}
Cw_buf_en_local buf_en_local vss {0.15f*wire_scale}
.ends pll

* The bias with its vmid follower enabled by the clamp. The decks start the bypass timer's node at its
* preset level by name (xpll.xbias.delayed), so the wrapper keeps it as its own node.
.subckt bias_switched vdd vss en vmid_en nbias vmid
Xswitched vdd vss en vmid_en nbias vmid delayed bias_core
.ends bias_switched
