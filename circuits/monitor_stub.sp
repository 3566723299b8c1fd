.subckt monitor_stub in VDD VSS sigvt=0
* one off leg of each monitor mux, whose far side is the mux node
* 2 fins: one transmission gate of the mux
Nnleg1 in VSS mux1 VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Npleg1 in VDD mux1 VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nnleg2 in VSS mux2 VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Npleg2 in VDD mux2 VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
* 10 fins: diffusion of the other five legs
Nnrest1 mux1 VSS VSS VSS nmos_lvt l=20n nfin=10 delvtrand={sigvt*agauss(0,1,1)}
Nprest1 mux1 VDD VDD VDD pmos_lvt l=20n nfin=10 delvtrand={sigvt*agauss(0,1,1)}
Nnrest2 mux2 VSS VSS VSS nmos_lvt l=20n nfin=10 delvtrand={sigvt*agauss(0,1,1)}
Nprest2 mux2 VDD VDD VDD pmos_lvt l=20n nfin=10 delvtrand={sigvt*agauss(0,1,1)}
* 2 fins: sense comparator input gate
Nnsense1 VSS mux1 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nnsense2 VSS mux2 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Cw_mux1 mux1 VSS {cwire}
Cw_mux2 mux2 VSS {cwire}
.ends monitor_stub
