.subckt mmd clk m0 m1 m2 m3 rst_n div VDD VSS sigvt=0
* clock input
* 3+2 fins: fixed input load, copied by clock_dummy
Ninput_p clock_bar clk VDD VDD pmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}
Ninput_n clock_bar clk VSS VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
* 4+3 fins: three flop clock pins at 3 GHz
Nbuffer_p clock clock_bar VDD VDD pmos_lvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Nbuffer_n clock clock_bar VSS VSS nmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}

* reset
Xreset rst_n reset VDD VSS mmd_inverter sigvt={sigvt}
Xreset_upper rst_n m3_held reset_upper VDD VSS mmd_nand2 sigvt={sigvt}
Xreset_upper_n reset_upper reset_upper_n VDD VSS mmd_inverter sigvt={sigvt}

* modulus register
* The value loaded at a div rise sets the length and high time of the period that rise begins.
Xhold0 m0 sample VSS VDD m0_held m0_held_bar VDD VSS mmd_flop sigvt={sigvt}
Xhold1 m1 sample VSS VDD m1_held m1_held_bar VDD VSS mmd_flop sigvt={sigvt}
Xhold2 m2 sample VSS VDD m2_held m2_held_bar VDD VSS mmd_flop sigvt={sigvt}
Xhold3 m3 sample VSS VDD m3_held m3_held_bar VDD VSS mmd_flop sigvt={sigvt}

* first cell, clocked by clk
Xswallow1 mod2 m0_held swallow1_bar VDD VSS mmd_nand2 sigvt={sigvt}
Xextend1 out1 extend1 swallow1_bar extend1_next VDD VSS mmd_nor3 sigvt={sigvt}
Xtoggle1 out1 extend1_next out1_next VDD VSS mmd_nor2 sigvt={sigvt}
Xtoggle1_bar out1_next out1_next_bar VDD VSS mmd_inverter sigvt={sigvt}
Xextend1_flop extend1_next clock reset rst_n extend1 extend1_bar VDD VSS mmd_flop sigvt={sigvt}
* this flop holds the inverse of out1, so the reset sets out1 high
Xout1_flop out1_next_bar clock reset rst_n out1_bar out1 VDD VSS mmd_flop sigvt={sigvt}
* 2+2 fins: three flop clock pins
Xclock2 out1_bar clock2 VDD VSS mmd_inverter sigvt={sigvt} pfins=2 nfins=2

* second cell, clocked by the first cell
Xmod_in2 out3_bar m3_held mod_in2 VDD VSS mmd_nand2 sigvt={sigvt}
Xswallow2 mod_in2 m1_held swallow2_bar VDD VSS mmd_nand2 sigvt={sigvt}
Xextend2 out2 extend2 swallow2_bar extend2_next VDD VSS mmd_nor3 sigvt={sigvt}
Xtoggle2 out2 extend2_next out2_next VDD VSS mmd_nor2 sigvt={sigvt}
Xmod2_gate mod_in2 out2_next mod2_next_bar VDD VSS mmd_nand2 sigvt={sigvt}
Xmod2_gate_bar mod2_next_bar mod2_next VDD VSS mmd_inverter sigvt={sigvt}
Xextend2_flop extend2_next clock2 reset rst_n extend2 extend2_bar VDD VSS mmd_flop sigvt={sigvt}
Xout2_flop out2_next clock2 reset rst_n out2 out2_bar VDD VSS mmd_flop sigvt={sigvt}
Xmod2_flop mod2_next clock2 reset rst_n mod2 mod2_bar VDD VSS mmd_flop sigvt={sigvt}
Xclock3 out2_bar clock3 VDD VSS mmd_inverter sigvt={sigvt}

* third cell, held in reset while m3 is low
Xextend3 out3 extend3 m2_held_bar extend3_next VDD VSS mmd_nor3 sigvt={sigvt}
Xtoggle3 out3 extend3_next out3_next VDD VSS mmd_nor2 sigvt={sigvt}
Xextend3_flop extend3_next clock3 reset_upper reset_upper_n extend3 extend3_bar VDD VSS mmd_flop sigvt={sigvt}
Xout3_flop out3_next clock3 reset_upper reset_upper_n out3 out3_bar VDD VSS mmd_flop sigvt={sigvt}

* output, retimed to clk
Xdiv_flop mod2_bar clock reset rst_n div_held div_held_bar VDD VSS mmd_flop sigvt={sigvt}
* 2+2 fins: drives the output stage
Xdiv_bar div_held div_bar VDD VSS mmd_inverter sigvt={sigvt} pfins=2 nfins=2
* 4+4 fins: one 4-fin dtc inverter
Xdiv_driver div_bar div VDD VSS mmd_inverter sigvt={sigvt} pfins=4 nfins=4
Xsample div_bar sample VDD VSS mmd_inverter sigvt={sigvt}

Cclock_bar clock_bar VSS {cwire}
Cclock clock VSS {cwire}
Creset reset VSS {cwire}
Creset_upper reset_upper VSS {cwire}
Creset_upper_n reset_upper_n VSS {cwire}
Csample sample VSS {cwire}
Cm0_held m0_held VSS {cwire}
Cm0_held_bar m0_held_bar VSS {cwire}
Cm1_held m1_held VSS {cwire}
Cm1_held_bar m1_held_bar VSS {cwire}
Cm2_held m2_held VSS {cwire}
Cm2_held_bar m2_held_bar VSS {cwire}
Cm3_held m3_held VSS {cwire}
Cm3_held_bar m3_held_bar VSS {cwire}
Cswallow1_bar swallow1_bar VSS {cwire}
Cextend1_next extend1_next VSS {cwire}
Cout1_next out1_next VSS {cwire}
Cout1_next_bar out1_next_bar VSS {cwire}
Cextend1 extend1 VSS {cwire}
Cextend1_bar extend1_bar VSS {cwire}
Cout1 out1 VSS {cwire}
Cout1_bar out1_bar VSS {cwire}
Cclock2 clock2 VSS {cwire}
Cmod_in2 mod_in2 VSS {cwire}
Cswallow2_bar swallow2_bar VSS {cwire}
Cextend2_next extend2_next VSS {cwire}
Cout2_next out2_next VSS {cwire}
Cmod2_next_bar mod2_next_bar VSS {cwire}
Cmod2_next mod2_next VSS {cwire}
Cextend2 extend2 VSS {cwire}
Cextend2_bar extend2_bar VSS {cwire}
Cout2 out2 VSS {cwire}
Cout2_bar out2_bar VSS {cwire}
Cmod2 mod2 VSS {cwire}
Cmod2_bar mod2_bar VSS {cwire}
Cclock3 clock3 VSS {cwire}
Cextend3_next extend3_next VSS {cwire}
Cout3_next out3_next VSS {cwire}
Cextend3 extend3 VSS {cwire}
Cextend3_bar extend3_bar VSS {cwire}
Cout3 out3 VSS {cwire}
Cout3_bar out3_bar VSS {cwire}
Cdiv_held div_held VSS {cwire}
Cdiv_held_bar div_held_bar VSS {cwire}
Cdiv_bar div_bar VSS {cwire}
.ends mmd

.subckt mmd_flop d clock reset reset_n q q_bar VDD VSS sigvt=0
* 1 fin throughout: flop loads are a few fins at 3 GHz
Nphase_p clock_bar clock VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nphase_n clock_bar clock VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}

* master, open while clock is low
Nmaster_pass_n d clock_bar master VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nmaster_pass_p d clock master VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Xmaster_gate master reset_n master_bar VDD VSS mmd_nand2 sigvt={sigvt}
Nmaster_keep_p1 master_keep_p master_bar VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nmaster_keep_p2 master clock_bar master_keep_p VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nmaster_keep_n2 master clock master_keep_n VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nmaster_keep_n1 master_keep_n master_bar VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}

* slave, open while clock is high
Nslave_pass_n master_bar clock slave VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nslave_pass_p master_bar clock_bar slave VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Xslave_gate slave reset q VDD VSS mmd_nor2 sigvt={sigvt}
Nslave_keep_p1 slave_keep_p q VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nslave_keep_p2 slave clock slave_keep_p VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nslave_keep_n2 slave clock_bar slave_keep_n VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nslave_keep_n1 slave_keep_n q VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Xoutput q q_bar VDD VSS mmd_inverter sigvt={sigvt}

Cclock_bar clock_bar VSS {cwire}
Cmaster master VSS {cwire}
Cmaster_bar master_bar VSS {cwire}
Cmaster_keep_p master_keep_p VSS {cwire}
Cmaster_keep_n master_keep_n VSS {cwire}
Cslave slave VSS {cwire}
Cslave_keep_p slave_keep_p VSS {cwire}
Cslave_keep_n slave_keep_n VSS {cwire}
.ends mmd_flop

.subckt mmd_inverter a y VDD VSS sigvt=0 pfins=1 nfins=1
* fins set per instance, 1 by default
Np y a VDD VDD pmos_lvt l=20n nfin={pfins} delvtrand={sigvt*agauss(0,1,1)}
Nn y a VSS VSS nmos_lvt l=20n nfin={nfins} delvtrand={sigvt*agauss(0,1,1)}
.ends mmd_inverter

.subckt mmd_nand2 a b y VDD VSS sigvt=0
* 1 fin pull-up, 2 fins in the series pull-down
Npa y a VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Npb y b VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nna y a stack VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nnb stack b VSS VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Cstack stack VSS {cwire}
.ends mmd_nand2

.subckt mmd_nor2 a b y VDD VSS sigvt=0
* 2 fins in the series pull-up, 1 fin pull-down
Npa stack a VDD VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Npb y b stack VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nna y a VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nnb y b VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Cstack stack VSS {cwire}
.ends mmd_nor2

.subckt mmd_nor3 a b c y VDD VSS sigvt=0
* 3 fins in the series pull-up, 1 fin pull-down
Npa stack_a a VDD VDD pmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}
Npb stack_b b stack_a VDD pmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}
Npc y c stack_b VDD pmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}
Nna y a VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nnb y b VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nnc y c VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Cstack_a stack_a VSS {cwire}
Cstack_b stack_b VSS {cwire}
.ends mmd_nor3
