* Bias: beta multiplier plus Vgs/R correction, filtered nbias, vmid buffer
* junction area and perimeter of one fin, 7 nm by the 34 nm between 20 nm gates on the 54 nm pitch
.param fin_area=238e-18 fin_perimeter=82e-9

.subckt bias_core vdd vss en vmid_en nbias vmid delayed

* enable buffers
Nen_b_p en_b en vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nen_b_n en_b en vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nen_buf_p en_buf en_b vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nen_buf_n en_buf en_b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}

* vmid follower enable, only while the bias runs
Nfollow_nand_pa follow_off vmid_en vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nfollow_nand_pb follow_off en vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nfollow_nand_na follow_off vmid_en follow_nand_mid vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nfollow_nand_nb follow_nand_mid en vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej=0 psej={1*fin_perimeter} pdej=0
Nfollow_on_p follow_on follow_off vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nfollow_on_n follow_on follow_off vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}

* beta multiplier, PTAT part
Nmirror_a1 gate_n pcore mirror_a vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nmirror_a2 mirror_a pcore vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0
Nmirror_b1 pcore pcore mirror_b vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nmirror_b2 mirror_b pcore vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0
Ndiode_1 gate_n gate_n diode_mid vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Ndiode_2 diode_mid gate_n vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0
* eight units against one, about 50 mV of PTAT across Rs
Nwide_1 pcore gate_n wide_mid vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter}
Nwide_2 wide_mid gate_n ptat vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej=0 psej={16*fin_perimeter} pdej=0
Rs ptat vss {55k*res_scale}

* Vgs over R, CTAT part; the wide sense device runs at low density for a steep slope
Nsense_load1 sense pcore sense_load vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nsense_load2 sense_load pcore vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0
Nsense sense ctat vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Nfollow pctat sense ctat vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Rctat ctat vss {74k*res_scale}
Nctat_diode1 pctat pctat ctat_mid vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nctat_diode2 ctat_mid pctat vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0

* start-up: start_b is held low while en is low, then the injector kicks gate_n until the core copy pulls start_b high
Nstart_copy1 start_b pcore start_mid vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nstart_copy2 start_mid pcore vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0
Nstart_reset start_b en_b vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ninject_en inject en_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ninject gate_n start_b inject vdd pmos_lvt l=20n nfin=1 asej=0 adej={1*fin_area} psej=0 pdej={1*fin_perimeter}

* sum of both parts into the nbias diode
* Four units, so that the bypass charges Cfilter_n in about 150 ns. The filter settles onto this same
* diode, so a mismatch of the diode leaves no step on nbias when the bypass opens.
Nsum_ptat1 nbias_raw pcore sum_ptat vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Nsum_ptat2 sum_ptat pcore vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej=0 psej={8*fin_perimeter} pdej=0
Nsum_ctat1 nbias_raw pctat sum_ctat vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Nsum_ctat2 sum_ctat pctat vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej=0 psej={8*fin_perimeter} pdej=0
Nout_diode1 nbias_raw nbias_raw out_mid vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} delvtrand={vt_sigma*agauss(0,1,1)}
Nout_diode2 out_mid nbias_raw vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej=0 psej={8*fin_perimeter} pdej=0 delvtrand={vt_sigma*agauss(0,1,1)}

* vmid follower tail bias, one unit apart from nbias_raw so that the filter's charge does not slow the precharge
Ntail_ptat1 tail_feed pcore tail_ptat vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Ntail_ptat2 tail_ptat pcore vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0
Ntail_ctat1 tail_feed pctat tail_ctat vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Ntail_ctat2 tail_ctat pctat vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0
Ntail_feed_switch tail_bias follow_off tail_feed vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Ntail_diode1 tail_bias tail_bias tail_diode_mid vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Ntail_diode2 tail_diode_mid tail_bias vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}

* power-down clamps; none on the filtered output, whose off leakage through 8 Mohm would pull the unit current down when hot
Noff_pcore pcore en vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Noff_pctat pctat en vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Noff_gate gate_n en_b vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Noff_sense sense en_b vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Noff_nraw nbias_raw en_b vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Noff_tail tail_bias follow_off vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}

* output low-pass, 40 us at tt (4 kHz)
* The ring's frequency moves about 20 times more with nbias than with vctrl, so the resistor's own
* 4kTR has to be filtered far below the loop bandwidth. Above the corner the line's noise goes as
* 1/(C sqrt(R)), and 8 Mohm with 5 pF keeps the bias share of the jitter near 0.5 ps.
* Gate leakage (about 6 pA) drops 50 uV here, but a bench's rshunt=1e10 draws about 100 pA through
* the resistor and holds nbias 0.8 mV low, which slows the ring by about 1 %.
Rfilter_n nbias_raw nbias {8Meg*res_scale}
Cfilter_n nbias vss {5p*cap_scale}

* filter bypass for about 300 ns after en rises
Rdelay en_buf delayed {144k*res_scale}
* long enough for nbias to come within about 0.01 % of nbias_raw, because what is left then decays over 40 us
Cdelay delayed vss {3p*cap_scale}
Ndelay_inv1_p delayed_b delayed vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ndelay_inv1_n delayed_b delayed vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nbypass_nand_pa bypass_b en vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nbypass_nand_pb bypass_b delayed_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nbypass_nand_na bypass_b en nand_mid vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nbypass_nand_nb nand_mid delayed_b vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej=0 psej={1*fin_perimeter} pdej=0
Nbypass_inv_p bypass bypass_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nbypass_inv_n bypass bypass_b vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
* 8 fins each, so that the 15 uA charging current drops only a few mV across the pass gate
Nbypass_nn nbias_raw bypass nbias vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Nbypass_np nbias_raw bypass_b nbias vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}

* vmid reference divider, switched off with en; the top device is an always-on match for the bottom switch, and it keeps vref defined when en is low
Ndiv_top_sw div_top vss vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Rdiv_top div_top vref {250k*res_scale}
Rdiv_bottom vref div_bottom {250k*res_scale}
Ndiv_bottom_sw div_bottom en vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}

* vmid follower, about 45 uA of tail
Ntail1 tail tail_bias tail_mid vss nmos_lvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter}
Ntail2 tail_mid tail_bias vss vss nmos_lvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter}
* The output side is three times the reference side, so that the mirror sources three times the tail
* into C1 while vmid is low. Every branch stacks an slvt device on the drain side of an lvt one, which
* keeps the lvt device saturated, so the 75 mV or so between ota_mirror and vmid at 125 C leaves little offset.
Nin_ref1 ota_mirror vref ref_mid vss nmos_slvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perimeter} pdej={64*fin_perimeter}
Nin_ref2 ref_mid vref tail vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter}
Nin_fb1 vmid vmid fb_mid vss nmos_slvt l=20n nfin=192 asej={192*fin_area} adej={192*fin_area} psej={192*fin_perimeter} pdej={192*fin_perimeter}
Nin_fb2 fb_mid vmid tail vss nmos_lvt l=20n nfin=96 asej={96*fin_area} adej=0 psej={96*fin_perimeter} pdej=0
Nload_diode1 ota_mirror ota_mirror diode_top vdd pmos_slvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter}
Nload_diode2 diode_top ota_mirror vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Nload_out1 vmid ota_mirror out_top vdd pmos_slvt l=20n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perimeter} pdej={48*fin_perimeter}
Nload_out2 out_top ota_mirror vdd vdd pmos_lvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter}
Noff_mirror ota_mirror follow_on vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}

* follower off
* The inner nodes are parked through devices that are on, because a node left between two off devices
* drifts on leakage and can fail the operating point. out_top goes to vss, not vdd, and fb_mid stays
* with vmid through its own pair device, because with vdd on those nodes the slvt devices beside vmid
* leak into it through the divider.
Npark_tail tail follow_on vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Npark_tail_mid tail_mid follow_off vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Npark_tail_diode tail_diode_mid follow_off vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Npark_ref_mid ref_mid follow_on vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Npark_diode_top diode_top follow_on vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Npark_out_top out_top follow_off vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
* The divider holds vmid near vdd/2 through 125 kohm while the follower is off, so that the open clamp
* gates keep their reverse bias. Only the closed clamp needs the follower.
Nkeep_vmid_n vmid follow_off vref vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nkeep_vmid_p vmid follow_on vref vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}

* wire loads
Cw_en_b en_b vss {0.15f*wire_scale}
Cw_en_buf en_buf vss {0.15f*wire_scale}
Cw_pcore pcore vss {0.15f*wire_scale}
Cw_gate_n gate_n vss {0.15f*wire_scale}
Cw_mirror_a mirror_a vss {0.15f*wire_scale}
Cw_mirror_b mirror_b vss {0.15f*wire_scale}
Cw_diode_mid diode_mid vss {0.15f*wire_scale}
Cw_wide_mid wide_mid vss {0.15f*wire_scale}
Cw_ptat ptat vss {0.15f*wire_scale}
Cw_sense sense vss {0.15f*wire_scale}
Cw_sense_load sense_load vss {0.15f*wire_scale}
Cw_ctat ctat vss {0.15f*wire_scale}
Cw_pctat pctat vss {0.15f*wire_scale}
Cw_ctat_mid ctat_mid vss {0.15f*wire_scale}
Cw_start_b start_b vss {0.15f*wire_scale}
Cw_start_mid start_mid vss {0.15f*wire_scale}
Cw_inject inject vss {0.15f*wire_scale}
Cw_sum_ptat sum_ptat vss {0.15f*wire_scale}
Cw_sum_ctat sum_ctat vss {0.15f*wire_scale}
Cw_nbias_raw nbias_raw vss {0.15f*wire_scale}
Cw_out_mid out_mid vss {0.15f*wire_scale}
Cw_tail_bias tail_bias vss {0.15f*wire_scale}
Cw_tail_ptat tail_ptat vss {0.15f*wire_scale}
Cw_tail_ctat tail_ctat vss {0.15f*wire_scale}
Cw_tail_feed tail_feed vss {0.15f*wire_scale}
Cw_follow_off follow_off vss {0.15f*wire_scale}
Cw_follow_on follow_on vss {0.15f*wire_scale}
Cw_follow_nand_mid follow_nand_mid vss {0.15f*wire_scale}
Cw_tail_diode_mid tail_diode_mid vss {0.15f*wire_scale}
Cw_delayed delayed vss {0.15f*wire_scale}
Cw_delayed_b delayed_b vss {0.15f*wire_scale}
Cw_bypass_b bypass_b vss {0.15f*wire_scale}
Cw_bypass bypass vss {0.15f*wire_scale}
Cw_nand_mid nand_mid vss {0.15f*wire_scale}
Cw_div_top div_top vss {0.15f*wire_scale}
Cw_vref vref vss {0.15f*wire_scale}
Cw_div_bottom div_bottom vss {0.15f*wire_scale}
Cw_tail tail vss {0.15f*wire_scale}
Cw_tail_mid tail_mid vss {0.15f*wire_scale}
Cw_ota_mirror ota_mirror vss {0.15f*wire_scale}
Cw_ref_mid ref_mid vss {0.15f*wire_scale}
Cw_fb_mid fb_mid vss {0.15f*wire_scale}
Cw_diode_top diode_top vss {0.15f*wire_scale}
Cw_out_top out_top vss {0.15f*wire_scale}
.ends bias_core

* The blocks' own testbenches have no clamp, so there the follower runs whenever the bias does. The decks
* start the bypass timer's node at its preset level by name (xbias.delayed), so the wrapper keeps it as
* its own node, as the core's wrapper in pll.sp does.
.subckt bias vdd vss en nbias vmid
Xswitched vdd vss en en nbias vmid delayed bias_core
.ends bias
