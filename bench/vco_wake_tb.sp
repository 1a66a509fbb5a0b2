ring wake testbench: frequency after a wake from a long and a short standby against the running ring
.param vt_sigma=0
.param band_code=33 range_code=1 vctrl_v=0.35
* en_start is the level of en in the operating point; nbias_forced and force_ohm hold nbias for the
* reference run
.param en_start=0 nbias_forced=0.3 force_ohm=1e15
* div_ohm and park_ohm park the divide-by-2's clock for the operating point with en high, which has no
* solution at ss -40 C while the ring sits at its mid-rail balance
.param div_ohm=1 park_ohm=1e15
* short standby: en falls at t_sleep and rises again at t_wake
.param t_sleep=60n t_wake=360n tstop=380n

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
Xbias vdd 0 vdd vdd nbias vmid bias
Xcp vdd 0 0 vdd 0 vdd icp3 icp2 icp1 icp0 range1 range0 vdd nbias vctrl cp
Vicp3 icp3 0 {vdd}
Vicp2 icp2 0 0
Vicp1 icp1 0 0
Vicp0 icp0 0 0
Vforce nbias_force 0 {nbias_forced}
Rforce nbias_force nbias {force_ohm}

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

* wake at 1 ns, standby from t_sleep to t_wake, 20 ps edges through 100 ohm
Ven en_src 0 pwl(0 {en_start*vdd} 1n {en_start*vdd} 1.02n {vdd} {t_sleep} {vdd} {t_sleep+20p} 0
+ {t_wake} 0 {t_wake+20p} {vdd})
Ren en_src en 100

Xvco vdd 0 vctrl band5 band4 band3 band2 band1 band0 range1 range0 en nbias osc oscb vco

* next stages and pll.sp's wire loads
Rdiv_clock osc div_clock {div_ohm}
Rdiv_park div_clock 0 {park_ohm}
Xdiv2 vdd 0 div_clock vdd half halfb div2
Xbuf vdd 0 oscb vdd clk_out outbuf
Cload clk_out 0 10f
Cw_nbias nbias 0 {1f*wire_scale}
Cw_vmid vmid 0 {1f*wire_scale}
Cw_vctrl vctrl 0 {1f*wire_scale}
Cw_osc osc 0 {1f*wire_scale}
Cw_oscb oscb 0 {1f*wire_scale}
Cw_half half 0 {1f*wire_scale}
Cw_halfb halfb 0 {1f*wire_scale}

* the loop's block runs' step, shunt and step control
.options method=trap rshunt=1e10 chgtol=1e-16
.tran 1p {tstop} 0 4p

.csparam vdd_c={vdd}
.csparam t_wake_c={t_wake}

.control
set num_threads=1
let vhalf = vdd_c/2
set vhalf = "$&vhalf"
set t_wake_s = "$&t_wake_c"
foreach code 0 33 63
  alterparam band_code=$code

  * running level of nbias: operating point with en high
  alterparam en_start=1
  alterparam div_ohm=1e15
  alterparam park_ohm=1
  reset
  op
  let nbias_running = v(nbias)
  set nbias_running = "$&nbias_running"
  alterparam en_start=0
  alterparam div_ohm=1
  alterparam park_ohm=1e15
  reset
  op
  let standby_offset_uv = 1e6*(v(nbias) - $nbias_running)
  echo "nbias_standby_offset_uv_band$code = $&standby_offset_uv"

  * reference: nbias held at its running level, so no wake charge reaches it
  alterparam nbias_forced = $nbias_running
  alterparam force_ohm = 1
  reset
  tran 1p 20n 0 4p
  meas tran t10 when v(osc)=$vhalf rise=10 td=1n
  meas tran t50 when v(osc)=$vhalf rise=50 td=1n
  let f_running = 40/(t50 - t10)
  set f_running = "$&f_running"

  * wake from a long standby (the operating point with en low), then from a short one
  alterparam force_ohm = 1e15
  reset
  run
  let sim_end = time[length(time)-1]
  meas tran t10 when v(osc)=$vhalf rise=10 td=1n
  meas tran t50 when v(osc)=$vhalf rise=50 td=1n
  meas tran t130 when v(osc)=$vhalf rise=130 td=1n
  meas tran t170 when v(osc)=$vhalf rise=170 td=1n
  meas tran tw10 when v(osc)=$vhalf rise=10 td=$t_wake_s
  meas tran tw50 when v(osc)=$vhalf rise=50 td=$t_wake_s
  let f_long = 40/(t50 - t10)
  let f_late = 40/(t170 - t130)
  let f_short = 40/(tw50 - tw10)
  let f_ghz = $f_running/1e9
  let long_pct = 100*(f_long - $f_running)/$f_running
  let drift_pct = 100*(f_late - f_long)/f_long
  let short_pct = 100*(f_short - f_late)/f_late
  meas tran i_run avg i(vdd) from=t130 to=t170
  meas tran i_stop avg i(vdd) from=200n to=300n
  let i_run_ua = -1e6*i_run
  let i_stop_ua = -1e6*i_stop
  echo "f_running_ghz_band$code = $&f_ghz"
  echo "long_wake_pct_band$code = $&long_pct"
  echo "drift_pct_band$code = $&drift_pct"
  echo "short_wake_pct_band$code = $&short_pct"
  echo "i_run_ua_band$code = $&i_run_ua"
  echo "i_standby_ua_band$code = $&i_stop_ua"
  echo "sim_end_band$code = $&sim_end"
end
* every run is done, so leave before batch mode runs the .tran line again
quit
.endc
.end
