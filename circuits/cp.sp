.subckt cp up dn icp0 icp1 icp2 ibp vctrl integ force0 force1 vmid vlo vhi VDD VSS sigvt=0
* ibp takes 20 uA at tt (vmid over 17.5 kohm) sourced by the bias block
* I_cp is 8.73 uA x 1.155^code, centred on k_f of 0.73 per V at code 3.5

* mode decode
Xf0 force0 force0_n VDD VSS cp_inverter sigvt={sigvt}
Xf1 force1 force1_n VDD VSS cp_inverter sigvt={sigvt}
Xenable force0 force1 enable VDD VSS cp_nor sigvt={sigvt}
Xlo_n force0 force1_n lo_n VDD VSS cp_nand sigvt={sigvt}
Xmid_n force0_n force1 mid_n VDD VSS cp_nand sigvt={sigvt}
Xhi_n force0 force1 hi_n VDD VSS cp_nand sigvt={sigvt}
Xlo lo_n lo VDD VSS cp_inverter sigvt={sigvt}
Xmid mid_n mid VDD VSS cp_inverter sigvt={sigvt}
Xhi hi_n hi VDD VSS cp_inverter sigvt={sigvt}

* steering drive
Xup_n up enable up_n VDD VSS cp_nand sigvt={sigvt}
Xup_on up_n up_gate VDD VSS cp_pass sigvt={sigvt}
Xup_off up_n up_spill VDD VSS cp_steer_inverter sigvt={sigvt}
Xdn_n dn enable dn_n VDD VSS cp_nand sigvt={sigvt}
Xdn_on dn_n dn_gate VDD VSS cp_steer_inverter sigvt={sigvt}
Xdn_off dn_n dn_spill VDD VSS cp_pass sigvt={sigvt}

* trim decode, segment j on while the code is below j
Xc2 icp2 c2_n VDD VSS cp_inverter sigvt={sigvt}
Xand10_n icp1 icp0 and10_n VDD VSS cp_nand sigvt={sigvt}
Xand10 and10_n and10 VDD VSS cp_inverter sigvt={sigvt}
Xor10_n icp1 icp0 or10_n VDD VSS cp_nor sigvt={sigvt}
Xor10 or10_n or10 VDD VSS cp_inverter sigvt={sigvt}
Xt1 icp0 icp1 icp2 below1 VDD VSS cp_nor3 sigvt={sigvt}
Xt2 icp1 icp2 below2 VDD VSS cp_nor sigvt={sigvt}
Xt3 and10 icp2 below3 VDD VSS cp_nor sigvt={sigvt}
Xt5 or10 icp2 below5 VDD VSS cp_nand sigvt={sigvt}
Xt6 icp1 icp2 below6 VDD VSS cp_nand sigvt={sigvt}
Xt7 icp0 icp1 icp2 below7 VDD VSS cp_nand3 sigvt={sigvt}

* reference, wide-swing cascode with switched fins
* fins 20 + 7 7 5 5 4 4 3: 55 to 20 for 1.155 per code
* 20 fins at 240 nm: always-on base at the pump's length and density
NNref_base y_ref ibp VSS VSS nmos_lvt l=240n nfin=20 delvtrand={sigvt*agauss(0,1,1)}
NNref_cascode ibp cascode_gate y_ref VSS nmos_lvt l=20n nfin=20 delvtrand={sigvt*agauss(0,1,1)}
Xseg1 below1 ibp cascode_gate VDD VSS cp_segment fins=7 sigvt={sigvt}
Xseg2 below2 ibp cascode_gate VDD VSS cp_segment fins=7 sigvt={sigvt}
Xseg3 below3 ibp cascode_gate VDD VSS cp_segment fins=5 sigvt={sigvt}
Xseg4 c2_n ibp cascode_gate VDD VSS cp_segment fins=5 sigvt={sigvt}
Xseg5 below5 ibp cascode_gate VDD VSS cp_segment fins=4 sigvt={sigvt}
Xseg6 below6 ibp cascode_gate VDD VSS cp_segment fins=4 sigvt={sigvt}
Xseg7 below7 ibp cascode_gate VDD VSS cp_segment fins=3 sigvt={sigvt}

* bias branches
* 8 fins at 240 nm: pmos gate bias at reference density
NNbias gp_bias ibp VSS VSS nmos_lvt l=240n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
NPbias gp_bias gp_bias VDD VDD pmos_lvt l=40n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
* 4 fins into 1 fin at 4x length: cascode gate about 0.1 V above the cascodes
NPcascode cascode_gate gp_bias VDD VDD pmos_lvt l=40n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
NNcascode cascode_gate cascode_gate VSS VSS nmos_lvt l=80n nfin=1 delvtrand={sigvt*agauss(0,1,1)}

* pump
* Every device instance has its own 10 mV threshold offset whatever its size. At 40 nm the
* sources ran in weak inversion at 30% current per 10 mV, and up and dn parted by up to
* 58 ps over the reset overlap. The 240 nm length raises the overdrive for about 15% per
* 10 mV, and splitting each source into instances averages their offsets. At 320 nm the
* code 7 current fell 8% at the window's edges at ss.
* 24 instances of 1 fin at 240 nm: 8.7 to 24 uA, 0.12 V from y to ground
NNsource1 y ibp VSS VSS nmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNsource2 y ibp VSS VSS nmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNsource3 y ibp VSS VSS nmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNsource4 y ibp VSS VSS nmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNsource5 y ibp VSS VSS nmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNsource6 y ibp VSS VSS nmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNsource7 y ibp VSS VSS nmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNsource8 y ibp VSS VSS nmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNsource9 y ibp VSS VSS nmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNsource10 y ibp VSS VSS nmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNsource11 y ibp VSS VSS nmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNsource12 y ibp VSS VSS nmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNsource13 y ibp VSS VSS nmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNsource14 y ibp VSS VSS nmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNsource15 y ibp VSS VSS nmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNsource16 y ibp VSS VSS nmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNsource17 y ibp VSS VSS nmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNsource18 y ibp VSS VSS nmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNsource19 y ibp VSS VSS nmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNsource20 y ibp VSS VSS nmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNsource21 y ibp VSS VSS nmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNsource22 y ibp VSS VSS nmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNsource23 y ibp VSS VSS nmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNsource24 y ibp VSS VSS nmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
* 24 instances of 1 fin: split as the sources, since a cascode offset moves y
NNcascode_out1 z cascode_gate y VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNcascode_out2 z cascode_gate y VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNcascode_out3 z cascode_gate y VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNcascode_out4 z cascode_gate y VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNcascode_out5 z cascode_gate y VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNcascode_out6 z cascode_gate y VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNcascode_out7 z cascode_gate y VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNcascode_out8 z cascode_gate y VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNcascode_out9 z cascode_gate y VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNcascode_out10 z cascode_gate y VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNcascode_out11 z cascode_gate y VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNcascode_out12 z cascode_gate y VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNcascode_out13 z cascode_gate y VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNcascode_out14 z cascode_gate y VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNcascode_out15 z cascode_gate y VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNcascode_out16 z cascode_gate y VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNcascode_out17 z cascode_gate y VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNcascode_out18 z cascode_gate y VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNcascode_out19 z cascode_gate y VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNcascode_out20 z cascode_gate y VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNcascode_out21 z cascode_gate y VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNcascode_out22 z cascode_gate y VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNcascode_out23 z cascode_gate y VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNcascode_out24 z cascode_gate y VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
* 24 instances of 1 fin at 240 nm: the dn sources' density and averaging
NPsource1 p gp VDD VDD pmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NPsource2 p gp VDD VDD pmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NPsource3 p gp VDD VDD pmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NPsource4 p gp VDD VDD pmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NPsource5 p gp VDD VDD pmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NPsource6 p gp VDD VDD pmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NPsource7 p gp VDD VDD pmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NPsource8 p gp VDD VDD pmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NPsource9 p gp VDD VDD pmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NPsource10 p gp VDD VDD pmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NPsource11 p gp VDD VDD pmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NPsource12 p gp VDD VDD pmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NPsource13 p gp VDD VDD pmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NPsource14 p gp VDD VDD pmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NPsource15 p gp VDD VDD pmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NPsource16 p gp VDD VDD pmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NPsource17 p gp VDD VDD pmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NPsource18 p gp VDD VDD pmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NPsource19 p gp VDD VDD pmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NPsource20 p gp VDD VDD pmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NPsource21 p gp VDD VDD pmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NPsource22 p gp VDD VDD pmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NPsource23 p gp VDD VDD pmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NPsource24 p gp VDD VDD pmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
* 8 fins: under 20 mV drop at 24 uA
NNdn z dn_gate vctrl VSS nmos_lvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
NNdn_spill z dn_spill dummy VSS nmos_lvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
NPup p up_gate vctrl VDD pmos_lvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
NPup_spill p up_spill dummy VDD pmos_lvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}

* replica at half size sets the up sources equal to the down sources
* 12 instances of 1 fin at 240 nm: half the pump, split so its offsets average too
NPreplica1 p_replica gp VDD VDD pmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NPreplica2 p_replica gp VDD VDD pmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NPreplica3 p_replica gp VDD VDD pmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NPreplica4 p_replica gp VDD VDD pmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NPreplica5 p_replica gp VDD VDD pmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NPreplica6 p_replica gp VDD VDD pmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NPreplica7 p_replica gp VDD VDD pmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NPreplica8 p_replica gp VDD VDD pmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NPreplica9 p_replica gp VDD VDD pmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NPreplica10 p_replica gp VDD VDD pmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NPreplica11 p_replica gp VDD VDD pmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NPreplica12 p_replica gp VDD VDD pmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
* 4 fins: half the pump switches, so the replica drains sit where the pump's do
NPreplica_switch p_replica VSS replica VDD pmos_lvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
NNreplica_switch z_replica VDD replica VSS nmos_lvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
* 12 instances of 1 fin: split as the replica sources
NNreplica_cascode1 z_replica cascode_gate y_replica VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNreplica_cascode2 z_replica cascode_gate y_replica VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNreplica_cascode3 z_replica cascode_gate y_replica VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNreplica_cascode4 z_replica cascode_gate y_replica VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNreplica_cascode5 z_replica cascode_gate y_replica VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNreplica_cascode6 z_replica cascode_gate y_replica VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNreplica_cascode7 z_replica cascode_gate y_replica VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNreplica_cascode8 z_replica cascode_gate y_replica VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNreplica_cascode9 z_replica cascode_gate y_replica VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNreplica_cascode10 z_replica cascode_gate y_replica VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNreplica_cascode11 z_replica cascode_gate y_replica VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNreplica_cascode12 z_replica cascode_gate y_replica VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
* 12 instances of 1 fin at 240 nm: the dn sources' density
NNreplica1 y_replica ibp VSS VSS nmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNreplica2 y_replica ibp VSS VSS nmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNreplica3 y_replica ibp VSS VSS nmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNreplica4 y_replica ibp VSS VSS nmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNreplica5 y_replica ibp VSS VSS nmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNreplica6 y_replica ibp VSS VSS nmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNreplica7 y_replica ibp VSS VSS nmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNreplica8 y_replica ibp VSS VSS nmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNreplica9 y_replica ibp VSS VSS nmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNreplica10 y_replica ibp VSS VSS nmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNreplica11 y_replica ibp VSS VSS nmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNreplica12 y_replica ibp VSS VSS nmos_lvt l=240n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
* gp must follow a trim code step within a few ns, since the dn sources follow ibp at once.
* With 4-fin tails into 2 pF it slewed at 1.5 mV/ns and the up current stayed low for 43 ns.
* 16-fin tails into 0.5 pF alone rang for 15 ns after a step to code 0, and the 2 kohm zero damps it.
Xmatch replica vctrl gp ibp gp_bias VDD VSS cp_amplifier pair=2 tail=16 sigvt={sigvt}
Rmatch gp match {2k*rscale}
Cmatch match VDD {0.5p*cscale}

* unity-gain dummy
Xfollow vctrl dummy dummy ibp gp_bias VDD VSS cp_amplifier pair=12 tail=48 sigvt={sigvt}
Cdummy dummy VSS {1p*cscale}

* force path, a follower from the selected tap into the integrating node. It comes after the
* pump, so that the pump's seeded threshold draws do not move with the force path's devices.
Xforcing enable forcing VDD VSS cp_inverter sigvt={sigvt}
* 1 fin: each tap drives only the follower's gate. The mid switch is also on while nothing is
* forced, since a floating input stopped the operating point at ss and 0 C.
NNtap_lo follow_in lo vlo VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNtap_mid follow_in force0_n vmid VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNtap_hi follow_in hi vhi VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Xforce follow_in follow forcing enable vmid vhi VDD VSS cp_follower sigvt={sigvt}
* 250 ohm: with the follower 0.33 kOhm and a 40 ns slow time constant at ss, while the 91 mV
* step from the low tap to the high one asks only the 0.26 mA the follower gives without slewing
Rforce follow integ {250*rscale}

Cw1 force0_n VSS {cwire}
Cw2 force1_n VSS {cwire}
Cw3 enable VSS {cwire}
Cw4 lo_n VSS {cwire}
Cw5 mid_n VSS {cwire}
Cw6 hi_n VSS {cwire}
Cw7 lo VSS {cwire}
Cw8 mid VSS {cwire}
Cw9 hi VSS {cwire}
Cw10 up_n VSS {cwire}
Cw11 up_gate VSS {cwire}
Cw12 up_spill VSS {cwire}
Cw13 dn_n VSS {cwire}
Cw14 dn_gate VSS {cwire}
Cw15 dn_spill VSS {cwire}
Cw18 c2_n VSS {cwire}
Cw19 and10_n VSS {cwire}
Cw20 and10 VSS {cwire}
Cw21 or10_n VSS {cwire}
Cw22 or10 VSS {cwire}
Cw23 below1 VSS {cwire}
Cw24 below2 VSS {cwire}
Cw25 below3 VSS {cwire}
Cw26 below5 VSS {cwire}
Cw27 below6 VSS {cwire}
Cw28 below7 VSS {cwire}
Cw29 y_ref VSS {cwire}
Cw31 gp_bias VSS {cwire}
Cw32 cascode_gate VSS {cwire}
Cw33 y VSS {cwire}
Cw34 z VSS {cwire}
Cw35 p VSS {cwire}
Cw36 gp VSS {cwire}
Cw37 p_replica VSS {cwire}
Cw38 replica VSS {cwire}
Cw39 z_replica VSS {cwire}
Cw40 y_replica VSS {cwire}
Cw41 dummy VSS {cwire}
Cw42 match VSS {cwire}
Cw43 forcing VSS {cwire}
Cw44 follow_in VSS {cwire}
Cw45 follow VSS {cwire}
.ends cp

.subckt cp_amplifier inp inn out gn gp VDD VSS pair=8 tail=16 sigvt=0
* complementary pairs on one output cover the 0.2 V to VDD - 0.2 V window, out rises with inp
NNa n_mirror inp n_tail VSS nmos_lvt l=40n nfin={pair} delvtrand={sigvt*agauss(0,1,1)}
NNb out inn n_tail VSS nmos_lvt l=40n nfin={pair} delvtrand={sigvt*agauss(0,1,1)}
NPa n_mirror n_mirror VDD VDD pmos_lvt l=40n nfin={pair} delvtrand={sigvt*agauss(0,1,1)}
NPb out n_mirror VDD VDD pmos_lvt l=40n nfin={pair} delvtrand={sigvt*agauss(0,1,1)}
* tail at the reference length, since gn is the reference gate
NNt n_tail gn VSS VSS nmos_lvt l=240n nfin={tail} delvtrand={sigvt*agauss(0,1,1)}
NPc p_mirror inp p_tail VDD pmos_lvt l=40n nfin={pair} delvtrand={sigvt*agauss(0,1,1)}
NPd out inn p_tail VDD pmos_lvt l=40n nfin={pair} delvtrand={sigvt*agauss(0,1,1)}
NNc p_mirror p_mirror VSS VSS nmos_lvt l=40n nfin={pair} delvtrand={sigvt*agauss(0,1,1)}
NNd out p_mirror VSS VSS nmos_lvt l=40n nfin={pair} delvtrand={sigvt*agauss(0,1,1)}
NPt p_tail gp VDD VDD pmos_lvt l=40n nfin={tail} delvtrand={sigvt*agauss(0,1,1)}
Cw1 n_mirror VSS {cwire}
Cw2 n_tail VSS {cwire}
Cw3 p_mirror VSS {cwire}
Cw4 p_tail VSS {cwire}
.ends cp_amplifier

.subckt cp_follower in out on on_n park hold VDD VSS sigvt=0
* A two-stage follower, biased only while on. Its feedback is taken after the output switch,
* so the switch's resistance stays inside the loop.
* bias from the on level, so the tail is off and its gate held low while off
* 30 kOhm into 16 fins at 240 nm: about 11 uA at tt
Rbias on bias {30k*rscale}
NNbias bias bias VSS VSS nmos_lvt l=240n nfin=16 delvtrand={sigvt*agauss(0,1,1)}
* 32 fins: twice the bias branch
NNtail tail bias VSS VSS nmos_lvt l=240n nfin=32 delvtrand={sigvt*agauss(0,1,1)}

* input stage, an nmos pair into a pmos mirror
* 256 fins: deep weak inversion, which leaves the tail 0.12 V or more at the low tap
NNfeedback mirror out tail VSS nmos_lvt l=40n nfin=256 delvtrand={sigvt*agauss(0,1,1)}
NNinput gate in tail VSS nmos_lvt l=40n nfin=256 delvtrand={sigvt*agauss(0,1,1)}
* 10 fins: puts the mirror at the output stage's input level, so both pair drains sit equal
* and the systematic offset stays under 0.15 mV from the low tap to the high one
NPmirror mirror mirror VDD VDD pmos_lvt l=40n nfin=10 delvtrand={sigvt*agauss(0,1,1)}
NPload gate mirror VDD VDD pmos_lvt l=40n nfin=10 delvtrand={sigvt*agauss(0,1,1)}

* output stage, off with both sources open and its gate held near its working level, so that
* it starts without a kick: a gate held at a rail pulled 25 fC out of the filter in a 0.2 ns
* force pulse at the loop bench's reset
* 192 and 128 fins: under 20 mV drop at a tap step's peak
NPsupply pull_up on_n VDD VDD pmos_lvt l=20n nfin=192 delvtrand={sigvt*agauss(0,1,1)}
* 64 fins: the 0.26 mA of a step to the high tap at ss with the gate no lower than 0.3 V
NPdrive drive gate pull_up VDD pmos_lvt l=20n nfin=64 delvtrand={sigvt*agauss(0,1,1)}
* 64 fins at 240 nm: a weak pull-down sets the stage's input near 0.4 V, so the pair's drains
* keep 0.17 V over the tail at the high tap at ss
NNdrive drive gate pull_down VSS nmos_lvt l=240n nfin=64 delvtrand={sigvt*agauss(0,1,1)}
NNground pull_down on VSS VSS nmos_lvt l=20n nfin=128 delvtrand={sigvt*agauss(0,1,1)}
* 1 fin: holds the gate at the high tap, within 30 mV of where it works
NNhold gate on_n hold VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
* 50 fF: Miller compensation, the follower settles a tap step without ringing at ff
Ccompensation gate drive {50f*cscale}

* output switch
* 48 fins: 0.35 kOhm at ss, 89 mV at the 0.26 mA peak
NNswitch drive on out VSS nmos_lvt l=20n nfin=48 delvtrand={sigvt*agauss(0,1,1)}
NPswitch drive on_n out VDD pmos_lvt l=20n nfin=48 delvtrand={sigvt*agauss(0,1,1)}
* 1 fin: holds the drive at vmid while off, so the open switch has both ends mid-rail and its
* gates 0.3 V past off, as the old tie switches had
NNpark drive on_n park VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}

Cw1 bias VSS {cwire}
Cw2 tail VSS {cwire}
Cw3 mirror VSS {cwire}
Cw4 gate VSS {cwire}
Cw5 drive VSS {cwire}
Cw6 pull_down VSS {cwire}
Cw7 pull_up VSS {cwire}
.ends cp_follower

.subckt cp_segment on top cascode_gate VDD VSS fins=1 sigvt=0
* its own cascode keeps the density of every segment equal to the pump's
* 1 fin: static gate switches
NPinv on_n on VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNinv on_n on VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNpass top on gate VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNclamp gate on_n VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
* reference fins at the pump's length
NNref drain gate VSS VSS nmos_lvt l=240n nfin={fins} delvtrand={sigvt*agauss(0,1,1)}
NNcascode top cascode_gate drain VSS nmos_lvt l=20n nfin={fins} delvtrand={sigvt*agauss(0,1,1)}
Cw1 on_n VSS {cwire}
Cw2 gate VSS {cwire}
Cw3 drain VSS {cwire}
.ends cp_segment

.subckt cp_pass a y VDD VSS sigvt=0
* A main switch and its spill twin must cross together. With a faster pass gate the up side
* broke before it made at turn-off and the dn side at turn-on, which gave -0.05 fC a cycle.
* 1 fin: always-on gate, within 1 ps of the 3-fin steering inverter
NN a VDD y VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NP a VSS y VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
.ends cp_pass

.subckt cp_steer_inverter a y VDD VSS sigvt=0
* 3 fins: drives an 8-fin switch as fast as the pass gate drives its twin
NP y a VDD VDD pmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}
NN y a VSS VSS nmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}
.ends cp_steer_inverter

.subckt cp_inverter a y VDD VSS sigvt=0
* 2 fins: drives the force path's gates
NP y a VDD VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
NN y a VSS VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
.ends cp_inverter

.subckt cp_nand a b y VDD VSS sigvt=0
* 2 fins, stack of 4: drives the switch inverters
NPa y a VDD VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
NPb y b VDD VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
NNa y a mid VSS nmos_lvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
NNb mid b VSS VSS nmos_lvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Cw mid VSS {cwire}
.ends cp_nand

.subckt cp_nor a b y VDD VSS sigvt=0
* 1 fin: static decode
NPa mid a VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NPb y b mid VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNa y a VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNb y b VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Cw mid VSS {cwire}
.ends cp_nor

.subckt cp_nand3 a b c y VDD VSS sigvt=0
* 1 fin: static decode
NPa y a VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NPb y b VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NPc y c VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNa y a mid1 VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNb mid1 b mid2 VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNc mid2 c VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Cw1 mid1 VSS {cwire}
Cw2 mid2 VSS {cwire}
.ends cp_nand3

.subckt cp_nor3 a b c y VDD VSS sigvt=0
* 1 fin: static decode
NPa mid1 a VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NPb mid2 b mid1 VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NPc y c mid2 VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNa y a VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNb y b VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNc y c VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Cw1 mid1 VSS {cwire}
Cw2 mid2 VSS {cwire}
.ends cp_nor3
