.subckt bias en ibp_cp ibn_vco ibn_dtc ibn_smp vmid vlo vhi VDD VSS sigvt=0
* enable
* 1 fin: static control
NPen en_n en VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNen en_n en VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}

* window ladder, 28 units of 100 ohm
* 0.69 kOhm at each tap, so that a forced vctrl settles on the tap within the sequencer's wait:
* the 4x ladder took the force path's slow time constant at ss from 1.22 to 0.94 us
R1 ladder_head vhi {1.2k*rscale}
R2 vhi vmid {200*rscale}
R3 vmid vlo {200*rscale}
R4 vlo ladder_foot {1.2k*rscale}
* 128 fins: equal head and foot keep vmid at VDD/2, and hold the taps' span at the 250 uA
NPhead ladder_head en_n VDD VDD pmos_lvt l=20n nfin=128 delvtrand={sigvt*agauss(0,1,1)}
NNfoot ladder_foot en VSS VSS nmos_lvt l=20n nfin=128 delvtrand={sigvt*agauss(0,1,1)}

* constant-gm core
* 4 fins at 2x length: 5 uA mirror, kept above weak inversion edge
NPc1 gnc gpc VDD VDD pmos_lvt l=40n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
NPc2 gpc gpc VDD VDD pmos_lvt l=40n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
* 4 and 16 fins: ratio 4 sets the core current with the resistor
NNc1 gnc gnc VSS VSS nmos_lvt l=40n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
NNc2 gpc gnc core_source VSS nmos_lvt l=40n nfin=16 delvtrand={sigvt*agauss(0,1,1)}
Rcore core_source VSS {10k*rscale}

* start-up
* 1 fin at 10x length: weak pull-up that the core overrides
NPsu kick en_n VDD VDD pmos_lvt l=200n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
* 2 fins: clears the kick once the core runs
NNsu kick gnc VSS VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
* 1 fin: pulls the mirror on from the zero state
NNkick gpc kick VSS VSS nmos_lvt l=40n nfin=1 delvtrand={sigvt*agauss(0,1,1)}

* core off
* 1 fin: static clamps
NPoff gpc en VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNoff gnc en_n VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}

* current outputs, 10 uA each at tt
* 8 fins: twice the core branch
NNvco ibn_vco gnc VSS VSS nmos_lvt l=40n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
NNdtc ibn_dtc gnc VSS VSS nmos_lvt l=40n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
NNsmp ibn_smp gnc VSS VSS nmos_lvt l=40n nfin=8 delvtrand={sigvt*agauss(0,1,1)}

* pump reference, vmid over a loop-filter resistor
Xhold vr vmid gpr gnc VDD VSS bias_amp sigvt={sigvt}
* 16 fins: 20 uA at equal drain voltage in both
NPpass vr gpr VDD VDD pmos_lvt l=40n nfin=16 delvtrand={sigvt*agauss(0,1,1)}
NPout ibp_cp gpr VDD VDD pmos_lvt l=40n nfin=16 delvtrand={sigvt*agauss(0,1,1)}
Rref vr VSS {17.5k*rscale}
Chold gpr VDD {200f*cscale}
* 1 fin: static clamp
NPgpr gpr en VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}

Cw1 en_n VSS {cwire}
Cw2 ladder_foot VSS {cwire}
Cw9 ladder_head VSS {cwire}
Cw3 gpc VSS {cwire}
Cw4 gnc VSS {cwire}
Cw5 core_source VSS {cwire}
Cw6 kick VSS {cwire}
Cw7 vr VSS {cwire}
Cw8 gpr VSS {cwire}
.ends bias

.subckt bias_amp inp inn out tail_bias VDD VSS sigvt=0
* nmos pair into a pmos mirror, out rises with inp
* 4 fins: pair in weak inversion at vmid
NNa mirror inp tail VSS nmos_lvt l=40n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
NNb out inn tail VSS nmos_lvt l=40n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
* 2 fins: mirror load
NPa mirror mirror VDD VDD pmos_lvt l=40n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
NPb out mirror VDD VDD pmos_lvt l=40n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
* 4 fins: 5 uA tail, as the core branch
NNt tail tail_bias VSS VSS nmos_lvt l=40n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Cw1 mirror VSS {cwire}
Cw2 tail VSS {cwire}
.ends bias_amp
