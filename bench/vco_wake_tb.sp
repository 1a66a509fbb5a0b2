ring wake testbench: nbias kick and frequency after a wake from the cut state, at every range
.param vt_sigma=0
.param band_code=33 range_code=1 vctrl_v=0.35
* range 00 at band 33 runs near 3.1 GHz with the fixed load, so rise 80 needs about 27 ns
.param tstop=30n

.param b5={floor(band_code/32)-2*floor(band_code/64)}
.param b4={floor(band_code/16)-2*floor(band_code/32)}
.param b3={floor(band_code/8)-2*floor(band_code/16)}
.param b2={floor(band_code/4)-2*floor(band_code/8)}
.param b1={floor(band_code/2)-2*floor(band_code/4)}
.param b0={band_code-2*floor(band_code/2)}
.param r1={floor(range_code/2)-2*floor(range_code/4)}
.param r0={range_code-2*floor(range_code/2)}

Vdd vdd 0 {vdd}

* the real bias with its filter, and the idle pump on nbias as in the loop before the first compare
Xbias vdd 0 vdd nbias vmid bias
Xcp vdd 0 0 vdd 0 vdd icp3 icp2 icp1 icp0 range1 range0 vdd nbias vctrl cp
Vicp3 icp3 0 {vdd}
Vicp2 icp2 0 0
Vicp1 icp1 0 0
Vicp0 icp0 0 0

Vctrl_source vctrl_drive 0 {vctrl_v}
Rctrl vctrl_drive vctrl 1k
Vb5 band5 0 {b5*vdd}
Vb4 band4 0 {b4*vdd}
Vb3 band3 0 {b3*vdd}
Vb2 band2 0 {b2*vdd}
Vb1 band1 0 {b1*vdd}
Vb0 band0 0 {b0*vdd}
Vr1 range1 0 {r1*vdd}
Vr0 range0 0 {r0*vdd}

* wake from a long standby: the operating point with en low, en rising at 1 ns through 100 ohm
Ven en_src 0 pwl(0 0 1n 0 1.02n {vdd})
Ren en_src en 100

Xvco vdd 0 vctrl band5 band4 band3 band2 band1 band0 range1 range0 en nbias osc oscb vco

* next stages and pll.sp's wire loads
Xdiv2 vdd 0 osc vdd half halfb div2
Xbuf vdd 0 oscb vdd clk_out outbuf
Cload clk_out 0 10f
Cw_nbias nbias 0 {1f*wire_scale}
Cw_vmid vmid 0 {1f*wire_scale}
Cw_vctrl vctrl 0 {1f*wire_scale}
Cw_osc osc 0 {1f*wire_scale}
Cw_oscb oscb 0 {1f*wire_scale}
Cw_half half 0 {1f*wire_scale}
Cw_halfb halfb 0 {1f*wire_scale}

* the ring block runs' step and shunt
.options method=trap rshunt=1e10
.tran 1p {tstop} 0 2p

.csparam vdd_c={vdd}

.control
set num_threads=1
let vhalf = vdd_c/2
set vhalf = "$&vhalf"
foreach code 0 1 2 3
  alterparam range_code=$code
  reset
  run
  let sim_end = time[length(time)-1]
  * the block runs' count, rises 6 to 16 after en, against rises 50 to 80
  meas tran t6 when v(osc)=$vhalf rise=6 td=1n
  meas tran t16 when v(osc)=$vhalf rise=16 td=1n
  meas tran t50 when v(osc)=$vhalf rise=50 td=1n
  meas tran t80 when v(osc)=$vhalf rise=80 td=1n
  meas tran nbias_standby avg v(nbias) from=0.5n to=0.98n
  meas tran nbias_running avg v(nbias) from=t50 to=t80
  meas tran i_standby avg i(vdd) from=0.2n to=0.98n
  meas tran vp_running avg v(xvco.vp) from=t50 to=t80
  * bias turn-on: vp from 10 % to 90 % of its fall from vdd to the running level, and en to 90 %
  let vp_10 = vdd_c - 0.1*(vdd_c - vp_running)
  let vp_90 = vdd_c - 0.9*(vdd_c - vp_running)
  meas tran t_vp10 when v(xvco.vp)=$&vp_10 fall=1 td=1n
  meas tran t_vp90 when v(xvco.vp)=$&vp_90 fall=1 td=1n
  * supply surge: the largest supply current in the 3 ns after en against the running ring's
  meas tran i_wake_peak min i(vdd) from=1n to=4n
  meas tran i_running_peak min i(vdd) from=t50 to=t80
  let f_start = 10/(t16 - t6)
  let f_late = 30/(t80 - t50)
  let f_ghz = f_late/1e9
  let start_pct = 100*(f_start - f_late)/f_late
  let kick_uv = 1e6*(nbias_running - nbias_standby)
  let i_standby_ua = -1e6*i_standby
  echo "f_late_ghz_range$code = $&f_ghz"
  echo "start_pct_range$code = $&start_pct"
  echo "nbias_kick_uv_range$code = $&kick_uv"
  echo "i_standby_ua_range$code = $&i_standby_ua"
  let ramp_ps = 1e12*(t_vp90 - t_vp10)
  let bias_on_ps = 1e12*(t_vp90 - 1.01e-9)
  let surge_ua = -1e6*i_wake_peak
  let running_peak_ua = -1e6*i_running_peak
  echo "vp_ramp_ps_range$code = $&ramp_ps"
  echo "bias_on_ps_range$code = $&bias_on_ps"
  echo "surge_peak_ua_range$code = $&surge_ua"
  echo "running_peak_ua_range$code = $&running_peak_ua"
  echo "sim_end_range$code = $&sim_end"
end
* every run is done, so leave before batch mode runs the .tran line again
quit
.endc
.end
