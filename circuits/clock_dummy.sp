.subckt clock_dummy in VDD VSS sigvt=0
* input inverter as in mmd, 3+2 fins
Ninput_p clock_bar in VDD VDD pmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}
Ninput_n clock_bar in VSS VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
* copy of the clock buffer it drives, 4+3 fins
Nbuffer_p clock clock_bar VDD VDD pmos_lvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Nbuffer_n clock clock_bar VSS VSS nmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}
* clock pins of three flops, 18 fins
Cload clock VSS {1.1f*cscale}
Cclock_bar clock_bar VSS {cwire}
Cclock clock VSS {cwire}
.ends clock_dummy
