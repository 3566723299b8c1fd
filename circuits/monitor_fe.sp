.subckt monitor_fe i q ib qb sel1_2 sel1_1 sel1_0 sel2_2 sel2_1 sel2_0 skew_en trim2 trim1 trim0 en ibn_smp smp hit VDD VSS sigvt=0
* phase taps, always on
* 2 fins: the input load the divider's output inverters were sized for
Ntap_i_p tap_i i VDD VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Ntap_i_n tap_i i VSS VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Ntap_ib_p tap_ib ib VDD VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Ntap_ib_n tap_ib ib VSS VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Ntap_q_p tap_q q VDD VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Ntap_q_n tap_q q VSS VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Ntap_qb_p tap_qb qb VDD VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Ntap_qb_n tap_qb qb VSS VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}

* mux 1: sel1_0 picks within a pair, sel1_1 the pair, sel1_2 a phase or the constant
* 1 fin: static select complements
Nsel1_0_p sel1_0n sel1_0 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nsel1_0_n sel1_0n sel1_0 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nsel1_1_p sel1_1n sel1_1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nsel1_1_n sel1_1n sel1_1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nsel1_2_p sel1_2n sel1_2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nsel1_2_n sel1_2n sel1_2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
* 2 fins: transmission gates, three in series into the data inverter
Nm1_i_n tap_i sel1_0n m1_ii VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nm1_i_p tap_i sel1_0 m1_ii VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nm1_ib_n tap_ib sel1_0 m1_ii VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nm1_ib_p tap_ib sel1_0n m1_ii VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nm1_q_n tap_q sel1_0n m1_qq VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nm1_q_p tap_q sel1_0 m1_qq VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nm1_qb_n tap_qb sel1_0 m1_qq VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nm1_qb_p tap_qb sel1_0n m1_qq VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nm1_ii_n m1_ii sel1_1n m1_phase VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nm1_ii_p m1_ii sel1_1 m1_phase VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nm1_qq_n m1_qq sel1_1 m1_phase VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nm1_qq_p m1_qq sel1_1n m1_phase VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nm1_phase_n m1_phase sel1_2 m1_out VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nm1_phase_p m1_phase sel1_2n m1_out VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
* the constant is sel1_0n, so that code 000 reads 0 and 001 reads 1
Nm1_const_n sel1_0n sel1_2n m1_out VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nm1_const_p sel1_0n sel1_2 m1_out VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}

* mux 2: sel2_0 picks within a pair, sel2_1 the pair, sel2_2 a phase or the constant
* 1 fin: static select complements
Nsel2_0_p sel2_0n sel2_0 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nsel2_0_n sel2_0n sel2_0 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nsel2_1_p sel2_1n sel2_1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nsel2_1_n sel2_1n sel2_1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nsel2_2_p sel2_2n sel2_2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nsel2_2_n sel2_2n sel2_2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
* 2 fins: transmission gates, three in series into the data inverter
Nm2_i_n tap_i sel2_0n m2_ii VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nm2_i_p tap_i sel2_0 m2_ii VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nm2_ib_n tap_ib sel2_0 m2_ii VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nm2_ib_p tap_ib sel2_0n m2_ii VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nm2_q_n tap_q sel2_0n m2_qq VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nm2_q_p tap_q sel2_0 m2_qq VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nm2_qb_n tap_qb sel2_0 m2_qq VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nm2_qb_p tap_qb sel2_0n m2_qq VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nm2_ii_n m2_ii sel2_1n m2_phase VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nm2_ii_p m2_ii sel2_1 m2_phase VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nm2_qq_n m2_qq sel2_1 m2_phase VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nm2_qq_p m2_qq sel2_1n m2_phase VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nm2_phase_n m2_phase sel2_2 m2_out VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nm2_phase_p m2_phase sel2_2n m2_out VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
* the constant is sel2_0n, so that code 000 reads 0 and 001 reads 1
Nm2_const_n sel2_0n sel2_2n m2_out VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nm2_const_p sel2_0n sel2_2 m2_out VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}

* data inverter of mux 1, whose supply switches open while flop A evaluates, so that its output
* holds the level it had at the sampling edge
* 2 fins: one comparator gate
Nm1_data_p m1_data m1_out m1_hold_p VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nm1_data_n m1_data m1_out m1_hold_n VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
* 4 fins: supply switches. Their gates close through 12 and 40 kOhm, which put the
* aperture of both edge directions within 2.5 ps of the clock's mid-supply crossing
Rhold1_p clock_a m1_close_p {12k*rscale}
Rhold1_n skew_a m1_close_n {40k*rscale}
Nm1_hold_p m1_hold_p m1_close_p VDD VDD pmos_lvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Nm1_hold_n m1_hold_n m1_close_n VSS VSS nmos_lvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}

* data inverter of mux 2, whose supply switches open while flop B evaluates, so that its output
* holds the level it had at the sampling edge
* 2 fins: one comparator gate
Nm2_data_p m2_data m2_out m2_hold_p VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nm2_data_n m2_data m2_out m2_hold_n VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
* 4 fins: supply switches. Their gates close through 12 and 40 kOhm, which put the
* aperture of both edge directions within 2.5 ps of the clock's mid-supply crossing
Rhold2_p clock_b m2_close_p {12k*rscale}
Rhold2_n skew_b m2_close_n {40k*rscale}
Nm2_hold_p m2_hold_p m2_close_p VDD VDD pmos_lvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Nm2_hold_n m2_hold_n m2_close_n VSS VSS nmos_lvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}

* comparator threshold at mid-supply, 3.5 uA
Rref_top VDD ref {100k*rscale}
Rref_bottom ref VSS {100k*rscale}
* 20 fF: holds ref against both comparators' kickback
Cref ref VSS {20f*cscale}

* sense flop A: a comparator that reads 1 when m1_data is above ref, and a NAND latch
* 8 fins: tail
Na_tail a_tail clock_a VSS VSS nmos_lvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
* 2 fins: input pair, data against ref
Na_data a_x1 m1_data a_tail VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Na_ref a_x2 ref a_tail VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
* 4 and 4 fins: regenerating pair
Na_n1 a_o1 a_o2 a_x1 VSS nmos_lvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Na_n2 a_o2 a_o1 a_x2 VSS nmos_lvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Na_p1 a_o1 a_o2 VDD VDD pmos_lvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Na_p2 a_o2 a_o1 VDD VDD pmos_lvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
* 1 fin: precharge
Na_pre1 a_o1 clock_a VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Na_pre2 a_o2 clock_a VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
* 1 fin: latch, a_q = NAND(a_o1, a_qb)
Na_l1_p1 a_q a_o1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Na_l1_p2 a_q a_qb VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Na_l1_n1 a_q a_o1 a_l1 VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Na_l1_n2 a_l1 a_qb VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Na_l2_p1 a_qb a_o2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Na_l2_p2 a_qb a_q VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Na_l2_n1 a_qb a_o2 a_l2 VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Na_l2_n2 a_l2 a_q VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}

* sense flop B: a comparator that reads 1 when m2_data is above ref, and a NAND latch
* 8 fins: tail
Nb_tail b_tail clock_b VSS VSS nmos_lvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
* 2 fins: input pair, data against ref
Nb_data b_x1 m2_data b_tail VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nb_ref b_x2 ref b_tail VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
* 4 and 4 fins: regenerating pair
Nb_n1 b_o1 b_o2 b_x1 VSS nmos_lvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Nb_n2 b_o2 b_o1 b_x2 VSS nmos_lvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Nb_p1 b_o1 b_o2 VDD VDD pmos_lvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Nb_p2 b_o2 b_o1 VDD VDD pmos_lvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
* 1 fin: precharge
Nb_pre1 b_o1 clock_b VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nb_pre2 b_o2 clock_b VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
* 1 fin: latch, b_q = NAND(b_o1, b_qb)
Nb_l1_p1 b_q b_o1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nb_l1_p2 b_q b_qb VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nb_l1_n1 b_q b_o1 b_l1 VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nb_l1_n2 b_l1 b_qb VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nb_l2_p1 b_qb b_o2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nb_l2_p2 b_qb b_q VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nb_l2_n1 b_qb b_o2 b_l2 VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nb_l2_n2 b_l2 b_q VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}

* hit = a_q AND b_q
* 2 fins in the series pull-up, 1 fin pull-down: a receiving pin
Nhit_pa hit_stack a_qb VDD VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nhit_pb hit b_qb hit_stack VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nhit_na hit a_qb VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nhit_nb hit b_qb VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}

* sampler bias
* 4 fins at 2x length: as the diodes of the bias block's other users, so ibn_smp sits where its output was sized
Nsmp_diode ibn_smp ibn_smp VDD VDD pmos_lvt l=40n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
* 1 fin at 130 nm: about 1.5 uA at tt charges the timing node
Nsmp_starve ring_top starve_gate VDD VDD pmos_lvt l=130n nfin=1 delvtrand={sigvt*agauss(0,1,1)}

* sampler ring: a NAND with en whose output ramps on the starved current, then two inverters
* 1 fin: ramp switch
Nring0_p ring0 ring2 ring_top VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
* 1 fin: holds ring0 high while en is low
Nring0_en_p ring0 en VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
* 8 fins: empties the timing node within the reset
Nring0_n ring0 ring2 ring0_stack VSS nmos_lvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Nring0_en_n ring0_stack en VSS VSS nmos_lvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
* timing load, pmos varactors, whose inversion charge tracks the starved current over the corners
* 6 fins at 330 nm: the untrimmed part
Nring0_load VDD ring0 VDD VDD pmos_lvt l=330n nfin=6 delvtrand={sigvt*agauss(0,1,1)}
* 3, 6 and 12 fins at 330 nm: binary trim, each on while its bit holds the channel at VDD
Ntrim0 trim0 ring0 trim0 VDD pmos_lvt l=330n nfin=3 delvtrand={sigvt*agauss(0,1,1)}
Ntrim1 trim1 ring0 trim1 VDD pmos_lvt l=330n nfin=6 delvtrand={sigvt*agauss(0,1,1)}
Ntrim2 trim2 ring0 trim2 VDD pmos_lvt l=330n nfin=12 delvtrand={sigvt*agauss(0,1,1)}
* gate resistors: their noise moves the starved current and the slow crossing of ring0
Rgate_starve ibn_smp starve_gate {1meg*rscale}
Rgate_ring ring0 ring0_gate {1meg*rscale}
* ring2 kicks ring0_gate past the threshold it has just crossed, so that the reset holds for
* about the gate resistor's time constant whatever the trim load, and ring0 always starts from VSS
Ckick ring2 ring0_gate {0.3f*cscale}
* 1 fin: light gate behind the gate resistor
Nring1_p ring1 ring0_gate VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nring1_n ring1 ring0_gate VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
* 3 fins: the NAND's gates
Nring2_p ring2 ring1 VDD VDD pmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}
Nring2_n ring2 ring1 VSS VSS nmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}

* smp rises at each sampling edge, at the end of the reset, and falls as the next ramp crosses
* 2 fins: the logic's clock pin
Nsmp_p smp ring2 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nsmp_n smp ring2 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}

* flop clocks from smp, a stage away from the ring: B's skew load is switched by skew_en, A's twin
* is held off, so that the two paths match while skew_en is low
* 1 fin: weak, so that a small load moves the edge
Nskew_a_p skew_a smp VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nskew_a_n skew_a smp VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nskew_b_p skew_b smp VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nskew_b_n skew_b smp VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Cskew_a skew_a skew_a_foot {1.5f*cscale}
Cskew_b skew_b skew_b_foot {1.5f*cscale}
* 2 fins: switch
Nskew_a_on skew_a_foot VSS VSS VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nskew_b_on skew_b_foot skew_en VSS VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
* 3 fins: a comparator's tail and precharge gates
Nclock_a_p clock_a skew_a VDD VDD pmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}
Nclock_a_n clock_a skew_a VSS VSS nmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}
Nclock_b_p clock_b skew_b VDD VDD pmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}
Nclock_b_n clock_b skew_b VSS VSS nmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}

Cw_tap_i tap_i VSS {cwire}
Cw_tap_ib tap_ib VSS {cwire}
Cw_tap_q tap_q VSS {cwire}
Cw_tap_qb tap_qb VSS {cwire}
Cw_sel1_0n sel1_0n VSS {cwire}
Cw_sel1_1n sel1_1n VSS {cwire}
Cw_sel1_2n sel1_2n VSS {cwire}
Cw_m1_ii m1_ii VSS {cwire}
Cw_m1_qq m1_qq VSS {cwire}
Cw_m1_phase m1_phase VSS {cwire}
Cw_m1_out m1_out VSS {cwire}
Cw_sel2_0n sel2_0n VSS {cwire}
Cw_sel2_1n sel2_1n VSS {cwire}
Cw_sel2_2n sel2_2n VSS {cwire}
Cw_m2_ii m2_ii VSS {cwire}
Cw_m2_qq m2_qq VSS {cwire}
Cw_m2_phase m2_phase VSS {cwire}
Cw_m2_out m2_out VSS {cwire}
Cw_m1_close_p m1_close_p VSS {cwire}
Cw_m1_close_n m1_close_n VSS {cwire}
Cw_m1_data m1_data VSS {cwire}
Cw_m1_hold_p m1_hold_p VSS {cwire}
Cw_m1_hold_n m1_hold_n VSS {cwire}
Cw_m2_close_p m2_close_p VSS {cwire}
Cw_m2_close_n m2_close_n VSS {cwire}
Cw_m2_data m2_data VSS {cwire}
Cw_m2_hold_p m2_hold_p VSS {cwire}
Cw_m2_hold_n m2_hold_n VSS {cwire}
Cw_ref ref VSS {cwire}
Cw_a_tail a_tail VSS {cwire}
Cw_a_x1 a_x1 VSS {cwire}
Cw_a_x2 a_x2 VSS {cwire}
Cw_a_o1 a_o1 VSS {cwire}
Cw_a_o2 a_o2 VSS {cwire}
Cw_a_q a_q VSS {cwire}
Cw_a_qb a_qb VSS {cwire}
Cw_a_l1 a_l1 VSS {cwire}
Cw_a_l2 a_l2 VSS {cwire}
Cw_b_tail b_tail VSS {cwire}
Cw_b_x1 b_x1 VSS {cwire}
Cw_b_x2 b_x2 VSS {cwire}
Cw_b_o1 b_o1 VSS {cwire}
Cw_b_o2 b_o2 VSS {cwire}
Cw_b_q b_q VSS {cwire}
Cw_b_qb b_qb VSS {cwire}
Cw_b_l1 b_l1 VSS {cwire}
Cw_b_l2 b_l2 VSS {cwire}
Cw_hit_stack hit_stack VSS {cwire}
Cw_ring_top ring_top VSS {cwire}
Cw_ring0 ring0 VSS {cwire}
Cw_ring0_stack ring0_stack VSS {cwire}
Cw_ring0_gate ring0_gate VSS {cwire}
Cw_ring1 ring1 VSS {cwire}
Cw_ring2 ring2 VSS {cwire}
Cw_starve_gate starve_gate VSS {cwire}
Cw_skew_a skew_a VSS {cwire}
Cw_skew_b skew_b VSS {cwire}
Cw_skew_a_foot skew_a_foot VSS {cwire}
Cw_skew_b_foot skew_b_foot VSS {cwire}
Cw_clock_a clock_a VSS {cwire}
Cw_clock_b clock_b VSS {cwire}
.ends monitor_fe
