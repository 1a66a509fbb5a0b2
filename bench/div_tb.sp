div2 and divn in series, every m from 6 to 12
.param vt_sigma=0
.param fclk=5e9
.param mdiv=10
.param tclk={1/fclk}
.param trel={2n+0.3/fclk}

* clock with real edges
Vsrc src 0 pulse(0 {vdd} 0 20p 20p {0.5/fclk-20p} {1/fclk})
Nc1p clkb src vdd_clk vdd_clk pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nc1n clkb src 0 0 nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nc2p clk clkb vdd_clk vdd_clk pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Nc2n clk clkb 0 0 nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Vdd_clk vdd_clk 0 {vdd}

* reset released away from the clock edges
Vrst rstn_src 0 pwl(0 0 {trel} 0 {trel+20p} {vdd})
Rrst rstn_src rstn 100

* divide ratio
Vm3 m3 0 {vdd*floor(mdiv/8)}
Vm2 m2 0 {vdd*(floor(mdiv/4)-2*floor(mdiv/8))}
Vm1 m1 0 {vdd*(floor(mdiv/2)-2*floor(mdiv/4))}
Vm0 m0 0 {vdd*(mdiv-2*floor(mdiv/2))}

* blocks on their own supplies
Vdd_d2 vdd_d2 0 {vdd}
Vdd_dn vdd_dn 0 {vdd}
Xdiv2 vdd_d2 0 clk rstn q qb div2
Xdivn vdd_dn 0 q m3 m2 m1 m0 rstn fb divn

* top-level wires and loads standing in for the pfd and the unused output
Cw_clk clk 0 {1f*wire_scale}
Cw_q q 0 {1f*wire_scale}
Cw_qb qb 0 {1f*wire_scale}
Cw_fb fb 0 {1f*wire_scale}
Nl1p qbl qb vdd_clk vdd_clk pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nl1n qbl qb 0 0 nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nl2p fbl fb vdd_clk vdd_clk pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nl2n fbl fb 0 0 nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}

.csparam vdd_c={vdd}
.csparam tclk_c={tclk}
.csparam trel_c={trel}
* op needs a small shunt on the dynamic nodes at ss -40 C
.options method=trap rshunt=1e10
.control
set num_threads=1
let half = vdd_c/2
let tc = tclk_c
foreach m 6 7 8 9 10 11 12
  alterparam mdiv=$m
  reset
  let tstop = trel_c + 5*2*$m*tclk_c + 0.3n
  tran 2p $&tstop 0 2p
  meas tran t_rel when v(rstn)=$&half rise=1
  meas tran t_fb1 when v(fb)=$&half rise=1
  meas tran t_fb3 when v(fb)=$&half rise=3
  meas tran t_fb4 when v(fb)=$&half rise=4
  meas tran t_fbf3 when v(fb)=$&half fall=3
  meas tran t_ck1 when v(clk)=$&half rise=1 from=$&t_rel
  let fb_period_clk_m$m = (t_fb4 - t_fb3)/tc
  let n_edges = floor((t_fb1 - t_ck1)/tc) + 1
  let fb_edges_m$m = n_edges
  let fb_delay_ps_m$m = 1e12*(t_fb1 - t_ck1 - (n_edges - 1)*tc)
  let fb_high_ps_m$m = 1e12*(t_fbf3 - t_fb3)
  meas tran idiv2 avg i(Vdd_d2) from=$&t_fb3 to=$&t_fb4
  meas tran idivn avg i(Vdd_dn) from=$&t_fb3 to=$&t_fb4
  let i_div2_ua_m$m = -1e6*idiv2
  let i_divn_ua_m$m = -1e6*idivn
  print fb_period_clk_m$m fb_edges_m$m fb_delay_ps_m$m fb_high_ps_m$m i_div2_ua_m$m i_divn_ua_m$m
end
.endc
