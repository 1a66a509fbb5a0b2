bias testbench: unit currents, start-up from en, nbias and vmid settling, supply current
.param vt_sigma=0

Vsupply vdd 0 {vdd}
Vtest_supply vdd_test 0 {vdd}

* en rises at 20 ns through a pair of inverters on the test supply
Ven en_src 0 pwl(0 0 20n 0 20.02n {vdd})
Ren en_src en_in 100
Nen_drv1_p en_mid en_in vdd_test vdd_test pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nen_drv1_n en_mid en_in 0 0 nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nen_drv2_p en en_mid vdd_test vdd_test pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Nen_drv2_n en en_mid 0 0 nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Cwire_en en 0 1f

Xbias vdd 0 en nbias vmid bias

* unit stack 0.2 V from ground
Vsense_n drain_n 0 0.2
Nunit_n1 drain_n nbias unit_n_mid 0 nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nunit_n2 unit_n_mid nbias 0 0 nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0

* gate load of the pump and ring on nbias
Cload_n nbias 0 30f

* C1 plus C2 behind the clamp, stood in by 1 kohm
Rclamp vmid vmid_load 1k
Cvmid vmid_load 0 {9.5625p*cap_scale}
.ic v(vmid_load)=0

.options method=trap
.tran 0.1n 1.52u 0 10p uic

.meas tran i_off_na avg par('-1e9*i(Vsupply)') from=5n to=19n
.meas tran i_unit_n_ua find par('-1e6*i(Vsense_n)') at=1.5u
.meas tran nbias_v find v(nbias) at=1.5u
.meas tran filter_left_uv find par('1e6*(v(xbias.nbias_raw)-v(nbias))') at=1.5u
.meas tran vmid_v find v(vmid_load) at=1.5u
.meas tran vmid_err_mv find par('1e3*(v(vmid_load)-vdd/2)') at=1.5u
.meas tran i_vdd_ua avg par('-1e6*i(Vsupply)') from=1.3u to=1.5u

.control
set num_threads=1
run

* A stalled run leaves a few points that the timing meas below would read as figures, so it stops here.
let sim_end = time[length(time)-1]
echo "sim_end = $&sim_end"
if sim_end < 1.5199e-6
  echo "bias testbench: the transient stopped at $&sim_end s"
  quit
end

* times from the en edge at the bias
let vdd_half = v(vdd)[0]/2
meas tran t_en when v(en)=$&vdd_half rise=1

let vfinal = v(vmid_load)[length(v(vmid_load))-1]
let vmid_error = abs(v(vmid_load)-vfinal)
meas tran t_vmid_last when vmid_error=0.002 cross=last
let t_vmid_settle_ns = (t_vmid_last-t_en)*1e9
print t_vmid_settle_ns

* unit current up to 90 % of its final value after en rises, since the final value moves by 1.5 times over
* the corners; a .meas param here is evaluated twice and fails the second time.
* A level not reached after en fails the meas, so no t_bias_ns is printed.
let unit_final = -i(vsense_n)[length(time)-1]
let unit_share = -i(vsense_n)/(0.9*unit_final)
meas tran t_unit_n when unit_share=1 rise=1 td=$&t_en
let t_bias_ns = (t_unit_n-t_en)*1e9
print t_bias_ns

* nbias within 1 % of its final value, as cold lock counts it
let nbias_final = v(nbias)[length(v(nbias))-1]
let nbias_error = abs(v(nbias)-nbias_final)/nbias_final
meas tran t_nbias_last when nbias_error=0.01 cross=last
let t_nbias_settle_ns = (t_nbias_last-t_en)*1e9
print t_nbias_settle_ns

* batch mode would run the transient a second time after the control block
quit
.endc
.end
