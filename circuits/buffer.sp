.subckt buffer a y VDD VSS sigvt=0
* A threshold offset moves an edge by a share of the stage's delay, so the stages taper by
* about 4 into a fast last stage; with 2, 8 and 38 fins the buffers gave 1.7 ps rms of
* spacing error at ss, most of it from the slow last stage.
* 6 fins: a light load on the divider's 4 and 5-fin output inverter
Np1 x1 a VDD VDD pmos_lvt l=20n nfin=6 delvtrand={sigvt*agauss(0,1,1)}
Nn1 x1 a VSS VSS nmos_lvt l=20n nfin=6 delvtrand={sigvt*agauss(0,1,1)}
* 24 and 22 fins: taper of about 4
Np2 x2 x1 VDD VDD pmos_lvt l=20n nfin=24 delvtrand={sigvt*agauss(0,1,1)}
Nn2 x2 x1 VSS VSS nmos_lvt l=20n nfin=22 delvtrand={sigvt*agauss(0,1,1)}
* 116 and 84 fins: a short delay into 50 fF, pmos sized up so that the PHY duty is within
* 0.1% of 50% at each corner
Np3 y x2 VDD VDD pmos_lvt l=20n nfin=116 delvtrand={sigvt*agauss(0,1,1)}
Nn3 y x2 VSS VSS nmos_lvt l=20n nfin=84 delvtrand={sigvt*agauss(0,1,1)}
Cw_x1 x1 VSS {cwire}
Cw_x2 x2 VSS {cwire}
.ends buffer
