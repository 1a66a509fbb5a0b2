* three-stage current-starved ring with binary band capacitors
* junction area and perimeter of one fin, 7 nm by the 34 nm between 20 nm gates on the 54 nm pitch
.param fin_area=238e-18 fin_perimeter=82e-9

.subckt vco vdd vss vctrl band5 band4 band3 band2 band1 band0 range1 range0 en nbias out outb

* master diode
* 128 fins put vp near 0.42 V, which keeps both tuning devices in saturation over the window
* The reference branch carries 0.6 of a stage's starve current. Every stage copies the branch's own
* noise, and its share of the jitter falls as the root of this current (about 2 ps at 5 GHz).
Npdiode vp vp vdd vdd pmos_slvt l=20n nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perimeter} pdej={128*fin_perimeter}

* standby: vp parked at vdd, which also cuts the vn mirror and the tuning pmos
Nen_b_p en_b en vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nen_b_n en_b en vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Npark_vp vp bias_on vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Npark_vn vn en_b vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
* The switch cuts the stacks and the tuning nmos from vp. The stacks' current still follows their
* drain voltage, so the switch is wide: at 1024 fins its drop slows the ring by about 0.1 %.
Nstack_switch vp bias_on stack_top vss nmos_slvt l=20n nfin=1024 asej={1024*fin_area} adej={1024*fin_area} psej={1024*fin_perimeter} pdej={1024*fin_perimeter}

* weak wake edge
* The cut switches turn on from a deliberately weak stage, so that the ring's bias comes up over a few
* hundred ps instead of stepping the stacks' current within one time step.
* one fin, so vp falls to its running level in about 250 ps at tt. A slower edge leaves the ring's first
* cycles slow, which the block runs' count from rise 6 would read as the preset.
Nbias_on_p bias_on en_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nbias_on_n bias_on en_b vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}

* ring release after the bias
* The stage parks and stage 1's enable devices follow bias_on through two more one-fin inverters, so the
* ring stays parked while vp and vn settle and starts on a soft edge that no source drives.
Nrun_b_p run_b bias_on vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nrun_b_n run_b bias_on vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nrun_p run run_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nrun_n run run_b vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}

* fixed current from nbias
* 112 units always, 48 more on range0, 112 more on range1 (0.7, 1.0, 1.4, 1.7 of 640 uA)
Nbase_top stack_top nbias base_mid vss nmos_lvt l=20n nfin=224 asej={224*fin_area} adej={224*fin_area} psej={224*fin_perimeter} pdej={224*fin_perimeter}
Nbase_bot base_mid nbias vss vss nmos_lvt l=20n nfin=224 asej={224*fin_area} adej=0 psej={224*fin_perimeter} pdej=0
Nrange0_switch stack_top range0 range0_top vss nmos_lvt l=20n nfin=64 asej=0 adej={64*fin_area} psej=0 pdej={64*fin_perimeter}
Nrange0_top range0_top nbias range0_mid vss nmos_lvt l=20n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_perimeter} pdej={96*fin_perimeter}
Nrange0_bot range0_mid nbias vss vss nmos_lvt l=20n nfin=96 asej={96*fin_area} adej=0 psej={96*fin_perimeter} pdej=0
Nrange1_switch stack_top range1 range1_top vss nmos_lvt l=20n nfin=64 asej=0 adej={64*fin_area} psej=0 pdej={64*fin_perimeter}
Nrange1_top range1_top nbias range1_mid vss nmos_lvt l=20n nfin=224 asej={224*fin_area} adej={224*fin_area} psej={224*fin_perimeter} pdej={224*fin_perimeter}
Nrange1_bot range1_mid nbias vss vss nmos_lvt l=20n nfin=224 asej={224*fin_area} adej=0 psej={224*fin_perimeter} pdej=0

* wake charge compensation
* The stacks' gates give up charge to nbias when their drains rise on a wake, and the filter keeps
* that kick for 40 us. A gate capacitor on nbias for each stack takes the same charge back, because
* its channel falls to vss on the same wake whenever that stack is in use.
* The channels stand at 9/14 of vdd in standby, not at vdd. From there the capacitors' gate leakage
* moves nbias between standby and wake as much as the stacks' own leakage does, with the opposite
* sign, so a wake from a long standby also lands on the running level.
Rcomp_top vdd comp_level {250k*res_scale}
Rcomp_bottom comp_level vss {450k*res_scale}
Ncomp_drive_p comp_drive bias_on comp_level vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Ncomp_drive_n comp_drive bias_on vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Ncomp_base comp_drive nbias comp_drive vss nmos_lvt l=20n nfin=137 asej={137*fin_area} adej={137*fin_area} psej={137*fin_perimeter} pdej={137*fin_perimeter}
Ncomp_range0 comp_range0 nbias comp_range0 vss nmos_lvt l=20n nfin=46 asej={46*fin_area} adej={46*fin_area} psej={46*fin_perimeter} pdej={46*fin_perimeter}
Ncomp_range1 comp_range1 nbias comp_range1 vss nmos_lvt l=20n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_perimeter} pdej={96*fin_perimeter}
* each range's capacitor follows comp_drive while its bit is high and sits at vdd otherwise
Nrange0_b_p range0_b range0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nrange0_b_n range0_b range0 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ncomp_range0_pass_n comp_range0 range0 comp_drive vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Ncomp_range0_pass_p comp_range0 range0_b comp_drive vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Ncomp_range0_idle comp_range0 range0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nrange1_b_p range1_b range1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nrange1_b_n range1_b range1 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ncomp_range1_pass_n comp_range1 range1 comp_drive vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Ncomp_range1_pass_p comp_range1 range1_b comp_drive vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Ncomp_range1_idle comp_range1 range1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}

* tuning transconductor
* The nmos adds current as vctrl rises and the pmos, feeding vp, takes current away. The slope of
* their sum stays within about 20 % across the window even though each device alone is
* nearly off at one end of it. R is about half of each side's degeneration at vmid.
* R is 2.0k to hold Kvco at the kept band, because the junction terms leave f rising a little less than
* in proportion to the stage current.
Ntune_n stack_top vctrl tune_ns vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Rtune_n tune_ns vss {2.0k*res_scale}
Ntune_p vp vctrl tune_ps vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Rtune_p vdd tune_ps {2.0k*res_scale}

* nmos starve bias
Nmirror vn vp vdd vdd pmos_slvt l=20n nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perimeter} pdej={128*fin_perimeter}
Nndiode vn vn vss vss nmos_slvt l=20n nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perimeter} pdej={128*fin_perimeter}

* stage 1, nand with en
* starve devices at 1.7 times the master diode
Nstarve_p1 top1 vp vdd vdd pmos_slvt l=20n nfin=216 asej={216*fin_area} adej={216*fin_area} psej={216*fin_perimeter} pdej={216*fin_perimeter}
* 160 slvt fins so the switches pass the starve current early in the input ramp
Ninv_p1 ring1 ring3 top1 vdd pmos_slvt l=20n nfin=160 asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter}
* enable pull-up only holds ring1 high when stopped, so it stays small
Nen_p ring1 run top1 vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
* The parks hold every top node at vdd and every bottom node at vss when stopped, so ring1 and ring3
* stay high and ring2 low through devices that are on, while vp and vn have cut the starve devices.
Npark_top1 top1 run vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Npark_bot1 bot1 run_b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Ninv_n1 ring1 ring3 en_mid vss nmos_slvt l=20n nfin=160 asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter}
Nen_n en_mid run bot1 vss nmos_slvt l=20n nfin=160 asej={160*fin_area} adej=0 psej={160*fin_perimeter} pdej=0
Nstarve_n1 bot1 vn vss vss nmos_slvt l=20n nfin=216 asej={216*fin_area} adej={216*fin_area} psej={216*fin_perimeter} pdej={216*fin_perimeter}

* stage 2
Nstarve_p2 top2 vp vdd vdd pmos_slvt l=20n nfin=216 asej={216*fin_area} adej={216*fin_area} psej={216*fin_perimeter} pdej={216*fin_perimeter}
Ninv_p2 ring2 ring1 top2 vdd pmos_slvt l=20n nfin=160 asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter}
Ninv_n2 ring2 ring1 bot2 vss nmos_slvt l=20n nfin=160 asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter}
Nstarve_n2 bot2 vn vss vss nmos_slvt l=20n nfin=216 asej={216*fin_area} adej={216*fin_area} psej={216*fin_perimeter} pdej={216*fin_perimeter}
Npark_top2 top2 run vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Npark_bot2 bot2 run_b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}

* stage 3
Nstarve_p3 top3 vp vdd vdd pmos_slvt l=20n nfin=216 asej={216*fin_area} adej={216*fin_area} psej={216*fin_perimeter} pdej={216*fin_perimeter}
Ninv_p3 ring3 ring2 top3 vdd pmos_slvt l=20n nfin=160 asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter}
Ninv_n3 ring3 ring2 bot3 vss nmos_slvt l=20n nfin=160 asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter}
Nstarve_n3 bot3 vn vss vss nmos_slvt l=20n nfin=216 asej={216*fin_area} adej={216*fin_area} psej={216*fin_perimeter} pdej={216*fin_perimeter}
Npark_top3 top3 run vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Npark_bot3 bot3 run_b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}

* band capacitors on ring1
* gate capacitor and its switch, 40 fins per code step; the switch grounds the channel
* The keeper pulls the channel to vdd while the bit is low, so the off capacitor sits at a fixed level
* instead of floating and drifting on leakage.
* The junctions hold an off channel near vdd, so the off capacitor still loads the ring node through its
* gate overlap. That load stands in for a fixed ring capacitor, and the 40-fin step keeps the centre
* codes at their frequency.
Ncap5_1 band5_1 ring1 band5_1 vss nmos_lvt l=20n nfin=1280 asej={1280*fin_area} adej={1280*fin_area} psej={1280*fin_perimeter} pdej={1280*fin_perimeter}
Nswitch5_1 band5_1 band5 vss vss nmos_lvt l=20n nfin=1280 asej={1280*fin_area} adej={1280*fin_area} psej={1280*fin_perimeter} pdej={1280*fin_perimeter}
Nkeep5_1 band5_1 band5 vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Ncap4_1 band4_1 ring1 band4_1 vss nmos_lvt l=20n nfin=640 asej={640*fin_area} adej={640*fin_area} psej={640*fin_perimeter} pdej={640*fin_perimeter}
Nswitch4_1 band4_1 band4 vss vss nmos_lvt l=20n nfin=640 asej={640*fin_area} adej={640*fin_area} psej={640*fin_perimeter} pdej={640*fin_perimeter}
Nkeep4_1 band4_1 band4 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Ncap3_1 band3_1 ring1 band3_1 vss nmos_lvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter}
Nswitch3_1 band3_1 band3 vss vss nmos_lvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter}
Nkeep3_1 band3_1 band3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ncap2_1 band2_1 ring1 band2_1 vss nmos_lvt l=20n nfin=160 asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter}
Nswitch2_1 band2_1 band2 vss vss nmos_lvt l=20n nfin=160 asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter}
Nkeep2_1 band2_1 band2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ncap1_1 band1_1 ring1 band1_1 vss nmos_lvt l=20n nfin=80 asej={80*fin_area} adej={80*fin_area} psej={80*fin_perimeter} pdej={80*fin_perimeter}
Nswitch1_1 band1_1 band1 vss vss nmos_lvt l=20n nfin=80 asej={80*fin_area} adej={80*fin_area} psej={80*fin_perimeter} pdej={80*fin_perimeter}
Nkeep1_1 band1_1 band1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ncap0_1 band0_1 ring1 band0_1 vss nmos_lvt l=20n nfin=40 asej={40*fin_area} adej={40*fin_area} psej={40*fin_perimeter} pdej={40*fin_perimeter}
Nswitch0_1 band0_1 band0 vss vss nmos_lvt l=20n nfin=40 asej={40*fin_area} adej={40*fin_area} psej={40*fin_perimeter} pdej={40*fin_perimeter}
Nkeep0_1 band0_1 band0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}

* band capacitors on ring2
Ncap5_2 band5_2 ring2 band5_2 vss nmos_lvt l=20n nfin=1280 asej={1280*fin_area} adej={1280*fin_area} psej={1280*fin_perimeter} pdej={1280*fin_perimeter}
Nswitch5_2 band5_2 band5 vss vss nmos_lvt l=20n nfin=1280 asej={1280*fin_area} adej={1280*fin_area} psej={1280*fin_perimeter} pdej={1280*fin_perimeter}
Nkeep5_2 band5_2 band5 vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Ncap4_2 band4_2 ring2 band4_2 vss nmos_lvt l=20n nfin=640 asej={640*fin_area} adej={640*fin_area} psej={640*fin_perimeter} pdej={640*fin_perimeter}
Nswitch4_2 band4_2 band4 vss vss nmos_lvt l=20n nfin=640 asej={640*fin_area} adej={640*fin_area} psej={640*fin_perimeter} pdej={640*fin_perimeter}
Nkeep4_2 band4_2 band4 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Ncap3_2 band3_2 ring2 band3_2 vss nmos_lvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter}
Nswitch3_2 band3_2 band3 vss vss nmos_lvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter}
Nkeep3_2 band3_2 band3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ncap2_2 band2_2 ring2 band2_2 vss nmos_lvt l=20n nfin=160 asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter}
Nswitch2_2 band2_2 band2 vss vss nmos_lvt l=20n nfin=160 asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter}
Nkeep2_2 band2_2 band2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ncap1_2 band1_2 ring2 band1_2 vss nmos_lvt l=20n nfin=80 asej={80*fin_area} adej={80*fin_area} psej={80*fin_perimeter} pdej={80*fin_perimeter}
Nswitch1_2 band1_2 band1 vss vss nmos_lvt l=20n nfin=80 asej={80*fin_area} adej={80*fin_area} psej={80*fin_perimeter} pdej={80*fin_perimeter}
Nkeep1_2 band1_2 band1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ncap0_2 band0_2 ring2 band0_2 vss nmos_lvt l=20n nfin=40 asej={40*fin_area} adej={40*fin_area} psej={40*fin_perimeter} pdej={40*fin_perimeter}
Nswitch0_2 band0_2 band0 vss vss nmos_lvt l=20n nfin=40 asej={40*fin_area} adej={40*fin_area} psej={40*fin_perimeter} pdej={40*fin_perimeter}
Nkeep0_2 band0_2 band0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}

* band capacitors on ring3
Ncap5_3 band5_3 ring3 band5_3 vss nmos_lvt l=20n nfin=1280 asej={1280*fin_area} adej={1280*fin_area} psej={1280*fin_perimeter} pdej={1280*fin_perimeter}
Nswitch5_3 band5_3 band5 vss vss nmos_lvt l=20n nfin=1280 asej={1280*fin_area} adej={1280*fin_area} psej={1280*fin_perimeter} pdej={1280*fin_perimeter}
Nkeep5_3 band5_3 band5 vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Ncap4_3 band4_3 ring3 band4_3 vss nmos_lvt l=20n nfin=640 asej={640*fin_area} adej={640*fin_area} psej={640*fin_perimeter} pdej={640*fin_perimeter}
Nswitch4_3 band4_3 band4 vss vss nmos_lvt l=20n nfin=640 asej={640*fin_area} adej={640*fin_area} psej={640*fin_perimeter} pdej={640*fin_perimeter}
Nkeep4_3 band4_3 band4 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Ncap3_3 band3_3 ring3 band3_3 vss nmos_lvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter}
Nswitch3_3 band3_3 band3 vss vss nmos_lvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter}
Nkeep3_3 band3_3 band3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ncap2_3 band2_3 ring3 band2_3 vss nmos_lvt l=20n nfin=160 asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter}
Nswitch2_3 band2_3 band2 vss vss nmos_lvt l=20n nfin=160 asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter}
Nkeep2_3 band2_3 band2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ncap1_3 band1_3 ring3 band1_3 vss nmos_lvt l=20n nfin=80 asej={80*fin_area} adej={80*fin_area} psej={80*fin_perimeter} pdej={80*fin_perimeter}
Nswitch1_3 band1_3 band1 vss vss nmos_lvt l=20n nfin=80 asej={80*fin_area} adej={80*fin_area} psej={80*fin_perimeter} pdej={80*fin_perimeter}
Nkeep1_3 band1_3 band1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ncap0_3 band0_3 ring3 band0_3 vss nmos_lvt l=20n nfin=40 asej={40*fin_area} adej={40*fin_area} psej={40*fin_perimeter} pdej={40*fin_perimeter}
Nswitch0_3 band0_3 band0 vss vss nmos_lvt l=20n nfin=40 asej={40*fin_area} adej={40*fin_area} psej={40*fin_perimeter} pdej={40*fin_perimeter}
Nkeep0_3 band0_3 band0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}

* output buffers
* first inverter is small to load ring3 lightly
Nbuffer_p1 tap ring3 vdd vdd pmos_lvt l=20n nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_perimeter} pdej={10*fin_perimeter}
Nbuffer_n1 tap ring3 vss vss nmos_lvt l=20n nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_perimeter} pdej={10*fin_perimeter}
Nbuffer_p2 out tap vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Nbuffer_n2 out tap vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Nbuffer_p3 tapb tap vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Nbuffer_n3 tapb tap vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Nbuffer_p4 outb tapb vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Nbuffer_n4 outb tapb vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}

* local wire loads
Cw_vp vp vss {0.15f*wire_scale}
Cw_vn vn vss {0.15f*wire_scale}
Cw_stack_top stack_top vss {0.15f*wire_scale}
Cw_en_b en_b vss {0.15f*wire_scale}
Cw_bias_on bias_on vss {0.15f*wire_scale}
Cw_run_b run_b vss {0.15f*wire_scale}
Cw_run run vss {0.15f*wire_scale}
Cw_comp_level comp_level vss {0.15f*wire_scale}
Cw_comp_drive comp_drive vss {0.15f*wire_scale}
Cw_comp_range0 comp_range0 vss {0.15f*wire_scale}
Cw_comp_range1 comp_range1 vss {0.15f*wire_scale}
Cw_range0_b range0_b vss {0.15f*wire_scale}
Cw_range1_b range1_b vss {0.15f*wire_scale}
Cw_base_mid base_mid vss {0.15f*wire_scale}
Cw_range0_top range0_top vss {0.15f*wire_scale}
Cw_range0_mid range0_mid vss {0.15f*wire_scale}
Cw_range1_top range1_top vss {0.15f*wire_scale}
Cw_range1_mid range1_mid vss {0.15f*wire_scale}
Cw_tune_ns tune_ns vss {0.15f*wire_scale}
Cw_tune_ps tune_ps vss {0.15f*wire_scale}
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
