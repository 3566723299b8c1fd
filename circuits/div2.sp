.subckt div2_latch d db q qb clk clkb reset_q set_qb VDD VSS sigvt=0
* clocked inverters
* 3 fins: short latch delay, divides past 10 GHz at ss
Npdata_q pq d VDD VDD pmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}
Npclock_q q clkb pq VDD pmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}
Nnclock_q q clk nq VSS nmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}
Nndata_q nq d VSS VSS nmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}
Npdata_qb pqb db VDD VDD pmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}
Npclock_qb qb clkb pqb VDD pmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}
Nnclock_qb qb clk nqb VSS nmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}
Nndata_qb nqb db VSS VSS nmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}
* cross-coupled keeper
* 1 fin: weak, the clocked inverters overdrive it
Npkeep_q q qb VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nnkeep_q q qb VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Npkeep_qb qb q VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nnkeep_qb qb q VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
* reset, with tied-off twins so q and qb carry equal loads
* 2 and 4 fins: win over the clocked inverter while reset is held and the clock runs
Nnreset_q q reset_q VSS VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Npreset_q q VDD VDD VDD pmos_lvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Npreset_qb qb set_qb VDD VDD pmos_lvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Nnreset_qb qb VSS VSS VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Cw_pq pq VSS {cwire}
Cw_nq nq VSS {cwire}
Cw_pqb pqb VSS {cwire}
Cw_nqb nqb VSS {cwire}
.ends div2_latch

.subckt div2_inverter a y VDD VSS sigvt=0
* 4 and 5 fins: one mmd clock input, a buffer and a monitor tap
* the strong nmos offsets the latch's slow pmos stack in the duty cycle
Np y a VDD VDD pmos_lvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Nn y a VSS VSS nmos_lvt l=20n nfin=5 delvtrand={sigvt*agauss(0,1,1)}
.ends div2_inverter

.subckt div2 ck ckb rst_n i q ib qb VDD VSS sigvt=0
* reset inverter
* 1 fin: reset is slow
Nprst rst rst_n VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nnrst rst rst_n VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
* master follows on ck, slave on ckb
Xmaster sb s m mb ck ckb rst rst_n VDD VSS div2_latch sigvt={sigvt}
Xslave mb m sb s ckb ck rst rst_n VDD VSS div2_latch sigvt={sigvt}
Xi mb i VDD VSS div2_inverter sigvt={sigvt}
Xib m ib VDD VSS div2_inverter sigvt={sigvt}
Xq s q VDD VSS div2_inverter sigvt={sigvt}
Xqb sb qb VDD VSS div2_inverter sigvt={sigvt}
Cw_rst rst VSS {cwire}
Cw_m m VSS {cwire}
Cw_mb mb VSS {cwire}
Cw_s s VSS {cwire}
Cw_sb sb VSS {cwire}
.ends div2
