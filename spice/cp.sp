* current-steering charge pump with a dump-node balancing amplifier
* junction area and perimeter of one fin, 7 nm by the 34 nm between 20 nm gates on the 54 nm pitch
.param fin_area=238e-18 fin_perimeter=82e-9

.subckt cp vdd vss up upb dn dnb icp3 icp2 icp1 icp0 range1 range0 en nbias vctrl

* range reference, 7:3:7 fins give 0.7 + 0.3 + 0.7 units of 20 uA
Nrbase1 rtop nbias rbase_m vss nmos_lvt l=20n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perimeter} pdej={7*fin_perimeter}
Nrbase2 rbase_m nbias vss vss nmos_lvt l=20n nfin=7 asej={7*fin_area} adej=0 psej={7*fin_perimeter} pdej=0
Nrlow1 rlow nbias rlow_m vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}
Nrlow2 rlow_m nbias vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej=0 psej={3*fin_perimeter} pdej=0
Nrhigh1 rhigh nbias rhigh_m vss nmos_lvt l=20n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perimeter} pdej={7*fin_perimeter}
Nrhigh2 rhigh_m nbias vss vss nmos_lvt l=20n nfin=7 asej={7*fin_area} adej=0 psej={7*fin_perimeter} pdej=0
Nrsw0 rtop range0 rlow vss nmos_lvt l=20n nfin=2 asej=0 adej={2*fin_area} psej=0 pdej={2*fin_perimeter}
Nrsw1 rtop range1 rhigh vss nmos_lvt l=20n nfin=2 asej=0 adej={2*fin_area} psej=0 pdej={2*fin_perimeter}
Nrsen pref en rtop vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}

* reference diode, 10 fins take 20 uA so 2 fins carry one unit
Npref1 pref pref pref_m vdd pmos_lvt l=20n nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_perimeter} pdej={10*fin_perimeter} delvtrand={vt_sigma*agauss(0,1,1)}
Npref2 pref_m pref vdd vdd pmos_lvt l=20n nfin=10 asej={10*fin_area} adej=0 psej={10*fin_perimeter} pdej=0 delvtrand={vt_sigma*agauss(0,1,1)}
Nprefoff pref en vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}

* unit copy into the sink diode
Nnfeed1 nsink pref nfeed_m vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={vt_sigma*agauss(0,1,1)}
Nnfeed2 nfeed_m pref vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0 delvtrand={vt_sigma*agauss(0,1,1)}
Nnsink1 nsink nsink nsink_m vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={vt_sigma*agauss(0,1,1)}
Nnsink2 nsink_m nsink vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0 delvtrand={vt_sigma*agauss(0,1,1)}
Nnsinkoff nsink enb vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}

* enable inverter, 2 fins for the break gate and the park
Nenp enb en vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nenn enb en vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}

* sink units, binary groups of repeated unit stacks
Nsk0a1 sk0 nsink sk0a vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={vt_sigma*agauss(0,1,1)}
Nsk0a2 sk0a nsink vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0 delvtrand={vt_sigma*agauss(0,1,1)}

Nsk1a1 sk1 nsink sk1a vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={vt_sigma*agauss(0,1,1)}
Nsk1a2 sk1a nsink vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0 delvtrand={vt_sigma*agauss(0,1,1)}
Nsk1b1 sk1 nsink sk1b vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={vt_sigma*agauss(0,1,1)}
Nsk1b2 sk1b nsink vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0 delvtrand={vt_sigma*agauss(0,1,1)}

Nsk2a1 sk2 nsink sk2a vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={vt_sigma*agauss(0,1,1)}
Nsk2a2 sk2a nsink vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0 delvtrand={vt_sigma*agauss(0,1,1)}
Nsk2b1 sk2 nsink sk2b vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={vt_sigma*agauss(0,1,1)}
Nsk2b2 sk2b nsink vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0 delvtrand={vt_sigma*agauss(0,1,1)}
Nsk2c1 sk2 nsink sk2c vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={vt_sigma*agauss(0,1,1)}
Nsk2c2 sk2c nsink vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0 delvtrand={vt_sigma*agauss(0,1,1)}
Nsk2d1 sk2 nsink sk2d vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={vt_sigma*agauss(0,1,1)}
Nsk2d2 sk2d nsink vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0 delvtrand={vt_sigma*agauss(0,1,1)}

Nsk3a1 sk3 nsink sk3a vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={vt_sigma*agauss(0,1,1)}
Nsk3a2 sk3a nsink vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0 delvtrand={vt_sigma*agauss(0,1,1)}
Nsk3b1 sk3 nsink sk3b vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={vt_sigma*agauss(0,1,1)}
Nsk3b2 sk3b nsink vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0 delvtrand={vt_sigma*agauss(0,1,1)}
Nsk3c1 sk3 nsink sk3c vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={vt_sigma*agauss(0,1,1)}
Nsk3c2 sk3c nsink vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0 delvtrand={vt_sigma*agauss(0,1,1)}
Nsk3d1 sk3 nsink sk3d vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={vt_sigma*agauss(0,1,1)}
Nsk3d2 sk3d nsink vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0 delvtrand={vt_sigma*agauss(0,1,1)}
Nsk3e1 sk3 nsink sk3e vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={vt_sigma*agauss(0,1,1)}
Nsk3e2 sk3e nsink vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0 delvtrand={vt_sigma*agauss(0,1,1)}
Nsk3f1 sk3 nsink sk3f vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={vt_sigma*agauss(0,1,1)}
Nsk3f2 sk3f nsink vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0 delvtrand={vt_sigma*agauss(0,1,1)}
Nsk3g1 sk3 nsink sk3g vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={vt_sigma*agauss(0,1,1)}
Nsk3g2 sk3g nsink vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0 delvtrand={vt_sigma*agauss(0,1,1)}
Nsk3h1 sk3 nsink sk3h vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={vt_sigma*agauss(0,1,1)}
Nsk3h2 sk3h nsink vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0 delvtrand={vt_sigma*agauss(0,1,1)}

* code switches, fins follow the group weight
Ncode0 nsum icp0 sk0 vss nmos_lvt l=20n nfin=1 asej=0 adej={1*fin_area} psej=0 pdej={1*fin_perimeter}
Ncode1 nsum icp1 sk1 vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ncode2 nsum icp2 sk2 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Ncode3 nsum icp3 sk3 vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}

* source array, all 15 units wide; the balancing loop trims it to the selected sink
Nsrc1 psum pgate src_m vdd pmos_lvt l=20n nfin=30 asej={30*fin_area} adej={30*fin_area} psej={30*fin_perimeter} pdej={30*fin_perimeter} delvtrand={vt_sigma*agauss(0,1,1)}
Nsrc2 src_m pgate vdd vdd pmos_lvt l=20n nfin=30 asej={30*fin_area} adej=0 psej={30*fin_perimeter} pdej=0 delvtrand={vt_sigma*agauss(0,1,1)}

* steering switches
* Nupoff takes up again through its own inverter of upb, so that Nupon turns on before Nupoff turns off
* and the up pair overlaps at the start and breaks at the end, as the dn pair does.
Nupdp upd upb vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Nupdn upd upb vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}
Nupon psum upb vctrl vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Nupoff psum upd dump vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Ndnon dnmid dn nsum vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Ndnoff dnoff dnb nsum vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}

* standby parks: psum to vss and nsum to vdd, so that both output switches see their source at vctrl
* and a reverse gate bias of vctrl or vdd-vctrl. At Vgs = 0 the off switches leak 15 to 20 nA into
* vctrl at 125 C, and reversed the pump leaks about 30 pA at mid-rail and under 0.3 nA at the window ends.
* The parks are rvt and 1 fin, because in lock they leak onto psum and nsum and only hold nanoamperes.
Npsum_park psum enb vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nnsum_park nsum en vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}

* Dump-leg break, open with en low, so that the parks don't short through the on dump switches. It sits
* in the down leg, so that dump rests low with psum in standby and rises to vctrl on the source array at
* a wake. Resting high with nsum, it would fall on the sink alone and settle late after the bias.
Nbreak_n dnoff en dump vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter}
Nbreak_p dnoff enb dump vdd pmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter}
* The same gate, always on, in the down leg to vctrl keeps nsum at one level in both legs, so that the
* break does not add to the aligned offset.
Nmatch_n dnmid vdd vctrl vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter}
Nmatch_p dnmid vss vctrl vdd pmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter}

* balancing amplifier, holds dump at vctrl by trimming the source array
* Both input pairs are needed because neither alone covers 0.2 V to vdd-0.2 V at 0.665 V.
Npgate1 pgate pgate pgate_m vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} delvtrand={vt_sigma*agauss(0,1,1)}
Npgate2 pgate_m pgate vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0 delvtrand={vt_sigma*agauss(0,1,1)}
Npgateoff pgate en vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}

* n pair, tail of two units
Nna pgate vctrl ntail vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} delvtrand={vt_sigma*agauss(0,1,1)}
Nnb vdd dump ntail vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} delvtrand={vt_sigma*agauss(0,1,1)}
Nntail1 ntail nsink ntail_m vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Nntail2 ntail_m nsink vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej=0 psej={4*fin_perimeter} pdej=0

* p pair, tail of two units, folded onto pgate by a mirror
Nptail1 ptail pref ptail_m vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Nptail2 ptail_m pref vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej=0 psej={4*fin_perimeter} pdej=0
Npa vss vctrl ptail vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} delvtrand={vt_sigma*agauss(0,1,1)}
Npb pfold dump ptail vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} delvtrand={vt_sigma*agauss(0,1,1)}
Nfold1 pfold pfold vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nfold2 pgate pfold vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}

* dump reservoir, holds the dump node through a pulse
Cdump dump vss {2p*cap_scale}

* local wire load
Cw_rtop rtop vss {0.15f*wire_scale}
Cw_upd upd vss {0.15f*wire_scale}
Cw_rbase_m rbase_m vss {0.15f*wire_scale}
Cw_rlow rlow vss {0.15f*wire_scale}
Cw_rlow_m rlow_m vss {0.15f*wire_scale}
Cw_rhigh rhigh vss {0.15f*wire_scale}
Cw_rhigh_m rhigh_m vss {0.15f*wire_scale}
Cw_pref pref vss {0.15f*wire_scale}
Cw_pref_m pref_m vss {0.15f*wire_scale}
Cw_nfeed_m nfeed_m vss {0.15f*wire_scale}
Cw_nsink nsink vss {0.15f*wire_scale}
Cw_nsink_m nsink_m vss {0.15f*wire_scale}
Cw_enb enb vss {0.15f*wire_scale}
Cw_sk0 sk0 vss {0.15f*wire_scale}
Cw_sk1 sk1 vss {0.15f*wire_scale}
Cw_sk2 sk2 vss {0.15f*wire_scale}
Cw_sk3 sk3 vss {0.15f*wire_scale}
Cw_sk0a sk0a vss {0.15f*wire_scale}
Cw_sk1a sk1a vss {0.15f*wire_scale}
Cw_sk1b sk1b vss {0.15f*wire_scale}
Cw_sk2a sk2a vss {0.15f*wire_scale}
Cw_sk2b sk2b vss {0.15f*wire_scale}
Cw_sk2c sk2c vss {0.15f*wire_scale}
Cw_sk2d sk2d vss {0.15f*wire_scale}
Cw_sk3a sk3a vss {0.15f*wire_scale}
Cw_sk3b sk3b vss {0.15f*wire_scale}
Cw_sk3c sk3c vss {0.15f*wire_scale}
Cw_sk3d sk3d vss {0.15f*wire_scale}
Cw_sk3e sk3e vss {0.15f*wire_scale}
Cw_sk3f sk3f vss {0.15f*wire_scale}
Cw_sk3g sk3g vss {0.15f*wire_scale}
Cw_sk3h sk3h vss {0.15f*wire_scale}
Cw_nsum nsum vss {0.15f*wire_scale}
Cw_psum psum vss {0.15f*wire_scale}
Cw_src_m src_m vss {0.15f*wire_scale}
Cw_dump dump vss {0.15f*wire_scale}
Cw_dnmid dnmid vss {0.15f*wire_scale}
Cw_dnoff dnoff vss {0.15f*wire_scale}
Cw_pgate pgate vss {0.15f*wire_scale}
Cw_pgate_m pgate_m vss {0.15f*wire_scale}
Cw_ntail ntail vss {0.15f*wire_scale}
Cw_ntail_m ntail_m vss {0.15f*wire_scale}
Cw_ptail ptail vss {0.15f*wire_scale}
Cw_ptail_m ptail_m vss {0.15f*wire_scale}
Cw_pfold pfold vss {0.15f*wire_scale}
.ends cp
