* ----------------------------------------------------------------------
* bias_rc_no_output.spice  bias_rc whose E_Iref output misses ictrl
* ----------------------------------------------------------------------
.subckt bias_rc vdd vss iref ictrl pd fast pbias ibn_re ibn_we
Xa0 x1 g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 nf=1
Xb0 x2 g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 nf=1
Xc1 a iref x1 x1 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1
Xc2 x3 iref x2 x2 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1
XR0 g pbias vss sky130_fd_pr__res_xhigh_po_0p35 l=1750
Xore ore pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=12 nf=1
Xsre ibn_re pd ore vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=1
Xowe owe pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=12 nf=1
Xswe ibn_we pd owe vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=1
.ends bias_rc
