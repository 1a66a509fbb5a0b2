cp top bench: code 15 at range 11, reference ratio and sink headroom
.param vt_sigma=0
.options method=trap rshunt=1e13
.param vmid={vdd/2}

* supplies and stand-in bias diode, 4 uA (taken off the pump power)
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Inref vdd nbias 4u
Nnb1 nbias nbias nbm 0 nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nnb2 nbm nbias 0 0 nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0

* control voltage held by a source, its current is the pump output
Vvc vctrl 0 {vmid}

* codes
Vicp3 icp3 0 {vdd}
Vicp2 icp2 0 {vdd}
Vicp1 icp1 0 {vdd}
Vicp0 icp0 0 {vdd}
Vr1 range1 0 {vdd}
Vr0 range0 0 {vdd}
Ven en 0 {vdd}

* pulse pattern: lone up and down pulses of 500 ps alternate, then three aligned 100 ps pairs
Vsu su 0 pwl(0 0 4n 0 4.02n {vdd} 4.5n {vdd} 4.52n 0 12n 0 12.02n {vdd} 12.5n {vdd} 12.52n 0
+ 20n 0 20.02n {vdd} 20.5n {vdd} 20.52n 0 28n 0 28.02n {vdd} 28.1n {vdd} 28.12n 0
+ 32n 0 32.02n {vdd} 32.1n {vdd} 32.12n 0 36n 0 36.02n {vdd} 36.1n {vdd} 36.12n 0)
Vsub sub 0 pwl(0 {vdd} 4n {vdd} 4.02n 0 4.5n 0 4.52n {vdd} 12n {vdd} 12.02n 0 12.5n 0 12.52n {vdd}
+ 20n {vdd} 20.02n 0 20.5n 0 20.52n {vdd} 28n {vdd} 28.02n 0 28.1n 0 28.12n {vdd}
+ 32n {vdd} 32.02n 0 32.1n 0 32.12n {vdd} 36n {vdd} 36.02n 0 36.1n 0 36.12n {vdd})
Vsd sd 0 pwl(0 0 8n 0 8.02n {vdd} 8.5n {vdd} 8.52n 0 16n 0 16.02n {vdd} 16.5n {vdd} 16.52n 0
+ 24n 0 24.02n {vdd} 24.5n {vdd} 24.52n 0 28n 0 28.02n {vdd} 28.1n {vdd} 28.12n 0
+ 32n 0 32.02n {vdd} 32.1n {vdd} 32.12n 0 36n 0 36.02n {vdd} 36.1n {vdd} 36.12n 0)
Vsdb sdb 0 pwl(0 {vdd} 8n {vdd} 8.02n 0 8.5n 0 8.52n {vdd} 16n {vdd} 16.02n 0 16.5n 0 16.52n {vdd}
+ 24n {vdd} 24.02n 0 24.5n 0 24.52n {vdd} 28n {vdd} 28.02n 0 28.1n 0 28.12n {vdd}
+ 32n {vdd} 32.02n 0 32.1n 0 32.12n {vdd} 36n {vdd} 36.02n 0 36.1n 0 36.12n {vdd})

* each control through 100 ohm and an inverter pair, like the detector outputs
.subckt drive in out vdd
Nip1 mid in vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Nin1 mid in 0 0 nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}
Nip2 out mid vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Nin2 out mid 0 0 nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}
.ends drive
Rsu su sua 100
Rsub sub suba 100
Rsd sd sda 100
Rsdb sdb sdba 100
Xdu sua up vdd drive
Xdub suba upb vdd drive
Xdd sda dn vdd drive
Xddb sdba dnb vdd drive
Cw_up up 0 {1f*wire_scale}
Cw_upb upb 0 {1f*wire_scale}
Cw_dn dn 0 {1f*wire_scale}
Cw_dnb dnb 0 {1f*wire_scale}
Cw_vctrl vctrl 0 {1f*wire_scale}

Xcp vdd vss up upb dn dnb icp3 icp2 icp1 icp0 range1 range0 en nbias vctrl cp

.control
set num_threads=1

* reference and unit copy at range 01 and range 11; values pass between plots as variables
op
set supply = $&v(vdd)
alter vr1 dc=0
op
set ref_01 = $&@n.xcp.nrsen[ids]
set unit_01 = $&@n.xcp.nnsink2[ids]
alter vr1 dc=$supply
op
set ref_11 = $&@n.xcp.nrsen[ids]
set unit_11 = $&@n.xcp.nnsink2[ids]
let ref_ratio = $ref_11 / $ref_01
let unit_ratio = $unit_11 / $unit_01
let unit_ua_01 = $unit_01 * 1e6
let unit_ua_11 = $unit_11 * 1e6
echo "ref_ratio_11 = $&ref_ratio"
echo "unit_ratio_11 = $&unit_ratio"
echo "unit_ua_01 = $&unit_ua_01"
echo "unit_ua_11 = $&unit_ua_11"

* code 15 at range 11, sink nodes sampled late in the lone dn pulse
foreach point 1 2 3
  op
  let supply = v(vdd)
  let vc = supply/2
  set name = mid
  if $point = 1
    let vc = 0.2
    set name = low
  end
  if $point = 3
    let vc = supply-0.2
    set name = high
  end
  alter vvc dc=$&vc
  set vc_v = $&vc
  tran 2p 25n
  meas tran q_up integ i(vvc) from=19.95n to=20.9n
  meas tran q_dn integ i(vvc) from=23.95n to=24.9n
  meas tran nsum_dn avg v(xcp.nsum) from=24.3n to=24.45n
  meas tran sk3_dn avg v(xcp.sk3) from=24.3n to=24.45n
  meas tran nsink_dn avg v(xcp.nsink) from=24.3n to=24.45n
  let i_up = q_up/500p*1e6
  let i_dn = -q_dn/500p*1e6
  let dn_drop = $vc_v - nsum_dn
  let code_drop = nsum_dn-sk3_dn
  echo "i_up_ua_$name = $&i_up"
  echo "i_dn_ua_$name = $&i_dn"
  echo "nsum_v_$name = $&nsum_dn"
  echo "sk3_v_$name = $&sk3_dn"
  echo "nsink_v_$name = $&nsink_dn"
  echo "dn_drop_v_$name = $&dn_drop"
  echo "code3_drop_v_$name = $&code_drop"
end

* code 8 at range 11 for the ratio that the other codes see
op
set supply = $&v(vdd)
let vc = v(vdd)/2
alter vicp2 dc=0
alter vicp1 dc=0
alter vicp0 dc=0
alter vvc dc=$&vc
tran 2p 25n
meas tran q_up integ i(vvc) from=19.95n to=20.9n
meas tran q_dn integ i(vvc) from=23.95n to=24.9n
let i_up = q_up/500p*1e6
let i_dn = -q_dn/500p*1e6
echo "i_up_ua_c8_mid = $&i_up"
echo "i_dn_ua_c8_mid = $&i_dn"
.endc
.end
