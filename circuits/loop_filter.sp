.subckt loop_filter vctrl integ VDD VSS sigvt=0
C2 vctrl VSS {4.5p*cscale}
R1 vctrl integ {4k*rscale}
C1 integ VSS {90p*cscale}
Cw_integ integ VSS {cwire}
.ends loop_filter
