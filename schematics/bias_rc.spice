* ----------------------------------------------------------------------
* bias_rc.spice  Schematic of bias_rc, E_Iref and the filtered bias line
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Control logic
* ----------------------------------------------------------------------
.subckt bias_rc_inv vdd vss a y
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
.ends bias_rc_inv

.subckt bias_rc_nor2 vdd vss a b y
Xpa pm a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
Xpb y b pm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
Xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
Xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
.ends bias_rc_nor2

* ----------------------------------------------------------------------
* E_Iref with a held gate line
* ----------------------------------------------------------------------
* The sample switch gates sit on the slow RC node itself, not on an
* inverter, so the switch closes over about two microseconds. A sharp edge
* there kicked the diode drain and doubled the settling time.
.subckt bias_rc_eiref vdd vss iref ictrl pd g

* diode device
Xa0_0 x1   g a0_1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 nf=1
Xa0_1 a0_1 g a0_2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 nf=1
Xa0_2 a0_2 g a0_3 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 nf=1
Xa0_3 a0_3 g vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 nf=1
Xa1_0 x1   g a1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 nf=1
Xa1_1 a1_1 g a1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 nf=1
Xa1_2 a1_2 g a1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 nf=1
Xa1_3 a1_3 g vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 nf=1

* output device
Xb0_0 x2   g b0_1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 nf=1
Xb0_1 b0_1 g b0_2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 nf=1
Xb0_2 b0_2 g b0_3 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 nf=1
Xb0_3 b0_3 g vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 nf=1
Xb1_0 x2   g b1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 nf=1
Xb1_1 b1_1 g b1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 nf=1
Xb1_2 b1_2 g b1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 nf=1
Xb1_3 b1_3 g vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 nf=1

* dummy units at both ends of the row, every terminal on vdd
Xdum0_0 dum0_1 vdd vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 nf=1
Xdum0_1 dum0_2 vdd dum0_1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 nf=1
Xdum0_2 dum0_3 vdd dum0_2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 nf=1
Xdum0_3 vdd   vdd dum0_3 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 nf=1
Xdum1_0 dum1_1 vdd vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 nf=1
Xdum1_1 dum1_2 vdd dum1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 nf=1
Xdum1_2 dum1_3 vdd dum1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 nf=1
Xdum1_3 vdd   vdd dum1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 nf=1

* cascodes and bias drop
Xc1 a     iref x1 x1 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1
Xc2 ictrl iref x2 x2 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1
Xr  a     iref vss    sky130_fd_pr__res_xhigh_po_0p35 l=20

* sample switch
Xs1 a r    m   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1
Xs2 m r    g   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1
Xs3 m rb   vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=1 nf=1
Xu  iref pdb vdd vdd sky130_fd_pr__pfet_01v8   w=0.42 l=1 nf=1

* pd inverter
Xi1p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
Xi1n pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1

* sample delay
Xdp p  pd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
Xdr p  r   vss     sky130_fd_pr__res_xhigh_po_0p35 l=220
Xdc r  vss         sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xdn r  pd  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
Xi2p rb r  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
Xi2n rb r  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
.ends bias_rc_eiref

* ----------------------------------------------------------------------
* bias_rc
* ----------------------------------------------------------------------
.subckt bias_rc vdd vss iref ictrl pd fast pbias ibn_re ibn_we

* bypass enable, fast high while pd low
Xifast vdd vss fast fastb bias_rc_inv
Xnor   vdd vss fastb pd byp bias_rc_nor2
Xibyp  vdd vss byp bypb bias_rc_inv

* E_Iref with its held gate line g
Xeiref vdd vss iref ictrl pd g bias_rc_eiref

* R0, C0 as nine MIM units (one unit may not exceed 30 um), and the bypass
XR0 g pbias vss sky130_fd_pr__res_xhigh_po_0p35 l=1750
XC0_0 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2
XC0_1 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2
XC0_2 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2
XC0_3 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2
XC0_4 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2
XC0_5 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2
XC0_6 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2
XC0_7 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2
XC0_8 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2
Xbyn g byp pbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
Xbyp g bypb pbias vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1

* OTA bias outputs, 250 nA each, series power-down switches
Xore  ore pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=12 nf=1
Xsre  ibn_re pd ore vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=1
Xowe  owe pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=12 nf=1
Xswe  ibn_we pd owe vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=1
.ends bias_rc
