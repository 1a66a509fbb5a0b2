pll_ctrl co-simulation smoke test through d_cosim

* pll_ctrl_cosim.so is found through the library search path, so run this deck with
* LD_LIBRARY_PATH set to the folder that holds it (build/cosim after make cosim).
.model ctrl d_cosim simulation="pll_ctrl_cosim.so" delay=5p

.param tref=4n

* reference and reset
Vref ref_src 0 PULSE(0 {vdd} 1n 20p 20p {tref/2-20p} {tref})
Rref ref_src ref_clk 100
Cref ref_clk 0 1f
Vrst rst_src 0 PWL(0 0 15n 0 15.02n {vdd})
Rrst rst_src rst_n 100
Crst rst_n 0 1f

* standby from 3.6 us to 4.4 us
Vsleep sleep_src 0 PWL(0 0 3600n 0 3600.02n {vdd} 4400n {vdd} 4400.02n 0)
Rsleep sleep_src sleep 100
Csleep sleep 0 1f

* pfd flags held clean
Vearly early 0 0
Vlate late 0 0

* Register writes, one a reference cycle, data changing on the falling edge:
* NDIV 12, NDIV 10, BAND 0x1f, BAND 0x60 (range 01, band 32), CTRL 0x05 (enable, manual).
.param tw0=19n
Vwe we_src 0 PWL(0 0 {tw0} 0 {tw0+20p} {vdd} {tw0+5*tref} {vdd} {tw0+5*tref+20p} 0)
Va0 a0_src 0 PWL(0 0 {tw0} 0 {tw0+20p} {vdd} {tw0+4*tref} {vdd} {tw0+4*tref+20p} 0)
Va1 a1_src 0 PWL(0 0 {tw0+2*tref} 0 {tw0+2*tref+20p} {vdd} {tw0+4*tref} {vdd} {tw0+4*tref+20p} 0)
Vd0 d0_src 0 PWL(0 0 {tw0+2*tref} 0 {tw0+2*tref+20p} {vdd} {tw0+3*tref} {vdd} {tw0+3*tref+20p} 0
+ {tw0+4*tref} 0 {tw0+4*tref+20p} {vdd})
Vd1 d1_src 0 PWL(0 0 {tw0+tref} 0 {tw0+tref+20p} {vdd} {tw0+3*tref} {vdd} {tw0+3*tref+20p} 0)
Vd2 d2_src 0 PWL(0 0 {tw0} 0 {tw0+20p} {vdd} {tw0+tref} {vdd} {tw0+tref+20p} 0
+ {tw0+2*tref} 0 {tw0+2*tref+20p} {vdd} {tw0+3*tref} {vdd} {tw0+3*tref+20p} 0
+ {tw0+4*tref} 0 {tw0+4*tref+20p} {vdd})
Vd3 d3_src 0 PWL(0 0 {tw0} 0 {tw0+20p} {vdd} {tw0+3*tref} {vdd} {tw0+3*tref+20p} 0)
Vd4 d4_src 0 PWL(0 0 {tw0+2*tref} 0 {tw0+2*tref+20p} {vdd} {tw0+3*tref} {vdd} {tw0+3*tref+20p} 0)
Vd5 d5_src 0 PWL(0 0 {tw0+3*tref} 0 {tw0+3*tref+20p} {vdd} {tw0+4*tref} {vdd} {tw0+4*tref+20p} 0)
Vd6 d6_src 0 PWL(0 0 {tw0+3*tref} 0 {tw0+3*tref+20p} {vdd} {tw0+4*tref} {vdd} {tw0+4*tref+20p} 0)
Rwe we_src reg_we 100
Ra0 a0_src reg_a0 100
Ra1 a1_src reg_a1 100
Rd0 d0_src reg_d0 100
Rd1 d1_src reg_d1 100
Rd2 d2_src reg_d2 100
Rd3 d3_src reg_d3 100
Rd4 d4_src reg_d4 100
Rd5 d5_src reg_d5 100
Rd6 d6_src reg_d6 100
Vzero zero 0 0

* into the digital domain
.model to_digital adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
Abridge_in [ref_clk rst_n sleep early late reg_we reg_a0 reg_a1 reg_d0 reg_d1 reg_d2 reg_d3 reg_d4 reg_d5 reg_d6 zero]
+ [ref_d rst_d sleep_d early_d late_d we_d a0_d a1_d d0_d d1_d d2_d d3_d d4_d d5_d d6_d zero_d] to_digital

* divider stand-in: fb_clk is the reference 100 ps late, gated by div_rst_n
.model fb_delay d_buffer(rise_delay=100p fall_delay=100p)
.model fb_gate d_and(rise_delay=1p fall_delay=1p)
Afb_delay ref_d ref_late fb_delay
Afb_gate [ref_late div_rst_n_d] fb_d fb_gate

* vlnggen maps each vector MSB first: the first node of a list is in_bits[17] (reg_wdata[7])
* or out_bits[25] (cal_fail), the last is in_bits[0] (ref_clk) or out_bits[0] (band[0]).
Actrl [zero_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d zero_d a1_d a0_d we_d late_d early_d sleep_d rst_d fb_d ref_d]
+ [cal_fail_d lol_d lock_d buf_en_d pfd_rst_d div_rst_n_d osc_en_d hold_d clamp_d cp_en_d
+ ndiv3_d ndiv2_d ndiv1_d ndiv0_d icp3_d icp2_d icp1_d icp0_d range1_d range0_d
+ band5_d band4_d band3_d band2_d band1_d band0_d] ctrl

* back to analog, each into the next stage's gate load
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)
Abridge_out [cal_fail_d lol_d lock_d buf_en_d pfd_rst_d div_rst_n_d osc_en_d hold_d clamp_d cp_en_d
+ ndiv3_d ndiv2_d ndiv1_d ndiv0_d icp3_d icp2_d icp1_d icp0_d range1_d range0_d
+ band5_d band4_d band3_d band2_d band1_d band0_d]
+ [cal_fail lol lock buf_en pfd_rst div_rst_n osc_en hold clamp cp_en
+ ndiv3 ndiv2 ndiv1 ndiv0 icp3 icp2 icp1 icp0 range1 range0
+ band5 band4 band3 band2 band1 band0] to_analog
Cl_cp_en cp_en 0 1f
Cl_pfd_rst pfd_rst 0 1f
Cl_div_rst_n div_rst_n 0 1f
Cl_osc_en osc_en 0 1f
Cl_hold hold 0 1f
Cl_buf_en buf_en 0 1f
Cl_lock lock 0 1f
Cl_lol lol 0 1f
* codes read back as numbers
Bband band_code 0 V=(32*v(band5)+16*v(band4)+8*v(band3)+4*v(band2)+2*v(band1)+v(band0))/{vdd}
Brange range_code 0 V=(2*v(range1)+v(range0))/{vdd}
Bicp icp_code 0 V=(8*v(icp3)+4*v(icp2)+2*v(icp1)+v(icp0))/{vdd}
Bndiv ndiv_code 0 V=(8*v(ndiv3)+4*v(ndiv2)+2*v(ndiv1)+v(ndiv0))/{vdd}

Abridge_fb [fb_d] [fb_clk] to_analog
Cl_fb fb_clk 0 1f

.csparam half={vdd/2}
.options method=trap
.tran 5p 5u 0 20p

.control
set num_threads=1
run

* A failed meas leaves its vector alone, so every result starts out of range
foreach name t_osc_en t_div_rst_n t_pfd_rst t_cp_en t_lock t_sleep_cp_en t_sleep_lock t_sleep_hold t_sleep_osc_en t_wake_osc_en t_wake_div_rst_n t_wake_cp_en t_wake_pfd_rst t_relock ndiv_first icp_first band_first range_first ndiv_run icp_run band_run range_run lol_max
  let $name = -1
end

* times of the start-up sequence
meas tran t_osc_en when v(osc_en)=$&half rise=1
meas tran t_div_rst_n when v(div_rst_n)=$&half rise=1
meas tran t_pfd_rst when v(pfd_rst)=$&half fall=1
meas tran t_cp_en when v(cp_en)=$&half rise=1
meas tran t_lock when v(lock)=$&half rise=1

* standby and wake
meas tran t_sleep_cp_en when v(cp_en)=$&half fall=1
meas tran t_sleep_lock when v(lock)=$&half fall=1
meas tran t_sleep_hold when v(hold)=$&half rise=1
meas tran t_sleep_osc_en when v(osc_en)=$&half fall=1
meas tran t_wake_osc_en when v(osc_en)=$&half rise=2
meas tran t_wake_div_rst_n when v(div_rst_n)=$&half rise=2
meas tran t_wake_cp_en when v(cp_en)=$&half rise=2
meas tran t_wake_pfd_rst when v(pfd_rst)=$&half fall=2
meas tran t_relock when v(lock)=$&half rise=2

* codes after the first NDIV write, after the first BAND write and in the run
meas tran ndiv_first find v(ndiv_code) at=24n
meas tran icp_first find v(icp_code) at=24n
meas tran band_first find v(band_code) at=32n
meas tran range_first find v(range_code) at=32n
meas tran ndiv_run find v(ndiv_code) at=1u
meas tran icp_run find v(icp_code) at=1u
meas tran band_run find v(band_code) at=1u
meas tran range_run find v(range_code) at=1u
meas tran lol_max max v(lol)

* offsets from the reference edges, which rise at 1 ns + k x 4 ns (mid-swing 10 ps later)
let tref = 4e-9
let t_edge = 1.01e-9
let div_rst_n_after_rise_ps = 1e12*(t_div_rst_n - t_edge - tref*floor((t_div_rst_n - t_edge)/tref))
let pfd_after_fall_ps = 1e12*(t_pfd_rst - t_edge - tref/2 - tref*floor((t_pfd_rst - t_edge - tref/2)/tref))
let div_rst_n_cycles_after_osc_en = (t_div_rst_n - t_osc_en)/tref
let pfd_cycles_after_div_rst_n = (t_pfd_rst - t_div_rst_n)/tref
let lock_cycles_after_pfd = (t_lock - t_pfd_rst)/tref
let relock_cycles_after_pfd = (t_relock - t_wake_pfd_rst)/tref
echo "div_rst_n_after_rise_ps = $&div_rst_n_after_rise_ps"
echo "pfd_after_fall_ps = $&pfd_after_fall_ps"
echo "div_rst_n_cycles_after_osc_en = $&div_rst_n_cycles_after_osc_en"
echo "pfd_cycles_after_div_rst_n = $&pfd_cycles_after_div_rst_n"
echo "lock_cycles_after_pfd = $&lock_cycles_after_pfd"
echo "relock_cycles_after_pfd = $&relock_cycles_after_pfd"

* pass only if every event came in its place
let pass = t_osc_en gt 0 and t_sleep_cp_en gt 0 and t_wake_osc_en gt 0 and lol_max gt -0.5 and lol_max lt 0.1
* the pump is biased with the ring, 8 cycles before the divider's release
let pass = pass and div_rst_n_after_rise_ps lt 50 and pfd_after_fall_ps lt 50 and abs(t_cp_en - t_osc_en) lt 1e-12
let pass = pass and abs(div_rst_n_cycles_after_osc_en - 8) lt 0.05 and abs(pfd_cycles_after_div_rst_n - 0.5) lt 0.05
let pass = pass and abs(lock_cycles_after_pfd - 63.5) lt 0.05 and abs(relock_cycles_after_pfd - 15.5) lt 0.05
let pass = pass and abs(t_sleep_lock - t_sleep_cp_en) lt 1e-12 and abs(t_sleep_hold - t_sleep_cp_en) lt 1e-12
let pass = pass and abs(t_sleep_osc_en - t_sleep_cp_en - tref) lt 20e-12
let pass = pass and abs(t_wake_div_rst_n - t_wake_osc_en - 8*tref) lt 20e-12 and abs(t_wake_cp_en - t_wake_osc_en) lt 1e-12
let pass = pass and abs(t_wake_pfd_rst - t_wake_div_rst_n - tref/2) lt 20e-12
let pass = pass and abs(ndiv_first - 12) lt 0.01 and abs(icp_first - 10) lt 0.01 and abs(band_first - 31) lt 0.01 and abs(range_first) lt 0.01
let pass = pass and abs(ndiv_run - 10) lt 0.01 and abs(icp_run - 8) lt 0.01 and abs(band_run - 32) lt 0.01 and abs(range_run - 1) lt 0.01
echo "smoke_pass = $&pass"
.endc

.end
