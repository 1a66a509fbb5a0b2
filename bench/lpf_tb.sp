lpf testbench: clamp settling, hold switch on-resistance, standby leakage into C1
.param vt_sigma=0

Vsupply vdd 0 {vdd}
Vmidsrc vmid_src 0 {vdd/2}
Rmid vmid_src vmid 200

* control inputs, 20 ps edges through 100 ohm
Vclamp clamp_src 0 pwl(0 0 10n 0 10.02n {vdd} 400n {vdd} 400.02n 0)
Rclamp clamp_src clamp 100
Vhold hold_src 0 pwl(0 0 800n 0 800.02n {vdd})
Rhold hold_src hold 100

* pump stand-in: 10 uA for 100 ns with the switch closed, then 20 mV of charge after hold
Ipump 0 vctrl pwl(0 0 500n 0 501n 10u 600n 10u 601n 0 1000n 0 1001n 1u 1011n 1u 1012n 0)

Xlpf vdd 0 vctrl vmid hold clamp lpf

.ic v(vctrl)=0 v(xlpf.c1top)=0 v(xlpf.c1bot)=0
.options method=trap
.tran 0.2n 21.2u 0 2n uic

* clamp settling from 0 V
.meas tran t_clamp_settle_ns when v(xlpf.c1top)=par('vdd/2-2m') rise=1
.meas tran t_clamp_ns param='(t_clamp_settle_ns-10.02n)*1e9'

* switch on-resistance while the pump charges C1
.meas tran v_bot_on find v(xlpf.c1bot) at=590n
.meas tran v_r_on find par('v(vctrl)-v(xlpf.c1top)') at=590n
.meas tran ron_ohm param='v_bot_on*11e3*res_scale/v_r_on'
.meas tran ron_pct param='100*v_bot_on/v_r_on'

* standby: droop of C1 over 20 us after the plates are moved 20 mV
.meas tran vc1_start find par('v(xlpf.c1top)-v(xlpf.c1bot)') at=1.2u
.meas tran vc1_end find par('v(xlpf.c1top)-v(xlpf.c1bot)') at=21.2u
.meas tran v_plate_mv find par('1e3*v(xlpf.c1bot)') at=1.2u
.meas tran droop_mv param='1e3*(vc1_start-vc1_end)'
.meas tran i_leak_c1_na param='1e9*abs(vc1_start-vc1_end)*9p*cap_scale/20u'

.control
set num_threads=1
run
.endc
.end
