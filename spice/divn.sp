* Johnson counter dividing clk by m = 6 to 12, taps chosen by m
* junction area and perimeter of one fin, 7 nm by the 34 nm between 20 nm gates on the 54 nm pitch
.param fin_area=238e-18 fin_perimeter=82e-9

* The stages invert. The reset state is the count just before an fb rising edge, so fb rises on the
* first clock after release, while the pfd is still held, and its next rising edge comes a whole
* count later, in line with the next reference edge to within one ring period.
.subckt divn vdd vss clk m3 m2 m1 m0 rstn fb

* reset inverter
Nrstp rstnb rstn vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nrstn rstnb rstn vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}

* stage 1, s1 is high in reset
N1d1p x1_1 tapsum vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
N1d1c a_1 clk x1_1 vdd pmos_lvt l=20n nfin=1 asej=0 adej={1*fin_area} psej=0 pdej={1*fin_perimeter}
N1d1n a_1 tapsum vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
N1d2c b_1 clk vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
N1d2a b_1 a_1 y2_1 vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
N1d2n y2_1 clk vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej=0 psej={1*fin_perimeter} pdej=0
N1d3p s1 b_1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
N1d3c s1 clk z3_1 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
N1d3n z3_1 b_1 r3_1 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0
N1d3r r3_1 rstn vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0
N1d3k s1 rstn vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}

* stage 2, s2 is high in reset
N2d1p x1_2 s1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
N2d1c a_2 clk x1_2 vdd pmos_lvt l=20n nfin=1 asej=0 adej={1*fin_area} psej=0 pdej={1*fin_perimeter}
N2d1n a_2 s1 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
N2d2c b_2 clk vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
N2d2a b_2 a_2 y2_2 vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
N2d2n y2_2 clk vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej=0 psej={1*fin_perimeter} pdej=0
N2d3p s2 b_2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
N2d3c s2 clk z3_2 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
N2d3n z3_2 b_2 r3_2 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0
N2d3r r3_2 rstn vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0
N2d3k s2 rstn vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
* feedback output, fb follows the second stage
Nfbp fb s2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nfbn fb s2 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}

* stage 3, s3 is low in reset
N3d1p x1_3 s2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
N3d1c a_3 clk x1_3 vdd pmos_lvt l=20n nfin=1 asej=0 adej={1*fin_area} psej=0 pdej={1*fin_perimeter}
N3d1n a_3 s2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
N3d2c b_3 clk vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
N3d2a b_3 a_3 y2_3 vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
N3d2n y2_3 clk vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej=0 psej={1*fin_perimeter} pdej=0
N3d3r r3_3 rstnb vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
N3d3p s3 b_3 r3_3 vdd pmos_lvt l=20n nfin=2 asej=0 adej={2*fin_area} psej=0 pdej={2*fin_perimeter}
N3d3c s3 clk z3_3 vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
N3d3n z3_3 b_3 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej=0 psej={1*fin_perimeter} pdej=0
N3d3k s3 rstnb vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}

* stage 4, s4 is high in reset
N4d1p x1_4 s3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
N4d1c a_4 clk x1_4 vdd pmos_lvt l=20n nfin=1 asej=0 adej={1*fin_area} psej=0 pdej={1*fin_perimeter}
N4d1n a_4 s3 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
N4d2c b_4 clk vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
N4d2a b_4 a_4 y2_4 vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
N4d2n y2_4 clk vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej=0 psej={1*fin_perimeter} pdej=0
N4d3p s4 b_4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
N4d3c s4 clk z3_4 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
N4d3n z3_4 b_4 r3_4 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0
N4d3r r3_4 rstn vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0
N4d3k s4 rstn vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}

* stage 5, s5 is low in reset
N5d1p x1_5 s4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
N5d1c a_5 clk x1_5 vdd pmos_lvt l=20n nfin=1 asej=0 adej={1*fin_area} psej=0 pdej={1*fin_perimeter}
N5d1n a_5 s4 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
N5d2c b_5 clk vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
N5d2a b_5 a_5 y2_5 vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
N5d2n y2_5 clk vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej=0 psej={1*fin_perimeter} pdej=0
N5d3r r3_5 rstnb vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
N5d3p s5 b_5 r3_5 vdd pmos_lvt l=20n nfin=2 asej=0 adej={2*fin_area} psej=0 pdej={2*fin_perimeter}
N5d3c s5 clk z3_5 vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
N5d3n z3_5 b_5 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej=0 psej={1*fin_perimeter} pdej=0
N5d3k s5 rstnb vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}

* stage 6, s6 is high in reset
N6d1p x1_6 s5 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
N6d1c a_6 clk x1_6 vdd pmos_lvt l=20n nfin=1 asej=0 adej={1*fin_area} psej=0 pdej={1*fin_perimeter}
N6d1n a_6 s5 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
N6d2c b_6 clk vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
N6d2a b_6 a_6 y2_6 vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
N6d2n y2_6 clk vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej=0 psej={1*fin_perimeter} pdej=0
N6d3p s6 b_6 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
N6d3c s6 clk z3_6 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
N6d3n z3_6 b_6 r3_6 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0
N6d3r r3_6 rstn vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej=0 psej={2*fin_perimeter} pdej=0
N6d3k s6 rstn vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}

* inverted taps of stages 3 and 5
Nt3p q3b s3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nt3n q3b s3 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nt5p q5b s5 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nt5n q5b s5 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}

* tap decode from m, static
Nm3p m3b m3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nm3n m3b m3 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
* n21 = nor(m2, m1)
Nn21p1 n21x m2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nn21p2 n21 m1 n21x vdd pmos_lvt l=20n nfin=1 asej=0 adej={1*fin_area} psej=0 pdej={1*fin_perimeter}
Nn21n1 n21 m2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nn21n2 n21 m1 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
* e4b low for m = 7, 8, 9
Ne4p1 e4x m3b vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ne4p2 e4x m0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ne4p3 e4b m3 e4x vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ne4p4 e4b n21 e4x vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ne4n1 e4b m3b e4y vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ne4n2 e4y m0 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej=0 psej={1*fin_perimeter} pdej=0
Ne4n3 e4b m3 e4z vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ne4n4 e4z n21 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej=0 psej={1*fin_perimeter} pdej=0
* e5b low for m = 9, 10, 11
Ne5p1 e5b m3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ne5p2 e5x m1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ne5p3 e5b m0 e5x vdd pmos_lvt l=20n nfin=1 asej=0 adej={1*fin_area} psej=0 pdej={1*fin_perimeter}
Ne5n1 e5b m3 e5y vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ne5n2 e5y m1 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ne5n3 e5y m0 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
* e6b low for m = 11, 12
Ne6p1 e6b m3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ne6p2 e6x m2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ne6p3 e6b m1 e6x vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ne6p4 e6b m0 e6x vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ne6n1 e6b m3 e6y vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ne6n2 e6y m2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ne6n3 e6y m1 e6z vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ne6n4 e6z m0 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej=0 psej={1*fin_perimeter} pdej=0

* tap sum, high when any enabled tap is high; m3 is the stage 3 enable, inverted
Nts3e tapsum m3 ts3 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nts3q tapsum q3b ts3 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nts4e ts3 e4b ts4 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nts4q ts3 s4 ts4 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nts5e ts4 e5b ts5 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nts5q ts4 q5b ts5 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nts6e ts5 e6b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nts6q ts5 s6 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Ntp3e tp3 m3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ntp3q tapsum q3b tp3 vdd pmos_lvt l=20n nfin=1 asej=0 adej={1*fin_area} psej=0 pdej={1*fin_perimeter}
Ntp4e tp4 e4b vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ntp4q tapsum s4 tp4 vdd pmos_lvt l=20n nfin=1 asej=0 adej={1*fin_area} psej=0 pdej={1*fin_perimeter}
Ntp5e tp5 e5b vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ntp5q tapsum q5b tp5 vdd pmos_lvt l=20n nfin=1 asej=0 adej={1*fin_area} psej=0 pdej={1*fin_perimeter}
Ntp6e tp6 e6b vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ntp6q tapsum s6 tp6 vdd pmos_lvt l=20n nfin=1 asej=0 adej={1*fin_area} psej=0 pdej={1*fin_perimeter}

* local wires
Cw_rstnb rstnb vss {0.15f*wire_scale}
Cw_x1_1 x1_1 vss {0.15f*wire_scale}
Cw_a_1 a_1 vss {0.15f*wire_scale}
Cw_b_1 b_1 vss {0.15f*wire_scale}
Cw_y2_1 y2_1 vss {0.15f*wire_scale}
Cw_z3_1 z3_1 vss {0.15f*wire_scale}
Cw_r3_1 r3_1 vss {0.15f*wire_scale}
Cw_s1 s1 vss {0.15f*wire_scale}
Cw_x1_2 x1_2 vss {0.15f*wire_scale}
Cw_a_2 a_2 vss {0.15f*wire_scale}
Cw_b_2 b_2 vss {0.15f*wire_scale}
Cw_y2_2 y2_2 vss {0.15f*wire_scale}
Cw_z3_2 z3_2 vss {0.15f*wire_scale}
Cw_r3_2 r3_2 vss {0.15f*wire_scale}
Cw_s2 s2 vss {0.15f*wire_scale}
Cw_x1_3 x1_3 vss {0.15f*wire_scale}
Cw_a_3 a_3 vss {0.15f*wire_scale}
Cw_b_3 b_3 vss {0.15f*wire_scale}
Cw_y2_3 y2_3 vss {0.15f*wire_scale}
Cw_z3_3 z3_3 vss {0.15f*wire_scale}
Cw_r3_3 r3_3 vss {0.15f*wire_scale}
Cw_s3 s3 vss {0.15f*wire_scale}
Cw_x1_4 x1_4 vss {0.15f*wire_scale}
Cw_a_4 a_4 vss {0.15f*wire_scale}
Cw_b_4 b_4 vss {0.15f*wire_scale}
Cw_y2_4 y2_4 vss {0.15f*wire_scale}
Cw_z3_4 z3_4 vss {0.15f*wire_scale}
Cw_r3_4 r3_4 vss {0.15f*wire_scale}
Cw_s4 s4 vss {0.15f*wire_scale}
Cw_x1_5 x1_5 vss {0.15f*wire_scale}
Cw_a_5 a_5 vss {0.15f*wire_scale}
Cw_b_5 b_5 vss {0.15f*wire_scale}
Cw_y2_5 y2_5 vss {0.15f*wire_scale}
Cw_z3_5 z3_5 vss {0.15f*wire_scale}
Cw_r3_5 r3_5 vss {0.15f*wire_scale}
Cw_s5 s5 vss {0.15f*wire_scale}
Cw_x1_6 x1_6 vss {0.15f*wire_scale}
Cw_a_6 a_6 vss {0.15f*wire_scale}
Cw_b_6 b_6 vss {0.15f*wire_scale}
Cw_y2_6 y2_6 vss {0.15f*wire_scale}
Cw_z3_6 z3_6 vss {0.15f*wire_scale}
Cw_r3_6 r3_6 vss {0.15f*wire_scale}
Cw_s6 s6 vss {0.15f*wire_scale}
Cw_q3b q3b vss {0.15f*wire_scale}
Cw_q5b q5b vss {0.15f*wire_scale}
Cw_m3b m3b vss {0.15f*wire_scale}
Cw_n21x n21x vss {0.15f*wire_scale}
Cw_n21 n21 vss {0.15f*wire_scale}
Cw_e4x e4x vss {0.15f*wire_scale}
Cw_e4y e4y vss {0.15f*wire_scale}
Cw_e4z e4z vss {0.15f*wire_scale}
Cw_e4b e4b vss {0.15f*wire_scale}
Cw_e5x e5x vss {0.15f*wire_scale}
Cw_e5y e5y vss {0.15f*wire_scale}
Cw_e5b e5b vss {0.15f*wire_scale}
Cw_e6x e6x vss {0.15f*wire_scale}
Cw_e6y e6y vss {0.15f*wire_scale}
Cw_e6z e6z vss {0.15f*wire_scale}
Cw_e6b e6b vss {0.15f*wire_scale}
Cw_ts3 ts3 vss {0.15f*wire_scale}
Cw_ts4 ts4 vss {0.15f*wire_scale}
Cw_ts5 ts5 vss {0.15f*wire_scale}
Cw_tp3 tp3 vss {0.15f*wire_scale}
Cw_tp4 tp4 vss {0.15f*wire_scale}
Cw_tp5 tp5 vss {0.15f*wire_scale}
Cw_tp6 tp6 vss {0.15f*wire_scale}
Cw_tapsum tapsum vss {0.15f*wire_scale}
.ends divn
