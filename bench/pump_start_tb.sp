pump start bench: charge of the first compared edges after the pfd's release, fb 85 ps late

* Run with the corner header and the cells included ahead of this deck. The pump is biased (cp_en) on
* the falling reference edge at 3 ns with the pfd held, and the pfd is released start_cycles reference
* cycles later on a falling edge, as pll_ctrl does (8 cycles; 1 before the pump was biased ahead). Each cycle's charge into vctrl is printed for the first four
* compared edges and for the 12th, which stands for the settled pump.
.param vt_sigma=0
.param start_cycles=8
.param t_release={3n + start_cycles*4n}
.csparam start_cycles={start_cycles}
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

* code 8 (N = 20) at range 01; the filter holds vctrl over a few cycles, so a source stands in for it
Vicp3 icp3 0 {vdd}
Vicp2 icp2 0 0
Vicp1 icp1 0 0
Vicp0 icp0 0 0
Vrange1 range1 0 0
Vrange0 range0 0 {vdd}
Vout vctrl 0 {vdd/2}

.tran 1p {t_release + 50n} 0 1p

.control
set num_threads=1
run
let t_first = 5e-9 + start_cycles*4e-9
let sim_end = time[length(time)-1]
echo "sim_end = $&sim_end"
foreach k 0 1 2 3 11
  let from = t_first + $k*4e-9 - 0.5e-9
  let to = from + 4e-9
  meas tran q integ i(vout) from=$&from to=$&to
  let q_fc = q*1e15
  echo "q_fc_$k = $&q_fc"
end
.endc
.end
