pump start bench: charge of the first compared edges after the pfd's release, fb 85 ps late

* Run with the corner header and the cells included ahead of this deck (bench/pump_start.py does both). The
* pump is biased (cp_en) on the falling reference edge at 3 ns with the pfd held, and the pfd is released
* start_cycles reference cycles later on a falling edge. pll_ctrl biases the pump on a rising edge, so the
* deck gives the pump half a cycle less than a wake does. The run writes the pump's current into vctrl and
* the dump node for the first compared edges and the 12th, which stands for the settled pump.
.param vt_sigma=0
.param start_cycles=10
.param icp_code=8 range_code=1 vctrl_v={vdd/2}
.param t_release={3n + start_cycles*4n}
.options method=trap rshunt=1e10

Vdd vdd 0 {vdd}
Xbias vdd 0 vdd nbias vmid bias

* ref and fb from two sources through 100 ohm and an inverter pair each, fb 85 ps behind ref
Vclk clk_src 0 PULSE(0 {vdd} 1n 15p 15p 1.985n 4n)
Vclkfb clkfb_src 0 PULSE(0 {vdd} 1.085n 15p 15p 1.985n 4n)
Rref clk_src ref_a 100
Nref1p ref_b ref_a vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nref1n ref_b ref_a 0 0 nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nref2p ref ref_b vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Nref2n ref ref_b 0 0 nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Rfb clkfb_src fb_a 100
Nfb1p fb_b fb_a vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nfb1n fb_b fb_a 0 0 nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nfb2p fb fb_b vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Nfb2n fb fb_b 0 0 nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}

* pump biased at 3 ns, pfd released at t_release (both on falling reference edges)
Ven cpen 0 PWL(0 0 3n 0 3.01n {vdd})
Vrst pfdrst 0 PWL(0 {vdd} {t_release} {vdd} {t_release+10p} 0)
Xpfd vdd 0 ref fb pfdrst up upb dn dnb early late pfd
Xcp vdd 0 up upb dn dnb icp3 icp2 icp1 icp0 range1 range0 cpen nbias vctrl cp

* pump code and range from their parameters; the filter holds vctrl over a few cycles, so a source stands in for it
Vicp3 icp3 0 {vdd*floor(icp_code/8)}
Vicp2 icp2 0 {vdd*(floor(icp_code/4)-2*floor(icp_code/8))}
Vicp1 icp1 0 {vdd*(floor(icp_code/2)-2*floor(icp_code/4))}
Vicp0 icp0 0 {vdd*(icp_code-2*floor(icp_code/2))}
Vrange1 range1 0 {vdd*floor(range_code/2)}
Vrange0 range0 0 {vdd*(range_code-2*floor(range_code/2))}
Vout vctrl 0 {vctrl_v}

.tran 1p {t_release + 50n} 0 1p

.control
set num_threads=1
save i(vout) v(xcp.dump) v(vctrl)
run
let sim_end = time[length(time)-1]
echo "sim_end = $&sim_end"
set wr_singlescale
set wr_vecnames
wrdata pump_start.txt i(vout) v(xcp.dump) v(vctrl)
.endc
.end
