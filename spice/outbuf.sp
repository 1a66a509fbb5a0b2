* AC-coupled self-biased output buffer
* junction area and perimeter of one fin, 7 nm by the 34 nm between 20 nm gates on the 54 nm pitch
.param fin_area=238e-18 fin_perimeter=82e-9

.subckt outbuf vdd vss in en out

* coupling and self-bias
* series resistor, spreads each oscb edge at xin over about 20 ps
* Coupled straight onto this small gate node, the first rises of a ring starting from rest would lift xin
* above vdd within one time step, where Newton fails.
Rs in coupled {20k*res_scale}
Cc coupled xin {20f*cap_scale}
* Rf in two halves with the park's switch between them, where the antiphase swings of xin and y cancel.
* A switch at xin would rectify xin's swing and move the duty.
Rf_xin xin feedback_xin {50k*res_scale}
Rf_y feedback_y y {50k*res_scale}

* self-biased inverter, footer cuts its crowbar current when en is low
Nb1p y xin vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} delvtrand={vt_sigma*agauss(0,1,1)}
Nb1n y xin foot vss nmos_lvt l=20n nfin=3 asej=0 adej={3*fin_area} psej=0 pdej={3*fin_perimeter} delvtrand={vt_sigma*agauss(0,1,1)}
* footer twice the width so it shifts the trip point little
Nb1e foot en vss vss nmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} delvtrand={vt_sigma*agauss(0,1,1)}
* The park holds y at vdd and xin at vss while en is low, with Rf opened between them. The stopped ring
* leaves oscb low, so its first rise lifts xin from vss into the rails. Parked at vdd, xin would be lifted
* above vdd, and the output would wait for it to come back through Rf.
Npark_y y en vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nen_b_p en_b en vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nen_b_n en_b en vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Npark_xin xin en_b vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nfeedback_n feedback_xin en feedback_y vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nfeedback_p feedback_xin en_b feedback_y vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}

* chain, an odd count so out is low while y is parked high
* The ring's waveform reaches us at 46 to 47.5 % duty with edges of 5 to 8 ps, and against such edges the
* self-bias moves the crossings by only a fraction of a picosecond. The chain makes up the rest by letting
* out fall late.
* narrow nmos, so c2 falls late and out with it
Nb2p c2 y vdd vdd pmos_lvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_perimeter} pdej={5*fin_perimeter} delvtrand={vt_sigma*agauss(0,1,1)}
Nb2n c2 y vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={vt_sigma*agauss(0,1,1)}
* four nmos fins short, so c3 falls late and out rises late
* The series resistor's slower edges at xin raise the duty by up to a point at ss 125 C. The short nmos
* takes it back there about three times as much as at ff -40 C, where the duty is lowest.
* The junction terms raise the duty by about a point, and the fourth fin short takes it back.
Nb3p c3 c2 vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} delvtrand={vt_sigma*agauss(0,1,1)}
Nb3n c3 c2 vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} delvtrand={vt_sigma*agauss(0,1,1)}
* wide into the 10 fF load, since its mismatch moves the duty most when its edges are slow
Nb4p out c3 vdd vdd pmos_lvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter} delvtrand={vt_sigma*agauss(0,1,1)}
Nb4n out c3 vss vss nmos_lvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perimeter} pdej={20*fin_perimeter} delvtrand={vt_sigma*agauss(0,1,1)}

* local wires
Cw_coupled coupled vss {0.15f*wire_scale}
Cw_xin xin vss {0.15f*wire_scale}
Cw_y y vss {0.15f*wire_scale}
Cw_foot foot vss {0.15f*wire_scale}
Cw_en_b en_b vss {0.15f*wire_scale}
Cw_feedback_xin feedback_xin vss {0.15f*wire_scale}
Cw_feedback_y feedback_y vss {0.15f*wire_scale}
Cw_c2 c2 vss {0.15f*wire_scale}
Cw_c3 c3 vss {0.15f*wire_scale}
.ends outbuf
