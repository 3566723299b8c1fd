.subckt buffer a y VDD VSS sigvt=0
* 2 fins: light load on the divider output
Np1 x1 a VDD VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nn1 x1 a VSS VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
* 8 fins: taper of about 4
Np2 x2 x1 VDD VDD pmos_lvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Nn2 x2 x1 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
* 32 and 38 fins: 20-80 edges within 40 ps into 50 fF at ss, pmos sized up for equal edges
Np3 y x2 VDD VDD pmos_lvt l=20n nfin=38 delvtrand={sigvt*agauss(0,1,1)}
Nn3 y x2 VSS VSS nmos_lvt l=20n nfin=32 delvtrand={sigvt*agauss(0,1,1)}
Cw_x1 x1 VSS {cwire}
Cw_x2 x2 VSS {cwire}
.ends buffer
