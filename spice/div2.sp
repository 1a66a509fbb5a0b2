* TSPC divide-by-2 with a synchronous release from reset
* junction area and perimeter of one fin, 7 nm by the 34 nm between 20 nm gates on the 54 nm pitch
.param fin_area=238e-18 fin_perimeter=82e-9

.subckt div2 vdd vss clk rstn q qb

* reset inverter
Nrstp rstnb rstn vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nrstn rstnb rstn vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}

* input stage, samples state while clk is low
Nd1p sx1 state vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nd1c sa clk sx1 vdd pmos_lvt l=20n nfin=2 asej=0 adej={2*fin_area} psej=0 pdej={2*fin_perimeter}
Nd1n sa state vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}

* precharge stage, reset holds sb low and cuts its precharge
* so the first evaluation after release is a full clk rising edge
Nd2r sx2 rstnb vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}
Nd2c sb clk sx2 vdd pmos_lvt l=20n nfin=3 asej=0 adej={3*fin_area} psej=0 pdej={3*fin_perimeter}
Nd2a sb sa sy2 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nd2n sy2 clk vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0
Nd2k sb rstnb vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}

* output stage, state is high in reset
Nd3p state sb vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nd3c state clk sz3 vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}
Nd3n sz3 sb vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej=0 psej={3*fin_perimeter} pdej=0

* output drivers
Nqp q state vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nqn q state vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nqbp qb q vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nqbn qb q vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}

* local wires
Cw_rstnb rstnb vss {0.15f*wire_scale}
Cw_sx1 sx1 vss {0.15f*wire_scale}
Cw_sa sa vss {0.15f*wire_scale}
Cw_sx2 sx2 vss {0.15f*wire_scale}
Cw_sb sb vss {0.15f*wire_scale}
Cw_sy2 sy2 vss {0.15f*wire_scale}
Cw_state state vss {0.15f*wire_scale}
Cw_sz3 sz3 vss {0.15f*wire_scale}
.ends div2
