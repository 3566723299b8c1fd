.subckt dtc in c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 out last VDD VSS sigvt=0

* input
* 1 fin: a light load on the divider's output
Xinput in t0 VDD VSS dtc_inverter sigvt={sigvt} fins=1

* coarse chain
* Stage 1 takes t0 on its pull-down, since t0 leads the reset line. The line would
* still hold stage 1 down for about 20 to 40 ps after t0 has turned its pull-up on.
Xstage1 t0 t1 t0 VDD VSS dtc_stage sigvt={sigvt}
Xstage2 t1 t2 reset VDD VSS dtc_stage sigvt={sigvt}
Xstage3 t2 t3 reset VDD VSS dtc_stage sigvt={sigvt}
Xstage4 t3 t4 reset VDD VSS dtc_stage sigvt={sigvt}
Xstage5 t4 t5 reset VDD VSS dtc_stage sigvt={sigvt}
Xstage6 t5 t6 reset VDD VSS dtc_stage sigvt={sigvt}
Xstage7 t6 t7 reset VDD VSS dtc_stage sigvt={sigvt}
Xstage8 t7 t8 reset VDD VSS dtc_stage sigvt={sigvt}
Xstage9 t8 t9 reset VDD VSS dtc_stage sigvt={sigvt}
Xstage10 t9 t10 reset VDD VSS dtc_stage sigvt={sigvt}
Xstage11 t10 t11 reset VDD VSS dtc_stage sigvt={sigvt}
Xstage12 t11 t12 reset VDD VSS dtc_stage sigvt={sigvt}
Xstage13 t12 t13 reset VDD VSS dtc_stage sigvt={sigvt}
Xstage14 t13 t14 reset VDD VSS dtc_stage sigvt={sigvt}
Xstage15 t14 t15 reset VDD VSS dtc_stage sigvt={sigvt}
Ct0 t0 VSS {cwire}
Ct1 t1 VSS {cwire}
Ct2 t2 VSS {cwire}
Ct3 t3 VSS {cwire}
Ct4 t4 VSS {cwire}
Ct5 t5 VSS {cwire}
Ct6 t6 VSS {cwire}
Ct7 t7 VSS {cwire}
Ct8 t8 VSS {cwire}
Ct9 t9 VSS {cwire}
Ct10 t10 VSS {cwire}
Ct11 t11 VSS {cwire}
Ct12 t12 VSS {cwire}
Ct13 t13 VSS {cwire}
Ct14 t14 VSS {cwire}
Ct15 t15 VSS {cwire}

* reset line
* The falling input edge pulls stages 2 to 15 and l0 back at once through the reset line, so that
* only the rising edge runs down the chain. The line must fall before tap 1 does, or
* stage 2 would fight its own pull-up.
* 1 fin: a light load on t0, which the 1-fin input stage drives
Xrelease t0 release VDD VSS dtc_inverter sigvt={sigvt} fins=1
* 4 fins: fifteen 2-fin gates, the line falling 25 to 45 ps ahead of tap 1 (ff to ss)
Xreset release reset VDD VSS dtc_inverter sigvt={sigvt} fins=4
Crelease release VSS {cwire}
* the line runs the length of the chain, a wire load at each stage
Creset2 reset VSS {cwire}
Creset3 reset VSS {cwire}
Creset4 reset VSS {cwire}
Creset5 reset VSS {cwire}
Creset6 reset VSS {cwire}
Creset7 reset VSS {cwire}
Creset8 reset VSS {cwire}
Creset9 reset VSS {cwire}
Creset10 reset VSS {cwire}
Creset11 reset VSS {cwire}
Creset12 reset VSS {cwire}
Creset13 reset VSS {cwire}
Creset14 reset VSS {cwire}
Creset15 reset VSS {cwire}

* last, the later of tap 15 and out, then the phase detector's early flag
* A code register clocked by tap 15 alone would switch the fine loads under a large code's edge,
* and before the early flag of that edge had settled.
* Tap 15 drives a 1-fin pull-up alone, as every other tap drives the next stage's, and the
* reset line returns l0 with the stages. A 1-fin inverter here made the last step 1.6 ps long.
Nlast_rise l0 t15 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
* 2 fins: wins over the pull-up, which tap 15 holds on until it has returned
Nlast_reset l0 reset VSS VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
* 1 fin: out, the phase detector's fb net, sees one 1-fin gate pair, about a tenth of its load
Xlast_both l0 out both VDD VSS dtc_nand sigvt={sigvt}
Xlast_delay1 both e1 VDD VSS dtc_delay sigvt={sigvt}
Xlast_delay2 e1 e2 VDD VSS dtc_delay sigvt={sigvt}
Xlast_delay3 e2 e3 VDD VSS dtc_delay sigvt={sigvt}
Xlast_delay4 e3 e4 VDD VSS dtc_delay sigvt={sigvt}
* 4 fins: the clock of the code register
Xlast_driver e4 last VDD VSS dtc_inverter sigvt={sigvt} fins=4
Cl0 l0 VSS {cwire}
Cboth both VSS {cwire}
Ce1 e1 VSS {cwire}
Ce2 e2 VSS {cwire}
Ce3 e3 VSS {cwire}
Ce4 e4 VSS {cwire}

* tap buffers
* The mux hangs on buffers, not on the taps: a tap that drove the selected path
* would slow the chain behind it, and the tap spacing would depend on the code.
* 2 fins: drives four switches in series into the fine predriver
Xtap0 t0 u0 VDD VSS dtc_inverter sigvt={sigvt} fins=2
Xtap1 t1 u1 VDD VSS dtc_inverter sigvt={sigvt} fins=2
Xtap2 t2 u2 VDD VSS dtc_inverter sigvt={sigvt} fins=2
Xtap3 t3 u3 VDD VSS dtc_inverter sigvt={sigvt} fins=2
Xtap4 t4 u4 VDD VSS dtc_inverter sigvt={sigvt} fins=2
Xtap5 t5 u5 VDD VSS dtc_inverter sigvt={sigvt} fins=2
Xtap6 t6 u6 VDD VSS dtc_inverter sigvt={sigvt} fins=2
Xtap7 t7 u7 VDD VSS dtc_inverter sigvt={sigvt} fins=2
Xtap8 t8 u8 VDD VSS dtc_inverter sigvt={sigvt} fins=2
Xtap9 t9 u9 VDD VSS dtc_inverter sigvt={sigvt} fins=2
Xtap10 t10 u10 VDD VSS dtc_inverter sigvt={sigvt} fins=2
Xtap11 t11 u11 VDD VSS dtc_inverter sigvt={sigvt} fins=2
Xtap12 t12 u12 VDD VSS dtc_inverter sigvt={sigvt} fins=2
Xtap13 t13 u13 VDD VSS dtc_inverter sigvt={sigvt} fins=2
Xtap14 t14 u14 VDD VSS dtc_inverter sigvt={sigvt} fins=2
Xtap15 t15 u15 VDD VSS dtc_inverter sigvt={sigvt} fins=2
Cu0 u0 VSS {cwire}
Cu1 u1 VSS {cwire}
Cu2 u2 VSS {cwire}
Cu3 u3 VSS {cwire}
Cu4 u4 VSS {cwire}
Cu5 u5 VSS {cwire}
Cu6 u6 VSS {cwire}
Cu7 u7 VSS {cwire}
Cu8 u8 VSS {cwire}
Cu9 u9 VSS {cwire}
Cu10 u10 VSS {cwire}
Cu11 u11 VSS {cwire}
Cu12 u12 VSS {cwire}
Cu13 u13 VSS {cwire}
Cu14 u14 VSS {cwire}
Cu15 u15 VSS {cwire}

* coarse code inputs
* 1 fin for the logic, 2 fins for sixteen mux gates at most
Xcode6 c6 p6 VDD VSS dtc_inverter sigvt={sigvt} fins=1
Xtrue6 p6 s6 VDD VSS dtc_inverter sigvt={sigvt} fins=2
Cp6 p6 VSS {cwire}
Cs6 s6 VSS {cwire}
Xcode7 c7 p7 VDD VSS dtc_inverter sigvt={sigvt} fins=1
Xtrue7 p7 s7 VDD VSS dtc_inverter sigvt={sigvt} fins=2
Cp7 p7 VSS {cwire}
Cs7 s7 VSS {cwire}
Xcode8 c8 p8 VDD VSS dtc_inverter sigvt={sigvt} fins=1
Xtrue8 p8 s8 VDD VSS dtc_inverter sigvt={sigvt} fins=2
Cp8 p8 VSS {cwire}
Cs8 s8 VSS {cwire}
Xcode9 c9 p9 VDD VSS dtc_inverter sigvt={sigvt} fins=1
Xtrue9 p9 s9 VDD VSS dtc_inverter sigvt={sigvt} fins=2
Cp9 p9 VSS {cwire}
Cs9 s9 VSS {cwire}

* tap mux, one level per coarse bit
* Change the code only between last rising and in falling, when every tap holds
* the same level. A change while an edge is in the chain can pull out low and
* raise it again.
Xgate1_0a u0 m1_0 p6 s6 VDD VSS dtc_switch sigvt={sigvt}
Xgate1_0b u1 m1_0 s6 p6 VDD VSS dtc_switch sigvt={sigvt}
Cm1_0 m1_0 VSS {cwire}
Xgate1_1a u2 m1_1 p6 s6 VDD VSS dtc_switch sigvt={sigvt}
Xgate1_1b u3 m1_1 s6 p6 VDD VSS dtc_switch sigvt={sigvt}
Cm1_1 m1_1 VSS {cwire}
Xgate1_2a u4 m1_2 p6 s6 VDD VSS dtc_switch sigvt={sigvt}
Xgate1_2b u5 m1_2 s6 p6 VDD VSS dtc_switch sigvt={sigvt}
Cm1_2 m1_2 VSS {cwire}
Xgate1_3a u6 m1_3 p6 s6 VDD VSS dtc_switch sigvt={sigvt}
Xgate1_3b u7 m1_3 s6 p6 VDD VSS dtc_switch sigvt={sigvt}
Cm1_3 m1_3 VSS {cwire}
Xgate1_4a u8 m1_4 p6 s6 VDD VSS dtc_switch sigvt={sigvt}
Xgate1_4b u9 m1_4 s6 p6 VDD VSS dtc_switch sigvt={sigvt}
Cm1_4 m1_4 VSS {cwire}
Xgate1_5a u10 m1_5 p6 s6 VDD VSS dtc_switch sigvt={sigvt}
Xgate1_5b u11 m1_5 s6 p6 VDD VSS dtc_switch sigvt={sigvt}
Cm1_5 m1_5 VSS {cwire}
Xgate1_6a u12 m1_6 p6 s6 VDD VSS dtc_switch sigvt={sigvt}
Xgate1_6b u13 m1_6 s6 p6 VDD VSS dtc_switch sigvt={sigvt}
Cm1_6 m1_6 VSS {cwire}
Xgate1_7a u14 m1_7 p6 s6 VDD VSS dtc_switch sigvt={sigvt}
Xgate1_7b u15 m1_7 s6 p6 VDD VSS dtc_switch sigvt={sigvt}
Cm1_7 m1_7 VSS {cwire}
Xgate2_0a m1_0 m2_0 p7 s7 VDD VSS dtc_switch sigvt={sigvt}
Xgate2_0b m1_1 m2_0 s7 p7 VDD VSS dtc_switch sigvt={sigvt}
Cm2_0 m2_0 VSS {cwire}
Xgate2_1a m1_2 m2_1 p7 s7 VDD VSS dtc_switch sigvt={sigvt}
Xgate2_1b m1_3 m2_1 s7 p7 VDD VSS dtc_switch sigvt={sigvt}
Cm2_1 m2_1 VSS {cwire}
Xgate2_2a m1_4 m2_2 p7 s7 VDD VSS dtc_switch sigvt={sigvt}
Xgate2_2b m1_5 m2_2 s7 p7 VDD VSS dtc_switch sigvt={sigvt}
Cm2_2 m2_2 VSS {cwire}
Xgate2_3a m1_6 m2_3 p7 s7 VDD VSS dtc_switch sigvt={sigvt}
Xgate2_3b m1_7 m2_3 s7 p7 VDD VSS dtc_switch sigvt={sigvt}
Cm2_3 m2_3 VSS {cwire}
Xgate3_0a m2_0 m3_0 p8 s8 VDD VSS dtc_switch sigvt={sigvt}
Xgate3_0b m2_1 m3_0 s8 p8 VDD VSS dtc_switch sigvt={sigvt}
Cm3_0 m3_0 VSS {cwire}
Xgate3_1a m2_2 m3_1 p8 s8 VDD VSS dtc_switch sigvt={sigvt}
Xgate3_1b m2_3 m3_1 s8 p8 VDD VSS dtc_switch sigvt={sigvt}
Cm3_1 m3_1 VSS {cwire}
Xgate4_0a m3_0 mx p9 s9 VDD VSS dtc_switch sigvt={sigvt}
Xgate4_0b m3_1 mx s9 p9 VDD VSS dtc_switch sigvt={sigvt}
Cmx mx VSS {cwire}

* fine load node
* 4 fins: predriver into 38 fins of gate
Xfine0 mx r0 VDD VSS dtc_inverter sigvt={sigvt} fins=4
* 19 fins: sets the fine span to about 1.4 coarse steps at ff
Xfine1 r0 f VDD VSS dtc_inverter sigvt={sigvt} fins=19
Cr0 r0 VSS {cwire}
Cf f VSS {cwire}
* The fixed load slows the bare edge so that each switched load counts in full
* at every code; without it the small bits lose up to 10% to their switch.
Cfixed f VSS {192f*cscale}

* fine code inputs and switched loads
* 3 fF units with 8 switch fins each, large against the wire load of each load net
* Each gate driver has an eighth of its switch's fins, so that the fine node
* kicks every switch gate alike. With 1-fin drivers the largest bit came out 3% light at ff.
Xcode0 c0 a0 VDD VSS dtc_inverter sigvt={sigvt} fins=1
Xhold0 a0 g0 VDD VSS dtc_inverter sigvt={sigvt} fins=1
Nswitch0 f g0 w0 VSS nmos_lvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Cload0 w0 VSS {3f*cscale}
Ca0 a0 VSS {cwire}
Cg0 g0 VSS {cwire}
Cw0 w0 VSS {cwire}
Xcode1 c1 a1 VDD VSS dtc_inverter sigvt={sigvt} fins=1
Xhold1 a1 g1 VDD VSS dtc_inverter sigvt={sigvt} fins=2
Nswitch1 f g1 w1 VSS nmos_lvt l=20n nfin=16 delvtrand={sigvt*agauss(0,1,1)}
Cload1 w1 VSS {6f*cscale}
Ca1 a1 VSS {cwire}
Cg1 g1 VSS {cwire}
Cw1 w1 VSS {cwire}
Xcode2 c2 a2 VDD VSS dtc_inverter sigvt={sigvt} fins=1
Xhold2 a2 g2 VDD VSS dtc_inverter sigvt={sigvt} fins=4
Nswitch2 f g2 w2 VSS nmos_lvt l=20n nfin=32 delvtrand={sigvt*agauss(0,1,1)}
Cload2 w2 VSS {12f*cscale}
Ca2 a2 VSS {cwire}
Cg2 g2 VSS {cwire}
Cw2 w2 VSS {cwire}
Xcode3 c3 a3 VDD VSS dtc_inverter sigvt={sigvt} fins=1
Xhold3 a3 g3 VDD VSS dtc_inverter sigvt={sigvt} fins=8
Nswitch3 f g3 w3 VSS nmos_lvt l=20n nfin=64 delvtrand={sigvt*agauss(0,1,1)}
Cload3 w3 VSS {24f*cscale}
Ca3 a3 VSS {cwire}
Cg3 g3 VSS {cwire}
Cw3 w3 VSS {cwire}
Xcode4 c4 a4 VDD VSS dtc_inverter sigvt={sigvt} fins=1
Xhold4 a4 g4 VDD VSS dtc_inverter sigvt={sigvt} fins=16
Nswitch4 f g4 w4 VSS nmos_lvt l=20n nfin=128 delvtrand={sigvt*agauss(0,1,1)}
Cload4 w4 VSS {48f*cscale}
Ca4 a4 VSS {cwire}
Cg4 g4 VSS {cwire}
Cw4 w4 VSS {cwire}
Xcode5 c5 a5 VDD VSS dtc_inverter sigvt={sigvt} fins=1
Xhold5 a5 g5 VDD VSS dtc_inverter sigvt={sigvt} fins=32
Nswitch5 f g5 w5 VSS nmos_lvt l=20n nfin=256 delvtrand={sigvt*agauss(0,1,1)}
Cload5 w5 VSS {96f*cscale}
Ca5 a5 VSS {cwire}
Cg5 g5 VSS {cwire}
Cw5 w5 VSS {cwire}

* output to the phase detector
* 2 and 4 fins: two flip-flop clock pins
Xout0 f o0 VDD VSS dtc_inverter sigvt={sigvt} fins=2
Xout1 o0 out VDD VSS dtc_inverter sigvt={sigvt} fins=4
Co0 o0 VSS {cwire}
* 1 fF: the route to the phase detector. The output falls long after the return has ended, so a
* 20 ps step can take the flop's clock pin across, and with the net bare Newton failed on that step.
Croute out VSS {1f*cscale}
.ends

.subckt dtc_stage a y reset VDD VSS sigvt=0
* The previous tap pulls s up on the rising input edge, and the reset line pulls it back on the
* falling one. From the line's fall until the edge arrives, s keeps its low level on its own
* charge, for at most the chain's delay.
* 1 fin into 94 fins of varactor: about 47.5 ps a stage at ff, tracking the devices alone
Nrise s a VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
* 2 fins: wins over the pull-up, which the previous tap holds on until that tap has returned
Nreset s reset VSS VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
* 12 and 82 fins: the steps of the 27-fin dummy gate they replace, within 0.8% at tt, ss and ff,
* so the coarse step rounds to the same count of fine steps. The dummy's bare output switched
* within a picosecond and held the loop decks' time steps short.
Nload_p VDD s VDD VDD pmos_lvt l=20n nfin=12 delvtrand={sigvt*agauss(0,1,1)}
Nload_n VSS s VSS VSS nmos_lvt l=20n nfin=82 delvtrand={sigvt*agauss(0,1,1)}
Xfast s y VDD VSS dtc_inverter sigvt={sigvt} fins=1
Cs s VSS {cwire}
.ends

.subckt dtc_delay a y VDD VSS sigvt=0
* 1 fin into a 40-fin varactor: four stages trail the phase detector's early flag by about
* a fifth, and track its flops over corners
Xdrive a y VDD VSS dtc_inverter sigvt={sigvt} fins=1
* 40 fins: four stages give the delay of 16-fin dummy gates within 2 ps at tt, ss and ff
Nload VDD y VDD VDD pmos_lvt l=20n nfin=40 delvtrand={sigvt*agauss(0,1,1)}
.ends

.subckt dtc_nand a b y VDD VSS sigvt=0
Npa y a VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Npb y b VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nna y b stack VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nnb stack a VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Cstack stack VSS {cwire}
.ends

.subckt dtc_switch a y on off VDD VSS sigvt=0
* 2 fins each way: four in series add about 20 ps
Nn a on y VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Np a off y VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
.ends

.subckt dtc_inverter a y VDD VSS sigvt=0 fins=1
Nn y a VSS VSS nmos_lvt l=20n nfin={fins} delvtrand={sigvt*agauss(0,1,1)}
Np y a VDD VDD pmos_lvt l=20n nfin={fins} delvtrand={sigvt*agauss(0,1,1)}
.ends
