* three-stage current-starved ring with binary band capacitors
.subckt vco vdd vss vctrl band5 band4 band3 band2 band1 band0 range1 range0 en nbias out outb

* master diode
* 128 fins put vp near 0.42 V, which keeps both tuning devices in saturation over the window
* The reference branch carries 0.6 of a stage's starve current. Every stage copies the branch's own
* noise, and its share of the jitter falls as the root of this current (about 2 ps at 5 GHz).
Npdiode vp vp vdd vdd pmos_slvt l=20n nfin=128

* fixed current from nbias
* 92 units always, 68 more on range0, 112 more on range1 (0.575, 1.0, 1.275, 1.7 of 640 uA)
* Range 00 sits further below range 01 than before, so its slowest band reaches under 3 GHz
* when the bias runs fast with R and C at -20 %.
Nbase_top vp nbias base_mid vss nmos_lvt l=20n nfin=184
Nbase_bot base_mid nbias vss vss nmos_lvt l=20n nfin=184
Nrange0_switch vp range0 range0_top vss nmos_lvt l=20n nfin=64
Nrange0_top range0_top nbias range0_mid vss nmos_lvt l=20n nfin=136
Nrange0_bot range0_mid nbias vss vss nmos_lvt l=20n nfin=136
Nrange1_switch vp range1 range1_top vss nmos_lvt l=20n nfin=64
Nrange1_top range1_top nbias range1_mid vss nmos_lvt l=20n nfin=224
Nrange1_bot range1_mid nbias vss vss nmos_lvt l=20n nfin=224

* tuning transconductor
* The nmos adds current as vctrl rises and the pmos, feeding vp, takes current away. The slope of
* their sum stays within about 20 % across the window even though each device alone is
* nearly off at one end of it. R is about half of each side's degeneration at vmid.
Ntune_n vp vctrl tune_ns vss nmos_lvt l=20n nfin=8
Rtune_n tune_ns vss {2.25k*res_scale}
Ntune_p vp vctrl tune_ps vdd pmos_lvt l=20n nfin=8
Rtune_p vdd tune_ps {2.25k*res_scale}

* second tuning pair on range1
* Ranges 10 and 11 carry 1.3 to 1.7 times the current of range 01, so the first pair alone gives
* them the smallest tuning share. This pair, switched in with range1, adds about three quarters of
* the first pair's slope there and leaves ranges 00 and 01 as they were. Kvco at 5 GHz rises about
* 1.8 times where the loop keeps range 11 (ff with R and C at +20 %), so the pump takes range1 out
* of its own range current.
Ninv_range1_p range1_b range1 vdd vdd pmos_lvt l=20n nfin=2
Ninv_range1_n range1_b range1 vss vss nmos_lvt l=20n nfin=2
Ntune1_n vp vctrl tune1_ns vss nmos_lvt l=20n nfin=6
Rtune1_n tune1_ns tune1_nr {3k*res_scale}
Ntune1_n_switch tune1_nr range1 vss vss nmos_lvt l=20n nfin=32
Ntune1_p vp vctrl tune1_ps vdd pmos_lvt l=20n nfin=6
Rtune1_p tune1_pr tune1_ps {3k*res_scale}
Ntune1_p_switch tune1_pr range1_b vdd vdd pmos_lvt l=20n nfin=32

* nmos starve bias
Nmirror vn vp vdd vdd pmos_slvt l=20n nfin=128
Nndiode vn vn vss vss nmos_slvt l=20n nfin=128

* stage 1, nand with en
* starve devices at 1.7 times the master diode
Nstarve_p1 top1 vp vdd vdd pmos_slvt l=20n nfin=216
* 160 slvt fins so the switches pass the starve current early in the input ramp
Ninv_p1 ring1 ring3 top1 vdd pmos_slvt l=20n nfin=160
* en pull-up only holds ring1 high when stopped, so it stays small
Nen_p ring1 en top1 vdd pmos_slvt l=20n nfin=4
Ninv_n1 ring1 ring3 en_mid vss nmos_slvt l=20n nfin=160
Nen_n en_mid en bot1 vss nmos_slvt l=20n nfin=160
Nstarve_n1 bot1 vn vss vss nmos_slvt l=20n nfin=216

* stage 2
Nstarve_p2 top2 vp vdd vdd pmos_slvt l=20n nfin=216
Ninv_p2 ring2 ring1 top2 vdd pmos_slvt l=20n nfin=160
Ninv_n2 ring2 ring1 bot2 vss nmos_slvt l=20n nfin=160
Nstarve_n2 bot2 vn vss vss nmos_slvt l=20n nfin=216

* stage 3
Nstarve_p3 top3 vp vdd vdd pmos_slvt l=20n nfin=216
Ninv_p3 ring3 ring2 top3 vdd pmos_slvt l=20n nfin=160
Ninv_n3 ring3 ring2 bot3 vss nmos_slvt l=20n nfin=160
Nstarve_n3 bot3 vn vss vss nmos_slvt l=20n nfin=216

* range load on every ring node, 20 code steps, switched in with range1
* At ranges 10 and 11 the stages are hardly starved, so the tuning moves f by only a few percent.
* This load brings a code step there well under that span (range 11 spans 12.7 to 14.4 GHz without
* it at ss with R and C at -20 %, where bands 1 and 2 left a gap). It is kept at 20 steps because the
* top of range 11 falls with it, and at ff with R and C at +20 % that top is the lowest of any corner.
* Ranges 00 and 01 run without it, because their lower current already gives the tuning a wide share of f.
* Its keeper holds the channel at vdd while range1 is low, as for the band capacitors below.
Nload_1 load_1 ring1 load_1 vss nmos_lvt l=20n nfin=920
Nload_switch_1 load_1 range1 vss vss nmos_lvt l=20n nfin=920
Nload_keep_1 load_1 range1 vdd vdd pmos_lvt l=20n nfin=3
Nload_2 load_2 ring2 load_2 vss nmos_lvt l=20n nfin=920
Nload_switch_2 load_2 range1 vss vss nmos_lvt l=20n nfin=920
Nload_keep_2 load_2 range1 vdd vdd pmos_lvt l=20n nfin=3
Nload_3 load_3 ring3 load_3 vss nmos_lvt l=20n nfin=920
Nload_switch_3 load_3 range1 vss vss nmos_lvt l=20n nfin=920
Nload_keep_3 load_3 range1 vdd vdd pmos_lvt l=20n nfin=3

* band capacitors on ring1
* gate capacitor and its switch, 46 fins per code step; the switch grounds the channel
* The keeper pulls the channel to vdd while the bit is low, so the off capacitor sits at a fixed level
* instead of floating and drifting on leakage. Its fins (4, 2, then 1) take the largest channel to 90 %
* of vdd in about 0.3 ns after the bit falls.
Ncap5_1 band5_1 ring1 band5_1 vss nmos_lvt l=20n nfin=1472
Nswitch5_1 band5_1 band5 vss vss nmos_lvt l=20n nfin=1472
Nkeep5_1 band5_1 band5 vdd vdd pmos_lvt l=20n nfin=4
Ncap4_1 band4_1 ring1 band4_1 vss nmos_lvt l=20n nfin=736
Nswitch4_1 band4_1 band4 vss vss nmos_lvt l=20n nfin=736
Nkeep4_1 band4_1 band4 vdd vdd pmos_lvt l=20n nfin=2
Ncap3_1 band3_1 ring1 band3_1 vss nmos_lvt l=20n nfin=368
Nswitch3_1 band3_1 band3 vss vss nmos_lvt l=20n nfin=368
Nkeep3_1 band3_1 band3 vdd vdd pmos_lvt l=20n nfin=1
Ncap2_1 band2_1 ring1 band2_1 vss nmos_lvt l=20n nfin=184
Nswitch2_1 band2_1 band2 vss vss nmos_lvt l=20n nfin=184
Nkeep2_1 band2_1 band2 vdd vdd pmos_lvt l=20n nfin=1
Ncap1_1 band1_1 ring1 band1_1 vss nmos_lvt l=20n nfin=92
Nswitch1_1 band1_1 band1 vss vss nmos_lvt l=20n nfin=92
Nkeep1_1 band1_1 band1 vdd vdd pmos_lvt l=20n nfin=1
Ncap0_1 band0_1 ring1 band0_1 vss nmos_lvt l=20n nfin=46
Nswitch0_1 band0_1 band0 vss vss nmos_lvt l=20n nfin=46
Nkeep0_1 band0_1 band0 vdd vdd pmos_lvt l=20n nfin=1

* band capacitors on ring2
Ncap5_2 band5_2 ring2 band5_2 vss nmos_lvt l=20n nfin=1472
Nswitch5_2 band5_2 band5 vss vss nmos_lvt l=20n nfin=1472
Nkeep5_2 band5_2 band5 vdd vdd pmos_lvt l=20n nfin=4
Ncap4_2 band4_2 ring2 band4_2 vss nmos_lvt l=20n nfin=736
Nswitch4_2 band4_2 band4 vss vss nmos_lvt l=20n nfin=736
Nkeep4_2 band4_2 band4 vdd vdd pmos_lvt l=20n nfin=2
Ncap3_2 band3_2 ring2 band3_2 vss nmos_lvt l=20n nfin=368
Nswitch3_2 band3_2 band3 vss vss nmos_lvt l=20n nfin=368
Nkeep3_2 band3_2 band3 vdd vdd pmos_lvt l=20n nfin=1
Ncap2_2 band2_2 ring2 band2_2 vss nmos_lvt l=20n nfin=184
Nswitch2_2 band2_2 band2 vss vss nmos_lvt l=20n nfin=184
Nkeep2_2 band2_2 band2 vdd vdd pmos_lvt l=20n nfin=1
Ncap1_2 band1_2 ring2 band1_2 vss nmos_lvt l=20n nfin=92
Nswitch1_2 band1_2 band1 vss vss nmos_lvt l=20n nfin=92
Nkeep1_2 band1_2 band1 vdd vdd pmos_lvt l=20n nfin=1
Ncap0_2 band0_2 ring2 band0_2 vss nmos_lvt l=20n nfin=46
Nswitch0_2 band0_2 band0 vss vss nmos_lvt l=20n nfin=46
Nkeep0_2 band0_2 band0 vdd vdd pmos_lvt l=20n nfin=1

* band capacitors on ring3
Ncap5_3 band5_3 ring3 band5_3 vss nmos_lvt l=20n nfin=1472
Nswitch5_3 band5_3 band5 vss vss nmos_lvt l=20n nfin=1472
Nkeep5_3 band5_3 band5 vdd vdd pmos_lvt l=20n nfin=4
Ncap4_3 band4_3 ring3 band4_3 vss nmos_lvt l=20n nfin=736
Nswitch4_3 band4_3 band4 vss vss nmos_lvt l=20n nfin=736
Nkeep4_3 band4_3 band4 vdd vdd pmos_lvt l=20n nfin=2
Ncap3_3 band3_3 ring3 band3_3 vss nmos_lvt l=20n nfin=368
Nswitch3_3 band3_3 band3 vss vss nmos_lvt l=20n nfin=368
Nkeep3_3 band3_3 band3 vdd vdd pmos_lvt l=20n nfin=1
Ncap2_3 band2_3 ring3 band2_3 vss nmos_lvt l=20n nfin=184
Nswitch2_3 band2_3 band2 vss vss nmos_lvt l=20n nfin=184
Nkeep2_3 band2_3 band2 vdd vdd pmos_lvt l=20n nfin=1
Ncap1_3 band1_3 ring3 band1_3 vss nmos_lvt l=20n nfin=92
Nswitch1_3 band1_3 band1 vss vss nmos_lvt l=20n nfin=92
Nkeep1_3 band1_3 band1 vdd vdd pmos_lvt l=20n nfin=1
Ncap0_3 band0_3 ring3 band0_3 vss nmos_lvt l=20n nfin=46
Nswitch0_3 band0_3 band0 vss vss nmos_lvt l=20n nfin=46
Nkeep0_3 band0_3 band0 vdd vdd pmos_lvt l=20n nfin=1

* output buffers
* first inverter is small to load ring3 lightly
Nbuffer_p1 tap ring3 vdd vdd pmos_lvt l=20n nfin=10
Nbuffer_n1 tap ring3 vss vss nmos_lvt l=20n nfin=10
Nbuffer_p2 out tap vdd vdd pmos_lvt l=20n nfin=8
Nbuffer_n2 out tap vss vss nmos_lvt l=20n nfin=8
Nbuffer_p3 tapb tap vdd vdd pmos_lvt l=20n nfin=8
Nbuffer_n3 tapb tap vss vss nmos_lvt l=20n nfin=8
Nbuffer_p4 outb tapb vdd vdd pmos_lvt l=20n nfin=8
Nbuffer_n4 outb tapb vss vss nmos_lvt l=20n nfin=8

* local wire loads
Cw_vp vp vss {0.15f*wire_scale}
Cw_vn vn vss {0.15f*wire_scale}
Cw_base_mid base_mid vss {0.15f*wire_scale}
Cw_range0_top range0_top vss {0.15f*wire_scale}
Cw_range0_mid range0_mid vss {0.15f*wire_scale}
Cw_range1_top range1_top vss {0.15f*wire_scale}
Cw_range1_mid range1_mid vss {0.15f*wire_scale}
Cw_tune_ns tune_ns vss {0.15f*wire_scale}
Cw_tune_ps tune_ps vss {0.15f*wire_scale}
Cw_range1_b range1_b vss {0.15f*wire_scale}
Cw_tune1_ns tune1_ns vss {0.15f*wire_scale}
Cw_tune1_nr tune1_nr vss {0.15f*wire_scale}
Cw_tune1_ps tune1_ps vss {0.15f*wire_scale}
Cw_tune1_pr tune1_pr vss {0.15f*wire_scale}
Cw_ring1 ring1 vss {0.15f*wire_scale}
Cw_ring2 ring2 vss {0.15f*wire_scale}
Cw_ring3 ring3 vss {0.15f*wire_scale}
Cw_top1 top1 vss {0.15f*wire_scale}
Cw_top2 top2 vss {0.15f*wire_scale}
Cw_top3 top3 vss {0.15f*wire_scale}
Cw_bot1 bot1 vss {0.15f*wire_scale}
Cw_bot2 bot2 vss {0.15f*wire_scale}
Cw_bot3 bot3 vss {0.15f*wire_scale}
Cw_en_mid en_mid vss {0.15f*wire_scale}
Cw_load_1 load_1 vss {0.15f*wire_scale}
Cw_load_2 load_2 vss {0.15f*wire_scale}
Cw_load_3 load_3 vss {0.15f*wire_scale}
Cw_band5_1 band5_1 vss {0.15f*wire_scale}
Cw_band4_1 band4_1 vss {0.15f*wire_scale}
Cw_band3_1 band3_1 vss {0.15f*wire_scale}
Cw_band2_1 band2_1 vss {0.15f*wire_scale}
Cw_band1_1 band1_1 vss {0.15f*wire_scale}
Cw_band0_1 band0_1 vss {0.15f*wire_scale}
Cw_band5_2 band5_2 vss {0.15f*wire_scale}
Cw_band4_2 band4_2 vss {0.15f*wire_scale}
Cw_band3_2 band3_2 vss {0.15f*wire_scale}
Cw_band2_2 band2_2 vss {0.15f*wire_scale}
Cw_band1_2 band1_2 vss {0.15f*wire_scale}
Cw_band0_2 band0_2 vss {0.15f*wire_scale}
Cw_band5_3 band5_3 vss {0.15f*wire_scale}
Cw_band4_3 band4_3 vss {0.15f*wire_scale}
Cw_band3_3 band3_3 vss {0.15f*wire_scale}
Cw_band2_3 band2_3 vss {0.15f*wire_scale}
Cw_band1_3 band1_3 vss {0.15f*wire_scale}
Cw_band0_3 band0_3 vss {0.15f*wire_scale}
Cw_tap tap vss {0.15f*wire_scale}
Cw_tapb tapb vss {0.15f*wire_scale}
.ends vco
