vmid follower testbench: supply current with the follower off, and C1 precharged from 0 V once it is enabled
.param vt_sigma=0

Vsupply vdd 0 {vdd}
Vtest_supply vdd_test 0 {vdd}

* the bias runs from the start, the follower is enabled at 20 ns with the clamp, as pll_ctrl closes it
Vclamp clamp_src 0 pwl(0 0 20n 0 20.02n {vdd})
Rclamp clamp_src clamp_in 100
Nclamp_drv1_p clamp_mid clamp_in vdd_test vdd_test pmos_lvt l=20n nfin=2
Nclamp_drv1_n clamp_mid clamp_in 0 0 nmos_lvt l=20n nfin=2
Nclamp_drv2_p clamp clamp_mid vdd_test vdd_test pmos_lvt l=20n nfin=4
Nclamp_drv2_n clamp clamp_mid 0 0 nmos_lvt l=20n nfin=4
Cwire_clamp clamp 0 1f

* the bias as pll.sp wraps it, its follower enabled by the clamp
Xbias vdd 0 vdd clamp nbias vmid delayed bias_core
Cw_vmid vmid 0 {1f*wire_scale}
Cload_n nbias 0 30f

* the filter itself, hold open, C1 and vctrl at 0 V when the clamp closes
Vhold hold 0 0
Xlpf vdd 0 vctrl vmid hold clamp lpf
Cw_vctrl vctrl 0 {1f*wire_scale}
.ic v(xlpf.c1top)=0 v(vctrl)=0

.options method=trap
.tran 0.1n 520n 0 20p

.meas tran i_off_ua avg par('-1e6*i(Vsupply)') from=5n to=19n
.meas tran vmid_held_mv find par('1e3*(v(vmid)-vdd/2)') at=19n
.meas tran i_on_ua avg par('-1e6*i(Vsupply)') from=480n to=520n
.meas tran vmid_err_mv find par('1e3*(v(vmid)-vdd/2)') at=519n

.control
set num_threads=1
run
let vfinal = v(vmid)[length(v(vmid))-1]
let c1_error = abs(v(xlpf.c1top)-vfinal)
meas tran t_c1_last when c1_error=0.002 cross=last
let t_c1_settle_ns = (t_c1_last-20.02e-9)*1e9
print t_c1_settle_ns
let sim_end = time[length(time)-1]
print sim_end
* the analysis has run, so leave before batch mode runs it again
quit
.endc
.end
