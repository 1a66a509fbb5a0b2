pfd bench: reset pulse, dead zone and early/late flags at 250 MHz
.param vt_sigma=0
.options method=trap rshunt=1e13

Vvdd vdd 0 {vdd}
Vvss vss 0 0

* ref and fb at 250 MHz with 20 ps edges through 100 ohm; fb is aligned, then 50 and 150 ps late, then early
Vref refsrc 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
Vfb fbsrc 0 pwl(0 0 1000p 0 1020p {vdd} 3000p {vdd} 3020p 0 5000p 0 5020p {vdd} 7000p {vdd} 7020p 0 
+ 9000p 0 9020p {vdd} 11000p {vdd} 11020p 0 13050p 0 13070p {vdd} 15050p {vdd} 15070p 0 
+ 17050p 0 17070p {vdd} 19050p {vdd} 19070p 0 21050p 0 21070p {vdd} 23050p {vdd} 23070p 0 
+ 25150p 0 25170p {vdd} 27150p {vdd} 27170p 0 29150p 0 29170p {vdd} 31150p {vdd} 31170p 0 
+ 33150p 0 33170p {vdd} 35150p {vdd} 35170p 0 36950p 0 36970p {vdd} 38950p {vdd} 38970p 0 
+ 40950p 0 40970p {vdd} 42950p {vdd} 42970p 0 44950p 0 44970p {vdd} 46950p {vdd} 46970p 0 
+ 48850p 0 48870p {vdd} 50850p {vdd} 50870p 0 52850p 0 52870p {vdd} 54850p {vdd} 54870p 0 
+ 56850p 0 56870p {vdd} 58850p {vdd} 58870p 0 60850p 0 60870p {vdd} 62850p {vdd} 62870p 0)
Vrst rstsrc 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0)
Rref refsrc ref 100
Rfb fbsrc fb 100
Rrst rstsrc rst 100

Xpfd vdd vss ref fb rst up upb dn dnb early late pfd

* pump switch gates and flag inputs as the load
Vload pumpnode 0 {vdd/2}
Nlup pumpnode up pumpnode vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Nlupb pumpnode upb pumpnode vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Nldn pumpnode dn pumpnode vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Nldnb pumpnode dnb pumpnode vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Nlep early_in early vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nlen early_in early vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nllp late_in late vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nlln late_in late vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Cw_up up 0 {1f*wire_scale}
Cw_upb upb 0 {1f*wire_scale}
Cw_dn dn 0 {1f*wire_scale}
Cw_dnb dnb 0 {1f*wire_scale}
Cw_early early 0 {1f*wire_scale}
Cw_late late 0 {1f*wire_scale}
Cw_ref ref 0 {1f*wire_scale}
Cw_fb fb 0 {1f*wire_scale}

.nodeset v(late)=0 v(early)=0 v(xpfd.late_b)={vdd} v(xpfd.early_b)={vdd}
.tran 1p 62n
* aligned third cycle gives the reset pulse, and the chain from the later of up and dn to rint
.meas tran reset_s trig v(up) val={vdd/2} rise=3 targ v(up) val={vdd/2} fall=3
.meas tran up_rise_s when v(up)={vdd/2} rise=3
.meas tran dn_rise_s when v(dn)={vdd/2} rise=3
.meas tran rint_rise_s when v(xpfd.rint)={vdd/2} rise=3
.meas tran overlap_dn_s trig v(dn) val={vdd/2} rise=3 targ v(dn) val={vdd/2} fall=3
.meas tran flag_delay_s trig v(ref) val={vdd/2} rise=3 targ v(xpfd.ref_delay) val={vdd/2} rise=3
.meas tran upb_lag_s trig v(up) val={vdd/2} rise=3 targ v(upb) val={vdd/2} fall=3
.meas tran idd_avg avg i(vvdd) from=1n to=13n
.meas tran up_width_aligned trig v(up) val={vdd/2} rise=3 targ v(up) val={vdd/2} fall=3
.meas tran dn_width_aligned trig v(dn) val={vdd/2} rise=3 targ v(dn) val={vdd/2} fall=3
.meas tran late_aligned find v(late) at=11000p
.meas tran early_aligned find v(early) at=11000p
.meas tran up_width_late50 trig v(up) val={vdd/2} rise=6 targ v(up) val={vdd/2} fall=6
.meas tran dn_width_late50 trig v(dn) val={vdd/2} rise=6 targ v(dn) val={vdd/2} fall=6
.meas tran late_late50 find v(late) at=23000p
.meas tran early_late50 find v(early) at=23000p
.meas tran up_width_late150 trig v(up) val={vdd/2} rise=9 targ v(up) val={vdd/2} fall=9
.meas tran dn_width_late150 trig v(dn) val={vdd/2} rise=9 targ v(dn) val={vdd/2} fall=9
.meas tran late_late150 find v(late) at=35000p
.meas tran early_late150 find v(early) at=35000p
.meas tran up_width_early50 trig v(up) val={vdd/2} rise=12 targ v(up) val={vdd/2} fall=12
.meas tran dn_width_early50 trig v(dn) val={vdd/2} rise=12 targ v(dn) val={vdd/2} fall=12
.meas tran late_early50 find v(late) at=47000p
.meas tran early_early50 find v(early) at=47000p
.meas tran up_width_early150 trig v(up) val={vdd/2} rise=15 targ v(up) val={vdd/2} fall=15
.meas tran dn_width_early150 trig v(dn) val={vdd/2} rise=15 targ v(dn) val={vdd/2} fall=15
.meas tran late_early150 find v(late) at=59000p
.meas tran early_early150 find v(early) at=59000p

* figures in ps
.meas tran reset_pulse_ps param='reset_s*1e12'
.meas tran reset_chain_ps param='(rint_rise_s-max(up_rise_s,dn_rise_s))*1e12'
.meas tran flag_delay_ps param='flag_delay_s*1e12'
.meas tran upb_lag_ps param='upb_lag_s*1e12'
.meas tran up_minus_dn_ps_aligned param='(up_width_aligned-dn_width_aligned)*1e12'
.meas tran up_minus_dn_ps_late50 param='(up_width_late50-dn_width_late50)*1e12'
.meas tran up_minus_dn_ps_late150 param='(up_width_late150-dn_width_late150)*1e12'
.meas tran up_minus_dn_ps_early50 param='(up_width_early50-dn_width_early50)*1e12'
.meas tran up_minus_dn_ps_early150 param='(up_width_early150-dn_width_early150)*1e12'

.control
set num_threads=1
run
.endc
.end
