.subckt pfd ref fb rst_n up dn early in_window trim4 trim3 trim2 trim1 trim0 VDD VSS sigvt=0
* phase flops
Xref_flop VSS VDD ref VDD reset_n VDD up_n DFFASRHQNx1_ASAP7_75t_L
Xfb_flop VSS VDD fb VDD reset_n VDD dn_n DFFASRHQNx1_ASAP7_75t_L
Xup_gate up_n reset up VDD VSS pfd_nor sigvt={sigvt}
Xdn_gate dn_n reset dn VDD VSS pfd_nor sigvt={sigvt}

* reset path
Xboth up_n dn_n both VDD VSS pfd_nor sigvt={sigvt}
Xdelay both both_late_n VDD VSS pfd_varactor_stage sigvt={sigvt}
Xreset both_late_n rst_n reset VDD VSS pfd_reset_nand sigvt={sigvt}
Xreset_driver reset reset_n VDD VSS pfd_inverter_x2 sigvt={sigvt}

* window starving bias at 0.3 VDD
Rbias_top VDD bias_n {140k*rscale}
Rbias_bottom bias_n VSS {60k*rscale}
Cbias bias_n VSS {50f*cscale}

* early flag: ref through the trimmed delay, sampled by fb through a copy held at code 24,
* which takes up most of the flop's own setup, 6 to 13 ps over the corners
Xref_trim ref ref_late trim4 trim3 trim2 trim1 trim0 VDD VSS pfd_trim_delay sigvt={sigvt}
Xfb_trim fb fb_late VDD VSS pfd_fixed_delay sigvt={sigvt}
Xearly_flop VSS VDD fb_late ref_late VDD VDD early_n DFFASRHQNx1_ASAP7_75t_L
Xearly_driver early_n early VDD VSS pfd_inverter sigvt={sigvt}
* load twin: ref_late and fb_late each see one clock pin and one data pin
* 4 and 4 fins: the flop's clock pin, its 2-fin input inverter with its Miller charge
Xtwin_clock ref_late VDD VSS pfd_pin_load sigvt={sigvt} nfins=4 pfins=4
* 6 and 6 fins: the flop's data pin, 3-fin clocked inverter inputs
Xtwin_data fb_late VDD VSS pfd_pin_load sigvt={sigvt} nfins=6 pfins=6

* window flag
Xup_late1 up up_late1 bias_n VDD VSS pfd_starved_stage sigvt={sigvt}
Xup_late2 up_late1 up_late2 VDD VSS pfd_inverter sigvt={sigvt}
Xup_late3 up_late2 up_late3 bias_n VDD VSS pfd_window_stage sigvt={sigvt}
Xup_late4 up_late3 up_late4 VDD VSS pfd_slow_stage sigvt={sigvt}
Xup_late5 up_late4 up_late VDD VSS pfd_slow_stage sigvt={sigvt}
Xdn_late1 dn dn_late1 bias_n VDD VSS pfd_starved_stage sigvt={sigvt}
Xdn_late2 dn_late1 dn_late2 VDD VSS pfd_inverter sigvt={sigvt}
Xdn_late3 dn_late2 dn_late3 bias_n VDD VSS pfd_window_stage sigvt={sigvt}
Xdn_late4 dn_late3 dn_late4 VDD VSS pfd_slow_stage sigvt={sigvt}
Xdn_late5 dn_late4 dn_late VDD VSS pfd_slow_stage sigvt={sigvt}
Xeither up_late dn_late late VDD VSS pfd_nand sigvt={sigvt}
Xwindow_flop VSS VDD reset late VDD rst_n in_window DFFASRHQNx1_ASAP7_75t_L

Cw1 up_n VSS {cwire}
Cw2 dn_n VSS {cwire}
Cw3 both VSS {cwire}
Cw5 both_late_n VSS {cwire}
Cw18 bias_n VSS {cwire}
Cw6 reset VSS {cwire}
Cw7 reset_n VSS {cwire}
Cw8 early_n VSS {cwire}
Cw21 ref_late VSS {cwire}
Cw22 fb_late VSS {cwire}
Cw10 up_late1 VSS {cwire}
Cw11 up_late2 VSS {cwire}
Cw12 up_late VSS {cwire}
Cw13 dn_late1 VSS {cwire}
Cw14 dn_late2 VSS {cwire}
Cw15 dn_late VSS {cwire}
Cw16 late VSS {cwire}
Cw4 up_late3 VSS {cwire}
Cw17 up_late4 VSS {cwire}
Cw19 dn_late3 VSS {cwire}
Cw20 dn_late4 VSS {cwire}
.ends pfd

.subckt pfd_inverter a y VDD VSS sigvt=0
* 1 fin: flags and delay chain
NP y a VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NN y a VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
.ends pfd_inverter

.subckt pfd_inverter_x2 a y VDD VSS sigvt=0
* 2 fins: drives two reset pins
NP y a VDD VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
NN y a VSS VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
.ends pfd_inverter_x2

.subckt pfd_nand a b y VDD VSS sigvt=0
* 2 fins: stack of two
NPA y a VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NPB y b VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NNA y a mid VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
NNB mid b VSS VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Cw mid VSS {cwire}
.ends pfd_nand

.subckt pfd_nor a b y VDD VSS sigvt=0
* 2 fins: drives the pump inputs
NPA mid a VDD VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
NPB y b mid VDD pmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
NNA y a VSS VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
NNB y b VSS VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
Cw mid VSS {cwire}
.ends pfd_nor

.subckt pfd_varactor_stage a y VDD VSS sigvt=0
* The pmos varactor holds charge only below VDD - |Vtp|, so at a slow corner less of
* it lies above the reset gate's trip point, which narrows the corner spread of the stage.
* 1 fin: drives the varactor
NP y a VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NN y a VSS VSS nmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
* 13 fins at 210 nm: centres the pulse between ff and ss, 40.5 and 59.6 ps
NC VDD y VDD VDD pmos_lvt l=210n nfin=13 delvtrand={sigvt*agauss(0,1,1)}
.ends pfd_varactor_stage

.subckt pfd_reset_nand a b y VDD VSS sigvt=0
* 3 fins: drives the reset inverter, both output gates and the window flop clock
NPA y a VDD VDD pmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}
NPB y b VDD VDD pmos_lvt l=20n nfin=3 delvtrand={sigvt*agauss(0,1,1)}
NNA y a mid VSS nmos_lvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
NNB mid b VSS VSS nmos_lvt l=20n nfin=4 delvtrand={sigvt*agauss(0,1,1)}
Cw mid VSS {cwire}
.ends pfd_reset_nand

.subckt pfd_starved_stage a y bias_n VDD VSS sigvt=0
* 15 fins near threshold: 22 ps fall into one gate
NP y a VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NN y a foot VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
NS foot bias_n VSS VSS nmos_lvt l=20n nfin=15 delvtrand={sigvt*agauss(0,1,1)}
Cw foot VSS {cwire}
.ends pfd_starved_stage

.subckt pfd_window_stage a y bias_n VDD VSS sigvt=0
* 18 fins near threshold: half of the 50 ps window
NP y a VDD VDD pmos_lvt l=20n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NN y a foot VSS nmos_lvt l=20n nfin=2 delvtrand={sigvt*agauss(0,1,1)}
NS foot bias_n VSS VSS nmos_lvt l=20n nfin=18 delvtrand={sigvt*agauss(0,1,1)}
Cw foot VSS {cwire}
.ends pfd_window_stage

.subckt pfd_slow_stage a y VDD VSS sigvt=0
* 1 fin at 3x length: other half of the window, slow at ss where the starved half is fast
NP y a VDD VDD pmos_lvt l=60n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
NN y a VSS VSS nmos_lvt l=60n nfin=1 delvtrand={sigvt*agauss(0,1,1)}
.ends pfd_slow_stage

.subckt pfd_trim_delay a y t4 t3 t2 t1 t0 VDD VSS sigvt=0
* 1-fin driver: weak, so that a small varactor moves the falling edge of x by 1 ps
Xdriver a x VDD VSS pfd_inverter sigvt={sigvt}
Xoutput x y VDD VSS pfd_inverter sigvt={sigvt}
* binary groups of one varactor fin and one switch fin a unit, 31 units in all
Xgroup4 t4 x VDD VSS pfd_trim_group sigvt={sigvt} fins=16
Xgroup3 t3 x VDD VSS pfd_trim_group sigvt={sigvt} fins=8
Xgroup2 t2 x VDD VSS pfd_trim_group sigvt={sigvt} fins=4
Xgroup1 t1 x VDD VSS pfd_trim_group sigvt={sigvt} fins=2
Xgroup0 t0 x VDD VSS pfd_trim_group sigvt={sigvt} fins=1
Cw x VSS {cwire}
.ends pfd_trim_delay

.subckt pfd_fixed_delay a y VDD VSS sigvt=0
* the trim delay held at code 24, wired
Xdriver a x VDD VSS pfd_inverter sigvt={sigvt}
Xoutput x y VDD VSS pfd_inverter sigvt={sigvt}
* 24 fins: groups 16 and 8, channel at VSS as a set bit holds it
NC_set VSS x VSS VSS nmos_lvt l=51n nfin=24 delvtrand={sigvt*agauss(0,1,1)}
* 7 fins: groups 4, 2 and 1, channel at VDD as a clear bit holds it
NC_clear VDD x VDD VSS nmos_lvt l=51n nfin=7 delvtrand={sigvt*agauss(0,1,1)}
Cw x VSS {cwire}
.ends pfd_fixed_delay

.subckt pfd_pin_load a VDD VSS sigvt=0 nfins=1 pfins=1
* A flop pin's gate charge as two varactors, since a whole flop as the load twin cost 33 devices
* at every time point of the loop decks. It holds the early flag's threshold at codes 0, 16 and
* 31 within 0.3 ps of the twin flop's at tt, ss and ff.
NN VSS a VSS VSS nmos_lvt l=20n nfin={nfins} delvtrand={sigvt*agauss(0,1,1)}
NP VDD a VDD VDD pmos_lvt l=20n nfin={pfins} delvtrand={sigvt*agauss(0,1,1)}
.ends pfd_pin_load

.subckt pfd_trim_group t x VDD VSS sigvt=0 fins=1
* A set bit pulls the varactor's channel to VSS, so it holds charge while x falls to the
* output's trip point; a clear bit leaves it in depletion. The switch's fins grow with the
* varactor's so that every group's node settles equally fast from the kick of x.
NP g t VDD VDD pmos_lvt l=20n nfin={fins} delvtrand={sigvt*agauss(0,1,1)}
NN g t VSS VSS nmos_lvt l=20n nfin={fins} delvtrand={sigvt*agauss(0,1,1)}
* 51 nm: 1 ps a fin into the 1-fin driver at tt, ss and ff
NC g x g VSS nmos_lvt l=51n nfin={fins} delvtrand={sigvt*agauss(0,1,1)}
Cw g VSS {cwire}
.ends pfd_trim_group
