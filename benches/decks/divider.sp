divider, buffers and their loads driven by the transistor VCO
.param band=4 vctrl=0.345 sigvt=0 period=417p
.param release=0.3n start=1n cycles=2 step=2p
.include corner.spice
.csparam half={vdd/2}
.csparam start={start}
.csparam edges={cycles+1}

* supplies and static inputs
Vground VSS 0 0
Vsupply VDD VSS {vdd}
Venable en VSS {vdd}
Vcontrol vctrl VSS {vctrl}
Vband0 band0 VSS {vdd*(band-2*floor(band/2))}
Vband1 band1 VSS {vdd*(floor(band/2)-2*floor(band/4))}
Vband2 band2 VSS {vdd*(floor(band/4)-2*floor(band/8))}
Vband3 band3 VSS {vdd*(floor(band/8)-2*floor(band/16))}
Vband4 band4 VSS {vdd*floor(band/16)}

* divider reset, released through an inverter
Vreset reset VSS PWL(0 {vdd} {release} {vdd} {release+20p} 0)
Nreset_up rst_n reset VDD VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nreset_down rst_n reset VSS VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}

Xvco vctrl band0 band1 band2 band3 band4 en ck ckb VDD VSS vco sigvt={sigvt}
Xdivider ck ckb rst_n i q ib qb VDD VSS div2 sigvt={sigvt}

* the MMD's clock input on I and its copies on the other phases
* The MMD beyond its clock input doubles the run's cost and moves no edge by 0.01 ps.
Xdummy_i i VDD VSS clock_dummy sigvt={sigvt}
Xdummy_q q VDD VSS clock_dummy sigvt={sigvt}
Xdummy_ib ib VDD VSS clock_dummy sigvt={sigvt}
Xdummy_qb qb VDD VSS clock_dummy sigvt={sigvt}

* monitor taps on every phase, with the monitor off
Xmonitor i q ib qb VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS ibn_smp smp hit VDD VSS monitor_fe sigvt={sigvt}
Csmp smp VSS {1f*cscale}
Chit hit VSS {1f*cscale}
Xbias en ibp_cp ibn_vco ibn_dtc ibn_smp vmid vlo vhi VDD VSS bias
Nibn_vco ibn_vco ibn_vco VDD VDD pmos_lvt l=40n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Nibn_dtc ibn_dtc ibn_dtc VDD VDD pmos_lvt l=40n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Nibp_cp ibp_cp ibp_cp VSS VSS nmos_lvt l=40n nfin=4 delvtrand={sigvt*agauss(0,1,1)}

* each buffer inverts, so the buffer of ib drives the PHY's I
Xbuffer_i i phy_ib VDD VSS buffer sigvt={sigvt}
Xbuffer_q q phy_qb VDD VSS buffer sigvt={sigvt}
Xbuffer_ib ib phy_i VDD VSS buffer sigvt={sigvt}
Xbuffer_qb qb phy_q VDD VSS buffer sigvt={sigvt}
Cphy_i phy_i VSS {50f*cscale}
Cphy_q phy_q VSS {50f*cscale}
Cphy_ib phy_ib VSS {50f*cscale}
Cphy_qb phy_qb VSS {50f*cscale}

* wires between blocks
Cwire_ck ck VSS {cwire}
Cwire_ckb ckb VSS {cwire}
Cwire_i i VSS {cwire}
Cwire_q q VSS {cwire}
Cwire_ib ib VSS {cwire}
Cwire_qb qb VSS {cwire}
Cwire_phy_i phy_i VSS {cwire}
Cwire_phy_q phy_q VSS {cwire}
Cwire_phy_ib phy_ib VSS {cwire}
Cwire_phy_qb phy_qb VSS {cwire}
Cwire_rst_n rst_n VSS {cwire}
Cwire_smp smp VSS {cwire}
Cwire_hit hit VSS {cwire}
Cwire_ibn_smp ibn_smp VSS {cwire}
Cwire_ibn_vco ibn_vco VSS {cwire}
Cwire_ibn_dtc ibn_dtc VSS {cwire}
Cwire_ibp_cp ibp_cp VSS {cwire}

* The ring starts from mid-rail with a small kick, so that its bank plates start near their
* running bias; from a rail they take over 3 ns to settle and skew ck against ckb meanwhile.
* The output stages' coupling capacitors start empty and their means at mid-rail. They learn
* the ring's own offsets over about 1 ns, so the edges are read from 1 ns.
.ic v(xvco.xck)={vdd} v(xvco.xckb)=0 v(xvco.p0)={vdd/2-0.05} v(xvco.n0)={vdd/2+0.05} v(xvco.p1)={vdd/2} v(xvco.n1)={vdd/2} v(xvco.p2)={vdd/2} v(xvco.n2)={vdd/2} v(xvco.p3)={vdd/2} v(xvco.n3)={vdd/2}
+ v(xvco.ck_input)={vdd/2-0.05} v(xvco.ckb_input)={vdd/2+0.05} v(xvco.xck_mean)={vdd/2} v(xvco.xckb_mean)={vdd/2}
* The monitor's tied trim varactors leave a node singular at the operating point, where plain
* Newton and both gmin steppings fail before source stepping converges, a third of each run's
* CPU, so the operating point goes to source stepping at once.
.options method=trap trtol=7 chgtol=1e-14 noopiter gminsteps=0
.tran {step} {start+(cycles+1.2)*period} 0 {step}

* edge times after start, cycles + 1 of each
.control
run
let k = 1
while k le edges
  meas tran phy_i_rise_$&k when v(phy_i)=$&half rise=$&k td=$&start
  meas tran phy_i_fall_$&k when v(phy_i)=$&half fall=$&k td=$&start
  meas tran phy_q_rise_$&k when v(phy_q)=$&half rise=$&k td=$&start
  meas tran phy_q_fall_$&k when v(phy_q)=$&half fall=$&k td=$&start
  meas tran phy_ib_rise_$&k when v(phy_ib)=$&half rise=$&k td=$&start
  meas tran phy_ib_fall_$&k when v(phy_ib)=$&half fall=$&k td=$&start
  meas tran phy_qb_rise_$&k when v(phy_qb)=$&half rise=$&k td=$&start
  meas tran phy_qb_fall_$&k when v(phy_qb)=$&half fall=$&k td=$&start
  let k = k + 1
end
quit
.endc
.end
