monitor front end: sampler trim sweep and sense flop resolution
* The data edges default to the bench's placement at tt, where in its 5 ps runs each reaches its
* flop's input 5 ps before or after that flop's 2nd to 5th sampling edges after en rises.
.param edge=20p
.param en_rise=0.3n
.param i_edge1=2.8492n i_edge2=4.9781n i_edge3=7.1016n i_edge4=9.2112n
.param q_edge1=2.8570n q_edge2=4.9806n q_edge3=7.0898n q_edge4=9.2134n
.param trim_start=16n trim_dwell=13n
.param stop={trim_start+7*trim_dwell}
.param largest_step=7p
.param reltol=1e-3
.include corner.spice

.subckt bench_inverter a y VDD VSS
* 2 fins: a logic output or the first stage of a data driver
Np y a VDD VDD pmos_lvt l=20n nfin=2
Nn y a VSS VSS nmos_lvt l=20n nfin=2
.ends bench_inverter

Vsupply VDD 0 {vdd}

* bias, as the loop has it
Vbias_en bias_en 0 {vdd}
Xbias bias_en ibp_cp ibn_vco ibn_dtc ibn_smp vmid vlo vhi VDD 0 bias
Nibp ibp_cp ibp_cp 0 0 nmos_lvt l=40n nfin=4
Nibn_vco ibn_vco ibn_vco VDD VDD pmos_lvt l=40n nfin=4
Nibn_dtc ibn_dtc ibn_dtc VDD VDD pmos_lvt l=40n nfin=4

* data: i rises, falls, rises and falls, q falls, rises, falls and rises; ib and qb are their complements
Vi i_source 0 pwl(0 0 {i_edge1} 0 {i_edge1+edge} {vdd} {i_edge2} {vdd} {i_edge2+edge} 0 {i_edge3} 0 {i_edge3+edge} {vdd} {i_edge4} {vdd} {i_edge4+edge} 0)
Vib ib_source 0 pwl(0 {vdd} {i_edge1} {vdd} {i_edge1+edge} 0 {i_edge2} 0 {i_edge2+edge} {vdd} {i_edge3} {vdd} {i_edge3+edge} 0 {i_edge4} 0 {i_edge4+edge} {vdd})
Vq q_source 0 pwl(0 {vdd} {q_edge1} {vdd} {q_edge1+edge} 0 {q_edge2} 0 {q_edge2+edge} {vdd} {q_edge3} {vdd} {q_edge3+edge} 0 {q_edge4} 0 {q_edge4+edge} {vdd})
Vqb qb_source 0 pwl(0 0 {q_edge1} 0 {q_edge1+edge} {vdd} {q_edge2} {vdd} {q_edge2+edge} 0 {q_edge3} 0 {q_edge3+edge} {vdd} {q_edge4} {vdd} {q_edge4+edge} 0)
* each phase through an inverter and the divider's own output inverter
Xi_first i_source i_mid VDD 0 bench_inverter
Xi_drive i_mid i VDD 0 div2_inverter
Xib_first ib_source ib_mid VDD 0 bench_inverter
Xib_drive ib_mid ib VDD 0 div2_inverter
Xq_first q_source q_mid VDD 0 bench_inverter
Xq_drive q_mid q VDD 0 div2_inverter
Xqb_first qb_source qb_mid VDD 0 bench_inverter
Xqb_drive qb_mid qb VDD 0 div2_inverter

* controls through a logic output each, so every source is inverted
Ven en_source 0 pwl(0 {vdd} {en_rise} {vdd} {en_rise+edge} 0)
Xen en_source en VDD 0 bench_inverter
* code 0 to trim_start, then codes 1 to 7 for trim_dwell each
Vtrim0 trim0_source 0 pwl(0 {vdd}
+ {trim_start} {vdd} {trim_start+edge} 0
+ {trim_start+trim_dwell} 0 {trim_start+trim_dwell+edge} {vdd}
+ {trim_start+2*trim_dwell} {vdd} {trim_start+2*trim_dwell+edge} 0
+ {trim_start+3*trim_dwell} 0 {trim_start+3*trim_dwell+edge} {vdd}
+ {trim_start+4*trim_dwell} {vdd} {trim_start+4*trim_dwell+edge} 0
+ {trim_start+5*trim_dwell} 0 {trim_start+5*trim_dwell+edge} {vdd}
+ {trim_start+6*trim_dwell} {vdd} {trim_start+6*trim_dwell+edge} 0)
Vtrim1 trim1_source 0 pwl(0 {vdd}
+ {trim_start+trim_dwell} {vdd} {trim_start+trim_dwell+edge} 0
+ {trim_start+3*trim_dwell} 0 {trim_start+3*trim_dwell+edge} {vdd}
+ {trim_start+5*trim_dwell} {vdd} {trim_start+5*trim_dwell+edge} 0)
Vtrim2 trim2_source 0 pwl(0 {vdd} {trim_start+3*trim_dwell} {vdd} {trim_start+3*trim_dwell+edge} 0)
Xtrim0 trim0_source trim0 VDD 0 bench_inverter
Xtrim1 trim1_source trim1 VDD 0 bench_inverter
Xtrim2 trim2_source trim2 VDD 0 bench_inverter
* skew_en from code 4 on
Vskew skew_source 0 pwl(0 {vdd} {trim_start+3*trim_dwell} {vdd} {trim_start+3*trim_dwell+edge} 0)
Xskew skew_source skew_en VDD 0 bench_inverter

* mux 1 on I (100) and mux 2 on Q (110)
Xmonitor i q ib qb VDD 0 0 VDD VDD 0 skew_en trim2 trim1 trim0 en ibn_smp smp hit VDD 0 monitor_fe
* the logic's pins
Csmp smp 0 {1f*cscale}
Chit hit 0 {1f*cscale}

Cw_ibp_cp ibp_cp 0 {cwire}
Cw_ibn_vco ibn_vco 0 {cwire}
Cw_ibn_dtc ibn_dtc 0 {cwire}
Cw_ibn_smp ibn_smp 0 {cwire}
Cw_vmid vmid 0 {cwire}
Cw_vlo vlo 0 {cwire}
Cw_vhi vhi 0 {cwire}
Cw_i_mid i_mid 0 {cwire}
Cw_ib_mid ib_mid 0 {cwire}
Cw_q_mid q_mid 0 {cwire}
Cw_qb_mid qb_mid 0 {cwire}
Cw_i i 0 {cwire}
Cw_ib ib 0 {cwire}
Cw_q q 0 {cwire}
Cw_qb qb 0 {cwire}
Cw_en en 0 {cwire}
Cw_trim0 trim0 0 {cwire}
Cw_trim1 trim1 0 {cwire}
Cw_trim2 trim2 0 {cwire}
Cw_skew_en skew_en 0 {cwire}
Cw_smp smp 0 {cwire}
Cw_hit hit 0 {cwire}

.options reltol={reltol}
.tran 1p {stop} 0 {largest_step}
.control
run
rusage all
set filetype=ascii
write monitor_fe.raw v(xmonitor.clock_a) v(xmonitor.clock_b) v(xmonitor.m1_out) v(xmonitor.m2_out) v(xmonitor.a_q) v(xmonitor.b_q) v(hit) v(smp)
quit
.endc
.end
