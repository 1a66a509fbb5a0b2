outbuf on a 5 GHz ring-like waveform into 10 fF
.param vt_sigma=0
.param fosc=5e9

* ring-like input, 40 ps edges through an inverter
Vsrc src 0 pulse(0 {vdd} 0 40p 40p {0.5/fosc-40p} {1/fosc})
Nsp inring src vdd_src vdd_src pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nsn inring src 0 0 nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Vdd_src vdd_src 0 {vdd}
Cw_in inring 0 {1f*wire_scale}

* enable drops at 16 ns to check the parked state
Ven en_src 0 pwl(0 {vdd} 16n {vdd} 16.02n 0)
Ren en_src en 100

Vdd_buf vdd_buf 0 {vdd}
Xbuf vdd_buf 0 inring en out outbuf
Cw_out out 0 {1f*wire_scale}
Cload out 0 10f

.csparam vdd_c={vdd}
.csparam tper_c={1/fosc}
.options method=trap
.control
set num_threads=1
tran 1p 18n 0 1p
let half = vdd_c/2
let tp = tper_c

* duty over 10 cycles after the self-bias has settled
meas tran t_start when v(out)=$&half rise=1 from=12n
let high_sum = 0
let k = 0
while k < 10
  let kk = k + 1
  meas tran tr when v(out)=$&half rise=$&kk from=12n
  meas tran tf when v(out)=$&half fall=1 from=$&tr
  let high_sum = high_sum + (tf - tr)
  let k = k + 1
end
meas tran t_end when v(out)=$&half rise=11 from=12n
let duty_pct = 100*high_sum/(t_end - t_start)

* input duty over the same span, for reference
meas tran ti0 when v(inring)=$&half rise=1 from=12n
meas tran ti1 when v(inring)=$&half fall=1 from=$&ti0
meas tran ti2 when v(inring)=$&half rise=1 from=$&ti1
let duty_in_pct = 100*(ti1 - ti0)/(ti2 - ti0)
let period_ps = 1e12*(t_end - t_start)/10

* first-stage edge rate and supply current
let dy = abs(deriv(v(xbuf.y)))
meas tran slew_y max dy from=12n to=14n
let slew_y_mv_ps = slew_y*1e-9
meas tran iavg avg i(Vdd_buf) from=$&t_start to=$&t_end
let i_vdd_ua = -1e6*iavg
meas tran ioff avg i(Vdd_buf) from=17.5n to=18n
let i_off_ua = -1e6*ioff
meas tran out_off avg v(out) from=17.5n to=18n
let out_off_mv = 1e3*out_off
print duty_pct duty_in_pct period_ps slew_y_mv_ps i_vdd_ua i_off_ua out_off_mv
echo analysis_done = 1
.endc
