* TSPC divide-by-2 with a synchronous release from reset
.subckt div2 vdd vss clk rstn q qb

* reset inverter
Nrstp rstnb rstn vdd vdd pmos_lvt l=20n nfin=1
Nrstn rstnb rstn vss vss nmos_lvt l=20n nfin=1

* input stage, samples state while clk is low
Nd1p sx1 state vdd vdd pmos_lvt l=20n nfin=2
Nd1c sa clk sx1 vdd pmos_lvt l=20n nfin=2
Nd1n sa state vss vss nmos_lvt l=20n nfin=2

* precharge stage, reset holds sb low and cuts its precharge
* so the first evaluation after release is a full clk rising edge
Nd2r sx2 rstnb vdd vdd pmos_lvt l=20n nfin=3
Nd2c sb clk sx2 vdd pmos_lvt l=20n nfin=3
Nd2a sb sa sy2 vss nmos_lvt l=20n nfin=2
Nd2n sy2 clk vss vss nmos_lvt l=20n nfin=2
Nd2k sb rstnb vss vss nmos_lvt l=20n nfin=1

* output stage, state is high in reset
Nd3p state sb vdd vdd pmos_lvt l=20n nfin=2
Nd3c state clk sz3 vss nmos_lvt l=20n nfin=3
Nd3n sz3 sb vss vss nmos_lvt l=20n nfin=3

* output drivers
Nqp q state vdd vdd pmos_lvt l=20n nfin=2
Nqn q state vss vss nmos_lvt l=20n nfin=2
Nqbp qb q vdd vdd pmos_lvt l=20n nfin=2
Nqbn qb q vss vss nmos_lvt l=20n nfin=2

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
