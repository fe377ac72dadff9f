* ----------------------------------------------------------------------
* bias_rc_unended.spice  bias_rc whose subcircuit has no .ends
* ----------------------------------------------------------------------
.subckt bias_rc vdd vss iref ictrl pd fast pbias ibn_re ibn_we
Xa0 x1 g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 nf=1
Xb0 x2 g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 nf=1
