oscillator enabled from rest with every device mismatched
.param band=0 vctrl=0.5 sigvt=0 supply_ramp=0 ramp=1n release=0.2n stop=2.4n window=0.8n step=3p
.include corner.spice
.param reset_at={0.3n+supply_ramp*ramp}
.csparam watched={supply_ramp*ramp/2+(1-supply_ramp)*(release+100p)}
.csparam quiet={stop-window}
.csparam stop={stop}

Vground VSS 0 0
Vcontrol vctrl VSS {vctrl}
Vband0 band0 VSS {vdd*(band-2*floor(band/2))}
Vband1 band1 VSS {vdd*(floor(band/2)-2*floor(band/4))}
Vband2 band2 VSS {vdd*(floor(band/4)-2*floor(band/8))}
Vband3 band3 VSS {vdd*(floor(band/8)-2*floor(band/16))}
Vband4 band4 VSS {vdd*floor(band/16)}

.if (supply_ramp)
* en tied to the supply, which ramps from zero
Vsupply VDD VSS PWL(0 0 {ramp} {vdd})
Vtie en VDD 0
.else
* the logic's enable through the top level's driver, an inverter of a kit INVx13's 13 fingers
* of 3 fins a side
Vsupply VDD VSS {vdd}
Venable_n enable_n VSS PWL(0 {vdd} {release} {vdd} {release+20p} 0)
Ndriver_up en enable_n VDD VDD pmos_lvt l=20n nfin=39 delvtrand={sigvt*agauss(0,1,1)}
Ndriver_down en enable_n VSS VSS nmos_lvt l=20n nfin=39 delvtrand={sigvt*agauss(0,1,1)}
Cwire_enable_n enable_n VSS {cwire}
.endif

* divider and its loads, released through an inverter
Vreset reset VSS PWL(0 {vdd} {reset_at} {vdd} {reset_at+20p} 0)
Nreset_up rst_n reset VDD VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nreset_down rst_n reset VSS VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Xvco vctrl band0 band1 band2 band3 band4 en ck ckb VDD VSS vco sigvt={sigvt}
Xdivider ck ckb rst_n i q ib qb VDD VSS div2 sigvt={sigvt}
Xdummy_i i VDD VSS clock_dummy sigvt={sigvt}
Xdummy_q q VDD VSS clock_dummy sigvt={sigvt}
Xdummy_ib ib VDD VSS clock_dummy sigvt={sigvt}
Xdummy_qb qb VDD VSS clock_dummy sigvt={sigvt}

Cwire_en en VSS {cwire}
Cwire_ck ck VSS {cwire}
Cwire_ckb ckb VSS {cwire}
Cwire_i i VSS {cwire}
Cwire_q q VSS {cwire}
Cwire_ib ib VSS {cwire}
Cwire_qb qb VSS {cwire}
Cwire_rst_n rst_n VSS {cwire}

* A ring never rests, so the start-up file's tight charge tolerance would hold every step near
* 0.8 ps, and ngspice's own tolerances run under the step cap instead. The oscillator's MOS
* loads leave nodes singular at the operating point, where plain Newton and gmin stepping
* spend a quarter of the run before source stepping converges, so it goes to source stepping
* at once.
.options method=trap trtol=7 chgtol=1e-14 noopiter gminsteps=0
.tran {step} {stop} 0 {step}

* the n0 hold's gate over half the supply once the ring has started or the supply is halfway up,
* where the watchdog has sent the ring back to rest, and ck and its swing over the judged window
.control
run
rusage totiter traniter tranpoints trancuriters time
let rest_over = v(xvco.rest) - v(vdd) / 2
meas tran rest_highest max rest_over from=$&watched to=$&stop
meas tran ck_high max v(ck) from=$&quiet to=$&stop
meas tran ck_low min v(ck) from=$&quiet to=$&stop
set filetype=ascii
write ck.raw v(ck)
quit
.endc
.end
