.subckt vco_stage in out top bottom VDD VSS sigvt=0
* 720 and 360 fins: equal rise and fall, about 8 mW of ring current at tt
Npull_up out in top VDD pmos_lvt l=20n nfin=720 delvtrand={sigvt*agauss(0,1,1)}
Npull_down out in bottom VSS nmos_lvt l=20n nfin=360 delvtrand={sigvt*agauss(0,1,1)}
.ends vco_stage

.subckt vco_cross in out top bottom en enb VDD VSS sigvt=0
* The two crossing stages open while en is low, so the ring rests in a static
* differential state and restarts from it with a known sign.
* 720 and 360 fins: as vco_stage
Npull_up out in upper VDD pmos_lvt l=20n nfin=720 delvtrand={sigvt*agauss(0,1,1)}
Npull_down out in lower VSS nmos_lvt l=20n nfin=360 delvtrand={sigvt*agauss(0,1,1)}
* 1440 and 720 fins: twice the stage, so the series drop is small
Nenable_up upper enb top VDD pmos_lvt l=20n nfin=1440 delvtrand={sigvt*agauss(0,1,1)}
Nenable_down lower en bottom VSS nmos_lvt l=20n nfin=720 delvtrand={sigvt*agauss(0,1,1)}
Cwire_upper upper VSS {cwire}
Cwire_lower lower VSS {cwire}
.ends vco_cross

.subckt vco_latch a b top bottom VDD VSS sigvt=0
* 180 and 90 fins: a quarter of a stage, holds each pair apart without slowing the ring
Nup_a b a top VDD pmos_lvt l=20n nfin=180 delvtrand={sigvt*agauss(0,1,1)}
Ndown_a b a bottom VSS nmos_lvt l=20n nfin=90 delvtrand={sigvt*agauss(0,1,1)}
Nup_b a b top VDD pmos_lvt l=20n nfin=180 delvtrand={sigvt*agauss(0,1,1)}
Ndown_b a b bottom VSS nmos_lvt l=20n nfin=90 delvtrand={sigvt*agauss(0,1,1)}
.ends vco_latch

.subckt vco_load node VDD VSS sigvt=0
* 740 fins at l=100n each: MOS load that sets the fast end and does not move with cscale
Nload_n VSS node VSS VSS nmos_lvt l=100n nfin=740 delvtrand={sigvt*agauss(0,1,1)}
Nload_p VDD node VDD VDD pmos_lvt l=100n nfin=740 delvtrand={sigvt*agauss(0,1,1)}
.ends vco_load

.subckt vco_bank node band0 band1 band2 band3 band4 bandb0 bandb1 bandb2 bandb3 bandb4 VSS sigvt=0
* 28.5f unit: fast-end step below 0.7 of a band at ss
* 190 fins a unit: switch resistance times its capacitor near 1 ps
* 40k a unit: plate bias, over 1 ns against a period under 1 ns
Cband0 node plate0 {28.5f*cscale}
Nswitch0 plate0 band0 VSS VSS nmos_lvt l=20n nfin=190 delvtrand={sigvt*agauss(0,1,1)}
Rbias0 plate0 bandb0 {40k*rscale}
Cwire_plate0 plate0 VSS {cwire}
Cband1 node plate1 {57f*cscale}
Nswitch1 plate1 band1 VSS VSS nmos_lvt l=20n nfin=380 delvtrand={sigvt*agauss(0,1,1)}
Rbias1 plate1 bandb1 {20k*rscale}
Cwire_plate1 plate1 VSS {cwire}
Cband2 node plate2 {114f*cscale}
Nswitch2 plate2 band2 VSS VSS nmos_lvt l=20n nfin=760 delvtrand={sigvt*agauss(0,1,1)}
Rbias2 plate2 bandb2 {10k*rscale}
Cwire_plate2 plate2 VSS {cwire}
Cband3 node plate3 {228f*cscale}
Nswitch3 plate3 band3 VSS VSS nmos_lvt l=20n nfin=1520 delvtrand={sigvt*agauss(0,1,1)}
Rbias3 plate3 bandb3 {5k*rscale}
Cwire_plate3 plate3 VSS {cwire}
Cband4 node plate4 {456f*cscale}
Nswitch4 plate4 band4 VSS VSS nmos_lvt l=20n nfin=3040 delvtrand={sigvt*agauss(0,1,1)}
Rbias4 plate4 bandb4 {2.5k*rscale}
Cwire_plate4 plate4 VSS {cwire}
.ends vco_bank

.subckt vco vctrl band0 band1 band2 band3 band4 en ck ckb VDD VSS sigvt=0
* enable sequence
* Both holds let go before the crossing stages open, one stage apart. A crossing half that
* opened while the n0 hold still pulled down left p0 and n0 low together, and the ring stayed
* in its common-mode latch.
* 32 fins a device: drives the n0 hold (120 fins) and the next stage (96)
Nrest_up_en rest en VDD VDD pmos_lvt l=20n nfin=32 delvtrand={sigvt*agauss(0,1,1)}
Nrest_up_ok rest ok VDD VDD pmos_lvt l=20n nfin=32 delvtrand={sigvt*agauss(0,1,1)}
Nrest_down_en rest en rest_series VSS nmos_lvt l=20n nfin=32 delvtrand={sigvt*agauss(0,1,1)}
Nrest_down_ok rest_series ok VSS VSS nmos_lvt l=20n nfin=32 delvtrand={sigvt*agauss(0,1,1)}
* 64 and 32 fins: drives the p0 hold (240 fins) and the next stage (288)
Nrelease_up release rest VDD VDD pmos_lvt l=20n nfin=64 delvtrand={sigvt*agauss(0,1,1)}
Nrelease_down release rest VSS VSS nmos_lvt l=20n nfin=32 delvtrand={sigvt*agauss(0,1,1)}
* 192 and 96 fins: drives the crossing stages' pmos enables (2 x 1440 fins)
Nopenb_up openb release VDD VDD pmos_lvt l=20n nfin=192 delvtrand={sigvt*agauss(0,1,1)}
Nopenb_down openb release VSS VSS nmos_lvt l=20n nfin=96 delvtrand={sigvt*agauss(0,1,1)}
* 128 and 64 fins: drives the crossing stages' nmos enables (2 x 720 fins)
Nopen_up open openb VDD VDD pmos_lvt l=20n nfin=128 delvtrand={sigvt*agauss(0,1,1)}
Nopen_down open openb VSS VSS nmos_lvt l=20n nfin=64 delvtrand={sigvt*agauss(0,1,1)}

* latch watchdog
* p0 equal to n0 for about 0.3 ns sends the ring back to rest, since a supply ramp with en
* already high can leave it in the common-mode latch, where no hold acts. Neither gate reads
* two inputs at mid-rail as equal, so the ring's balanced operating point stays a solution.
* The gates read p0 and n0 themselves, because ck and ckb settle at mid-rail when the ring
* stands still with en high.
* 1-fin series pmos against 2-fin nmos: reads both low only below about a third of the supply
Nboth_low_up_p0 both_low_series p0 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nboth_low_up_n0 both_low n0 both_low_series VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nboth_low_down_p0 both_low p0 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nboth_low_down_n0 both_low n0 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nboth_low_invert_up both_low_b both_low VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nboth_low_invert_down both_low_b both_low VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
* 1-fin series nmos against 2-fin pmos: reads both high only above about two thirds
Nboth_high_up_p0 both_high_b p0 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nboth_high_up_n0 both_high_b n0 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nboth_high_down_p0 both_high_b p0 both_high_series VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
Nboth_high_down_n0 both_high_series n0 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
* 2 fins: charge stuck past the trigger in about 0.2 ns while p0 and n0 agree
Ncharge_low stuck both_low_b VDD VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Ncharge_high stuck both_high_b VDD VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
* 0.5 ns drain
Rstuck stuck VSS {50k*rscale}
Cstuck stuck VSS {10f*cscale}
* Schmitt trigger, 2 fins a device: the rest lasts while stuck falls from the upper to the lower
* threshold, about 0.4 ns
Nschmitt_up_outer schmitt_up stuck VDD VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nschmitt_up_inner ok stuck schmitt_up VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nschmitt_up_back VSS ok schmitt_up VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nschmitt_down_outer schmitt_down stuck VSS VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nschmitt_down_inner ok stuck schmitt_down VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nschmitt_down_back VDD ok schmitt_down VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}

* band complements
* 2 fins: static gates
Nbandb_up0 bandb0 band0 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nbandb_down0 bandb0 band0 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nbandb_up1 bandb1 band1 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nbandb_down1 bandb1 band1 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nbandb_up2 bandb2 band2 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nbandb_down2 bandb2 band2 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nbandb_up3 bandb3 band3 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nbandb_down3 bandb3 band3 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nbandb_up4 bandb4 band4 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Nbandb_down4 bandb4 band4 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}

* control replica
* 90 fins: 1/16 of the control header
Nreplica_load vbp vbp VDD VDD pmos_lvt l=40n nfin=90 delvtrand={sigvt*agauss(0,1,1)}
Nreplica_switch vbp en vreplica VSS nmos_lvt l=20n nfin=45 delvtrand={sigvt*agauss(0,1,1)}
* 45 fins: 1/16 of the control footer
Nreplica_control vreplica vctrl VSS VSS nmos_lvt l=40n nfin=45 delvtrand={sigvt*agauss(0,1,1)}
* 1 fin: holds the header off while disabled
Nreplica_off vbp en VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}

* supply starving
* 1200 and 600 fins: always-on supply, most of the ring current
Nheader_fixed top VSS VDD VDD pmos_lvt l=40n nfin=1200 delvtrand={sigvt*agauss(0,1,1)}
Nfooter_fixed bottom VDD VSS VSS nmos_lvt l=40n nfin=600 delvtrand={sigvt*agauss(0,1,1)}
* 1440 and 720 fins: vctrl share that sets k_f near 0.5 per volt
Nheader_control top vbp VDD VDD pmos_lvt l=40n nfin=1440 delvtrand={sigvt*agauss(0,1,1)}
Nfooter_control vfooter vctrl VSS VSS nmos_lvt l=40n nfin=720 delvtrand={sigvt*agauss(0,1,1)}
* 720 fins: small drop in series with the control footer
Nfooter_switch bottom en vfooter VSS nmos_lvt l=20n nfin=720 delvtrand={sigvt*agauss(0,1,1)}

* ring
Xstage_p0 p0 p1 top bottom VDD VSS vco_stage sigvt={sigvt}
Xstage_p1 p1 p2 top bottom VDD VSS vco_stage sigvt={sigvt}
Xstage_p2 p2 p3 top bottom VDD VSS vco_stage sigvt={sigvt}
Xcross_p3 p3 n0 top bottom open openb VDD VSS vco_cross sigvt={sigvt}
Xstage_n0 n0 n1 top bottom VDD VSS vco_stage sigvt={sigvt}
Xstage_n1 n1 n2 top bottom VDD VSS vco_stage sigvt={sigvt}
Xstage_n2 n2 n3 top bottom VDD VSS vco_stage sigvt={sigvt}
Xcross_n3 n3 p0 top bottom open openb VDD VSS vco_cross sigvt={sigvt}
Xlatch0 p0 n0 top bottom VDD VSS vco_latch sigvt={sigvt}
Xlatch1 p1 n1 top bottom VDD VSS vco_latch sigvt={sigvt}
Xlatch2 p2 n2 top bottom VDD VSS vco_latch sigvt={sigvt}
Xlatch3 p3 n3 top bottom VDD VSS vco_latch sigvt={sigvt}
Xload_p0 p0 VDD VSS vco_load sigvt={sigvt}
Xload_p1 p1 VDD VSS vco_load sigvt={sigvt}
Xload_p2 p2 VDD VSS vco_load sigvt={sigvt}
Xload_p3 p3 VDD VSS vco_load sigvt={sigvt}
Xload_n0 n0 VDD VSS vco_load sigvt={sigvt}
Xload_n1 n1 VDD VSS vco_load sigvt={sigvt}
Xload_n2 n2 VDD VSS vco_load sigvt={sigvt}
Xload_n3 n3 VDD VSS vco_load sigvt={sigvt}
Xbank_p0 p0 band0 band1 band2 band3 band4 bandb0 bandb1 bandb2 bandb3 bandb4 VSS vco_bank sigvt={sigvt}
Xbank_p1 p1 band0 band1 band2 band3 band4 bandb0 bandb1 bandb2 bandb3 bandb4 VSS vco_bank sigvt={sigvt}
Xbank_p2 p2 band0 band1 band2 band3 band4 bandb0 bandb1 bandb2 bandb3 bandb4 VSS vco_bank sigvt={sigvt}
Xbank_p3 p3 band0 band1 band2 band3 band4 bandb0 bandb1 bandb2 bandb3 bandb4 VSS vco_bank sigvt={sigvt}
Xbank_n0 n0 band0 band1 band2 band3 band4 bandb0 bandb1 bandb2 bandb3 bandb4 VSS vco_bank sigvt={sigvt}
Xbank_n1 n1 band0 band1 band2 band3 band4 bandb0 bandb1 bandb2 bandb3 bandb4 VSS vco_bank sigvt={sigvt}
Xbank_n2 n2 band0 band1 band2 band3 band4 bandb0 bandb1 bandb2 bandb3 bandb4 VSS vco_bank sigvt={sigvt}
Xbank_n3 n3 band0 band1 band2 band3 band4 bandb0 bandb1 bandb2 bandb3 bandb4 VSS vco_bank sigvt={sigvt}
* 240 and 120 fins: overpower latch0 so the held state is never its balance point
Nhold_p0 p0 release VDD VDD pmos_lvt l=20n nfin=240 delvtrand={sigvt*agauss(0,1,1)}
Nhold_n0 n0 rest VSS VSS nmos_lvt l=20n nfin=120 delvtrand={sigvt*agauss(0,1,1)}

* output buffers
* The first stages take p0 and n0 through capacitors and sit at the mean of their own outputs,
* so each switches near the middle of its node's swing. This about halves the ck duty error that
* the ring's own offsets set, which the divider passes on to the I/Q spacing.
* 10f: over three times the first stage's switching input of about 3 fF, so 90% of the swing
Ccouple_ck p0 ck_input {10f*cscale}
Ccouple_ckb n0 ckb_input {10f*cscale}
* 10k and 20f: 0.2 ns, the output's mean with under 50 mV of ripple at 4.8 GHz
Rmean_ck xck xck_mean {10k*rscale}
Rmean_ckb xckb xckb_mean {10k*rscale}
Cmean_ck xck_mean VSS {20f*cscale}
Cmean_ckb xckb_mean VSS {20f*cscale}
* 10k: the input follows the mean within about 0.15 ns, so a kicked ring's ck settles in 1 ns,
* while the slowest band's ck at 1.1 GHz stays clean
Rbias_ck xck_mean ck_input {10k*rscale}
Rbias_ckb xckb_mean ckb_input {10k*rscale}
* 4 fins each: at rest hold ck high and ckb low, as p0 and n0 are held, within about 0.15 V
* of the rail against the 10k mean resistor
Nhold_xck_mean xck_mean release VDD VDD pmos_lvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Nhold_xckb_mean xckb_mean rest VSS VSS nmos_lvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
* 16 and 8 fins: sharp xck edges for the later stages; at 6 and 3 fins the slow xck edge let
* their offsets move the ck duty by 0.9 ps rms at ss
Nfirst_up_ck xck ck_input VDD VDD pmos_lvt l=20n nfin=16 delvtrand={sigvt*agauss(0,1,1)}
Nfirst_down_ck xck ck_input VSS VSS nmos_lvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
Nfirst_up_ckb xckb ckb_input VDD VDD pmos_lvt l=20n nfin=16 delvtrand={sigvt*agauss(0,1,1)}
Nfirst_down_ckb xckb ckb_input VSS VSS nmos_lvt l=20n nfin=8 delvtrand={sigvt*agauss(0,1,1)}
* No cross-coupled pair joins xck and xckb. With the self-biased inputs such a pair made the two
* stages a multivibrator, which ran at about 3.7 GHz whenever the ring stood still.
* 24 and 12 fins: sharp edges on the divider's 5-fin clock gates
Nsecond_up_ck ck xck VDD VDD pmos_lvt l=20n nfin=24 delvtrand={sigvt*agauss(0,1,1)}
Nsecond_down_ck ck xck VSS VSS nmos_lvt l=20n nfin=12 delvtrand={sigvt*agauss(0,1,1)}
Nsecond_up_ckb ckb xckb VDD VDD pmos_lvt l=20n nfin=24 delvtrand={sigvt*agauss(0,1,1)}
Nsecond_down_ckb ckb xckb VSS VSS nmos_lvt l=20n nfin=12 delvtrand={sigvt*agauss(0,1,1)}

Cwire_p0 p0 VSS {cwire}
Cwire_p1 p1 VSS {cwire}
Cwire_p2 p2 VSS {cwire}
Cwire_p3 p3 VSS {cwire}
Cwire_n0 n0 VSS {cwire}
Cwire_n1 n1 VSS {cwire}
Cwire_n2 n2 VSS {cwire}
Cwire_n3 n3 VSS {cwire}
Cwire_top top VSS {cwire}
Cwire_bottom bottom VSS {cwire}
Cwire_vfooter vfooter VSS {cwire}
Cwire_vbp vbp VSS {cwire}
Cwire_vreplica vreplica VSS {cwire}
Cwire_rest rest VSS {cwire}
Cwire_rest_series rest_series VSS {cwire}
Cwire_release release VSS {cwire}
Cwire_openb openb VSS {cwire}
Cwire_open open VSS {cwire}
Cwire_both_low both_low VSS {cwire}
Cwire_both_low_series both_low_series VSS {cwire}
Cwire_both_low_b both_low_b VSS {cwire}
Cwire_both_high_b both_high_b VSS {cwire}
Cwire_both_high_series both_high_series VSS {cwire}
Cwire_stuck stuck VSS {cwire}
Cwire_ok ok VSS {cwire}
Cwire_schmitt_up schmitt_up VSS {cwire}
Cwire_schmitt_down schmitt_down VSS {cwire}
Cwire_xck xck VSS {cwire}
Cwire_xckb xckb VSS {cwire}
Cwire_ck_input ck_input VSS {cwire}
Cwire_ckb_input ckb_input VSS {cwire}
Cwire_xck_mean xck_mean VSS {cwire}
Cwire_xckb_mean xckb_mean VSS {cwire}
Cwire_bandb0 bandb0 VSS {cwire}
Cwire_bandb1 bandb1 VSS {cwire}
Cwire_bandb2 bandb2 VSS {cwire}
Cwire_bandb3 bandb3 VSS {cwire}
Cwire_bandb4 bandb4 VSS {cwire}
.ends vco
