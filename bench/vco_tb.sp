vco testbench: settled frequency, drift and supply current at band codes 0, 33 and 63
.param band_code=33 range_code=1 vctrl_v=0.35
* 170 cycles of the slowest band at range 01
.param ibias=4u tstop=54n

* band and range bits from the codes
.param b5={floor(band_code/32)-2*floor(band_code/64)}
.param b4={floor(band_code/16)-2*floor(band_code/32)}
.param b3={floor(band_code/8)-2*floor(band_code/16)}
.param b2={floor(band_code/4)-2*floor(band_code/8)}
.param b1={floor(band_code/2)-2*floor(band_code/4)}
.param b0={band_code-2*floor(band_code/2)}
.param r1={floor(range_code/2)-2*floor(range_code/4)}
.param r0={range_code-2*floor(range_code/2)}

* supplies, the vco on its own source so its current can be read
Vsupply vdd_vco 0 {vdd}
Vload vdd 0 {vdd}
Vground vss 0 0

* bias stand-in, ideal 4 uA into a unit nmos diode stack
Ibias vdd nbias {ibias}
Nbias_top nbias nbias bias_mid vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nbias_bot bias_mid nbias vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0
Cbias nbias vss 1p

* control voltage and codes through source resistance
Vctrl_source vctrl_drive 0 {vctrl_v}
Rctrl vctrl_drive vctrl 1k
Vb5 b5_drive 0 {b5*vdd}
Vb4 b4_drive 0 {b4*vdd}
Vb3 b3_drive 0 {b3*vdd}
Vb2 b2_drive 0 {b2*vdd}
Vb1 b1_drive 0 {b1*vdd}
Vb0 b0_drive 0 {b0*vdd}
Vr1 r1_drive 0 {r1*vdd}
Vr0 r0_drive 0 {r0*vdd}
Rb5 b5_drive band5 100
Rb4 b4_drive band4 100
Rb3 b3_drive band3 100
Rb2 b2_drive band2 100
Rb1 b1_drive band1 100
Rb0 b0_drive band0 100
Rr1 r1_drive range1 100
Rr0 r0_drive range0 100

* enable rises at 0.3 ns with a 20 ps edge
Ven en_drive 0 pwl(0 0 0.3n 0 0.32n {vdd})
Ren en_drive en 100

Xvco vdd_vco vss vctrl band5 band4 band3 band2 band1 band0 range1 range0 en nbias out outb vco

* loads, wire plus the next stage's input
Cw_out out vss {1f*wire_scale}
Cw_outb outb vss {1f*wire_scale}
Nload_p1 load1 out vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nload_n1 load1 out vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nload_p2 load2 outb vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nload_n2 load2 outb vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}

.options method=trap
.tran 1p {tstop} 0 1p

.control
set num_threads=1
foreach code 0 33 63
  alterparam band_code=$code
  reset
  run
  let vhalf = mean(v(vdd_vco))/2

  * cycles 10 to 50 against cycles 130 to 170
  let t10 = -1
  let t50 = -1
  let t130 = -1
  let t170 = -1
  meas tran t10 when v(out)=$&vhalf rise=10
  meas tran t50 when v(out)=$&vhalf rise=50
  meas tran t130 when v(out)=$&vhalf rise=130
  meas tran t170 when v(out)=$&vhalf rise=170
  if t10 > 0 and t50 > t10 and t130 > t50 and t170 > t130
    let f_early = 40/(t50 - t10)
    let f_late = 40/(t170 - t130)
    let f_ghz = f_late/1e9
    let drift_pct = 100*(f_late - f_early)/f_early
    meas tran i_avg avg i(vsupply) from=$&t130 to=$&t170
    let i_vdd_ua = -i_avg*1e6
    echo "f_ghz_band$code = $&f_ghz"
    echo "drift_pct_band$code = $&drift_pct"
    echo "i_vdd_ua_band$code = $&i_vdd_ua"
  else
    echo "error: band $code gave no 170 cycles"
  end
end

* start-up and stopped state, from the last run
let t_start = -1
meas tran t_start when v(out)=$&vhalf cross=1 td=0.3n
let start_ps = (t_start - 0.31e-9)*1e12
echo "start_ps = $&start_ps"
meas tran out_stopped find v(out) at=0.25n
meas tran i_stop avg i(vsupply) from=0.1n to=0.28n
let i_stopped_ua = -i_stop*1e6
echo "out_stopped_v = $&out_stopped"
echo "i_stopped_ua = $&i_stopped_ua"
.endc
.end
