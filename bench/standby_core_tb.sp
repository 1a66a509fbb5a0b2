standby testbench: supply current of the whole core with the controls as pll_ctrl drives them in standby
.param vt_sigma=0
.param vctrl_held=0.35

* the core alone on vdd; the reference drivers and the control sources have their own supply
* The supplies ramp up over 20 ns, because faster starts stalled at ss -40 C (0 and 2 ns) and tt (2 ns).
Vsupply vdd 0 pwl(0 0 20n {vdd})
Vbench vbench 0 pwl(0 0 20n {vdd})

* the reference keeps running in standby, because pll_ctrl runs on it
Vref ref_src 0 pulse(0 {vdd} 25n 15p 15p 1.985n 4n)
Rref ref_src ref_a 100
Cref_a ref_a 0 1f
Nref1p ref_b ref_a vbench vbench pmos_lvt l=20n nfin=2
Nref1n ref_b ref_a 0 0 nmos_lvt l=20n nfin=2
Nref2p ref ref_b vbench vbench pmos_lvt l=20n nfin=4
Nref2n ref ref_b 0 0 nmos_lvt l=20n nfin=4
Cref_b ref_b 0 1f

* standby controls: osc_en, cp_en, buf_en, clamp and div_rst_n low, hold and pfd_rst high, bias on
Vlow low 0 0
Vhigh high vbench 0
Rosc_en low osc_en 100
Rcp_en low cp_en 100
Rbuf_en low buf_en 100
Rclamp low clamp 100
Rdiv_rst_n low div_rst_n 100
Rhold high hold 100
Rpfd_rst high pfd_rst 100
Rbias_en high bias_en 100

* codes as a locked loop at 5 GHz leaves them (range 01, band 32, pump code 8, N = 20)
Rband5 high band5 100
Rband4 low band4 100
Rband3 low band3 100
Rband2 low band2 100
Rband1 low band1 100
Rband0 low band0 100
Rrange1 low range1 100
Rrange0 high range0 100
Ricp3 high icp3 100
Ricp2 low icp2 100
Ricp1 low icp1 100
Ricp0 low icp0 100
Rm3 high m3 100
Rm2 low m2 100
Rm1 low m1 100
Rm0 high m0 100

Xpll vdd 0 ref clk_out fb early late band5 band4 band3 band2 band1 band0 range1 range0 icp3 icp2 icp1 icp0
+ m3 m2 m1 m0 bias_en cp_en clamp hold osc_en div_rst_n pfd_rst buf_en vctrl pll
Cload clk_out 0 10f

* the ring, the bias and the buffer alone, each on a supply of its own and in the same standby state;
* the ring's vctrl is a source at the held level and its nbias comes from the bias alone
Vsupply_ring vdd_ring 0 pwl(0 0 20n {vdd})
Vsupply_bias vdd_bias 0 pwl(0 0 20n {vdd})
Vsupply_buffer vdd_buffer 0 pwl(0 0 20n {vdd})
Vvctrl_alone vctrl_alone 0 {vctrl_held}
Xbias_alone vdd_bias 0 high low nbias_alone vmid_alone bias
Xvco_alone vdd_ring 0 vctrl_alone band5 band4 band3 band2 band1 band0 range1 range0 low nbias_alone
+ osc_alone oscb_alone vco
Xbuf_alone vdd_buffer 0 oscb_alone low clk_alone outbuf
Cload_alone clk_alone 0 10f

* C1 is isolated by the hold switch and held only by off devices, and the whole core has no operating
* point at ss -40 C without a shunt on every node. The run therefore starts from 0 V with vctrl and C1
* at their held levels, and the core comes up into standby (the bias settles within 230 ns).
.ic v(vctrl)={vctrl_held} v(xpll.xlpf.c1top)={vctrl_held} v(xpll.xlpf.c1bot)=0

* nothing oscillates here, so gear
.options method=gear chgtol=1e-16
.tran 1p 1.2u 0 20p uic

.meas tran i_standby_ua avg par('-1e6*i(Vsupply)') from=1u to=1.2u
.meas tran p_standby_uw avg par('-1e6*vdd*i(Vsupply)') from=1u to=1.2u
.meas tran i_ring_ua avg par('-1e6*i(Vsupply_ring)') from=1u to=1.2u
.meas tran i_bias_ua avg par('-1e6*i(Vsupply_bias)') from=1u to=1.2u
.meas tran i_buffer_ua avg par('-1e6*i(Vsupply_buffer)') from=1u to=1.2u
.meas tran vctrl_1u_v find v(vctrl) at=1u
.meas tran vctrl_v find v(vctrl) at=1.2u
.meas tran vp_v find v(xpll.xvco.vp) at=1.2u
.meas tran vn_v find v(xpll.xvco.vn) at=1.2u
.meas tran vmid_v find v(xpll.vmid) at=1.2u
.meas tran nbias_v find v(xpll.nbias) at=1.2u

.control
set num_threads=1
run
let sim_end = time[length(time)-1]
print sim_end
* the analysis has run, so leave before batch mode runs it again
quit
.endc
.end
