.include ccsense_bias.spice
.include ccsense_core.spice
.include ccsense_buffer.spice

.subckt ccsense VDD VSS EN IREF Y OUT G0 G1 T0 T1 T2 T3 T4 T5 T6 T7 T8

xbias VDD VSS EN IREF nb pb eni enb kick start G0 G1 ccsense_bias
xcore VDD VSS Y x z nb eni enb kick start G0 G1 T0 T1 T2 T3 T4 T5 T6 T7 T8 ccsense_core
xbuffer VDD VSS z OUT pb enb ccsense_buffer

* rx is two rz units in series so that rz/rx holds over process and temperature
xrx1 x xmid VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
xrx2 xmid VSS VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
xrz z VSS VSS sky130_fd_pr__res_high_po w=1.41 l=20.5

* wire-load estimates
cy Y VSS 10f
cx x VSS 6f
cz z VSS 6f
cout OUT VSS 10f
cen EN VSS 4f
ciref IREF VSS 4f

.ends ccsense
