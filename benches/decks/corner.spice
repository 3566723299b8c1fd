* typical corner and every block, for a deck run by hand from this folder; a bench writes its own
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param rscale=1.0
.param cscale=1.0
.param cwire=1.5e-16
.include ../../circuits/bias.sp
.include ../../circuits/pfd.sp
.include ../../circuits/cp.sp
.include ../../circuits/loop_filter.sp
.include ../../circuits/vco.sp
.include ../../circuits/div2.sp
.include ../../circuits/buffer.sp
.include ../../circuits/mmd.sp
.include ../../circuits/dtc.sp
.include ../../circuits/clock_dummy.sp
.include ../../circuits/monitor_fe.sp
