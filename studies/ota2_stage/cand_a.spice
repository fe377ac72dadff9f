* ----------------------------------------------------------------------
* cand_a.spice  OTA2 candidate a of the output-stage study
* ----------------------------------------------------------------------
* views/ota_we.spice as assayfront.ota generated it at commit c95a46e,
* before stage c entered ota.OtaWe; kept as the study's candidate a and
* as the base that candidates.py rewrites. Do not edit.

.subckt ota_we_stage vdda vss vp vn o1 o2 pbias vcp vcn vsw
Xmpt tp pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.48 l=12 nf=1
Xmp1 b1 vn tp vdda sky130_fd_pr__pfet_01v8_lvt w=75 l=20 nf=1
Xmp2 b2 vp tp vdda sky130_fd_pr__pfet_01v8_lvt w=75 l=20 nf=1
Xmps ns vsw tp tp sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1
Xmns ns ns vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1
Xmnt tn ns vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1
Xmns2 ps ns vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1
Xmn1 a1 vn tn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=10 nf=1
Xmn2 a2 vp tn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=10 nf=1
Xmpd_0_0 mpd_n0_0 ps vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1
Xmpd_0_1 mpd_n0_1 ps mpd_n0_0 vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1
Xmpd_0_2 mpd_n0_2 ps mpd_n0_1 vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1
Xmpd_0_3 mpd_n0_3 ps mpd_n0_2 vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1
Xmpd_0_4 mpd_n0_4 ps mpd_n0_3 vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1
Xmpd_0_5 ps ps mpd_n0_4 vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1
Xmpa1s_0_0 mpa1s_n0_0 ps vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=1
Xmpa1s_0_1 mpa1s_n0_1 ps mpa1s_n0_0 vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=1
Xmpa1s_0_2 mpa1s_n0_2 ps mpa1s_n0_1 vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=1
Xmpa1s_0_3 mpa1s_n0_3 ps mpa1s_n0_2 vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=1
Xmpa1s_0_4 mpa1s_n0_4 ps mpa1s_n0_3 vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=1
Xmpa1s_0_5 a1 ps mpa1s_n0_4 vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=1
Xmpa2s_0_0 mpa2s_n0_0 ps vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=1
Xmpa2s_0_1 mpa2s_n0_1 ps mpa2s_n0_0 vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=1
Xmpa2s_0_2 mpa2s_n0_2 ps mpa2s_n0_1 vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=1
Xmpa2s_0_3 mpa2s_n0_3 ps mpa2s_n0_2 vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=1
Xmpa2s_0_4 mpa2s_n0_4 ps mpa2s_n0_3 vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=1
Xmpa2s_0_5 a2 ps mpa2s_n0_4 vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=1
Xmpa1_0_0 mpa1_n0_0 pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.26 l=18 nf=1
Xmpa1_0_1 mpa1_n0_1 pbias mpa1_n0_0 vdda sky130_fd_pr__pfet_01v8_lvt w=1.26 l=18 nf=1
Xmpa1_0_2 mpa1_n0_2 pbias mpa1_n0_1 vdda sky130_fd_pr__pfet_01v8_lvt w=1.26 l=18 nf=1
Xmpa1_0_3 mpa1_n0_3 pbias mpa1_n0_2 vdda sky130_fd_pr__pfet_01v8_lvt w=1.26 l=18 nf=1
Xmpa1_0_4 mpa1_n0_4 pbias mpa1_n0_3 vdda sky130_fd_pr__pfet_01v8_lvt w=1.26 l=18 nf=1
Xmpa1_0_5 mpa1_n0_5 pbias mpa1_n0_4 vdda sky130_fd_pr__pfet_01v8_lvt w=1.26 l=18 nf=1
Xmpa1_0_6 a1 pbias mpa1_n0_5 vdda sky130_fd_pr__pfet_01v8_lvt w=1.26 l=18 nf=1
Xmpa2_0_0 mpa2_n0_0 pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.26 l=18 nf=1
Xmpa2_0_1 mpa2_n0_1 pbias mpa2_n0_0 vdda sky130_fd_pr__pfet_01v8_lvt w=1.26 l=18 nf=1
Xmpa2_0_2 mpa2_n0_2 pbias mpa2_n0_1 vdda sky130_fd_pr__pfet_01v8_lvt w=1.26 l=18 nf=1
Xmpa2_0_3 mpa2_n0_3 pbias mpa2_n0_2 vdda sky130_fd_pr__pfet_01v8_lvt w=1.26 l=18 nf=1
Xmpa2_0_4 mpa2_n0_4 pbias mpa2_n0_3 vdda sky130_fd_pr__pfet_01v8_lvt w=1.26 l=18 nf=1
Xmpa2_0_5 mpa2_n0_5 pbias mpa2_n0_4 vdda sky130_fd_pr__pfet_01v8_lvt w=1.26 l=18 nf=1
Xmpa2_0_6 a2 pbias mpa2_n0_5 vdda sky130_fd_pr__pfet_01v8_lvt w=1.26 l=18 nf=1
Xmpc1 o1 vcp a1 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
Xmpc2 o2 vcp a2 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
Xmnc1 o1 vcn b1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1
Xmnc2 o2 vcn b2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1
Xmna1_0_0 mna1_n0_0 o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=20 nf=1
Xmna1_0_1 mna1_n0_1 o1 mna1_n0_0 vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=20 nf=1
Xmna1_0_2 mna1_n0_2 o1 mna1_n0_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=20 nf=1
Xmna1_0_3 mna1_n0_3 o1 mna1_n0_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=20 nf=1
Xmna1_0_4 mna1_n0_4 o1 mna1_n0_3 vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=20 nf=1
Xmna1_0_5 mna1_n0_5 o1 mna1_n0_4 vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=20 nf=1
Xmna1_0_6 mna1_n0_6 o1 mna1_n0_5 vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=20 nf=1
Xmna1_0_7 mna1_n0_7 o1 mna1_n0_6 vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=20 nf=1
Xmna1_0_8 mna1_n0_8 o1 mna1_n0_7 vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=20 nf=1
Xmna1_0_9 mna1_n0_9 o1 mna1_n0_8 vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=20 nf=1
Xmna1_0_10 b1 o1 mna1_n0_9 vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=20 nf=1
Xmna2_0_0 mna2_n0_0 o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=20 nf=1
Xmna2_0_1 mna2_n0_1 o1 mna2_n0_0 vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=20 nf=1
Xmna2_0_2 mna2_n0_2 o1 mna2_n0_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=20 nf=1
Xmna2_0_3 mna2_n0_3 o1 mna2_n0_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=20 nf=1
Xmna2_0_4 mna2_n0_4 o1 mna2_n0_3 vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=20 nf=1
Xmna2_0_5 mna2_n0_5 o1 mna2_n0_4 vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=20 nf=1
Xmna2_0_6 mna2_n0_6 o1 mna2_n0_5 vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=20 nf=1
Xmna2_0_7 mna2_n0_7 o1 mna2_n0_6 vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=20 nf=1
Xmna2_0_8 mna2_n0_8 o1 mna2_n0_7 vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=20 nf=1
Xmna2_0_9 mna2_n0_9 o1 mna2_n0_8 vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=20 nf=1
Xmna2_0_10 b2 o1 mna2_n0_9 vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=20 nf=1
.ends ota_we_stage

.subckt ota_we_bias vdda vss ibn pbias vcp vcn vsw
Xmnb ibn ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 nf=1
Xmcn vcn pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12 nf=1
Xmcn1 vcn vcn m vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1
Xmcn2_0_0 mcn2_n0_0 vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=20 nf=1
Xmcn2_0_1 mcn2_n0_1 vcn mcn2_n0_0 vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=20 nf=1
Xmcn2_0_2 mcn2_n0_2 vcn mcn2_n0_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=20 nf=1
Xmcn2_0_3 mcn2_n0_3 vcn mcn2_n0_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=20 nf=1
Xmcn2_0_4 mcn2_n0_4 vcn mcn2_n0_3 vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=20 nf=1
Xmcn2_0_5 mcn2_n0_5 vcn mcn2_n0_4 vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=20 nf=1
Xmcn2_0_6 mcn2_n0_6 vcn mcn2_n0_5 vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=20 nf=1
Xmcn2_0_7 mcn2_n0_7 vcn mcn2_n0_6 vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=20 nf=1
Xmcn2_0_8 mcn2_n0_8 vcn mcn2_n0_7 vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=20 nf=1
Xmcn2_0_9 mcn2_n0_9 vcn mcn2_n0_8 vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=20 nf=1
Xmcn2_0_10 m vcn mcn2_n0_9 vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=20 nf=1
Xmcp vcp ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=8 nf=1
Xmcp1 vcp vcp mp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
Xmcp2 mp vcp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=12 nf=1
Xmsw vsw ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=8 nf=1
Xmsd vsw vsw vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1
.ends ota_we_bias

.subckt ota_we vdd vss vp vn out ictrl pd pbias ibn
Xmsup vdda pd vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=1
Xmip pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
Xmin pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
Xmhn out pd vp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
Xmhp out pdb vp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
Xmop xp gp vdda vdda sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=1
Xmopc out vcp2 xp vdda sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=1
Xmon xn gn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1
Xmonc out vcn2 xn vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1
Xmcp yp gp vdda vdda sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=1
Xmcpc ictrl vcp2 yp vdda sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=1
Xmcn yn gn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1
Xmcnc ictrl vcn2 yn vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1
Xmx y gp vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1
Xmy y y vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 nf=1
Xmy2 gn y vss vss sky130_fd_pr__nfet_01v8_lvt w=66 l=1 nf=1
Xmk gn pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3.2 l=12 nf=1
Xmnd gn gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1
Xmq2 r vcp2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
Xmq1 vcp2 vcp2 r vdda sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1
Xmqs vcp2 ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=8 nf=1
Xmk2 s vcn2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1
Xmk1 vcn2 vcn2 s vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
Xmks vcn2 pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.8 l=12 nf=1
Xrz gp z vss sky130_fd_pr__res_high_po_0p35 l=250
Xcc0 z out sky130_fd_pr__cap_mim_m3_1 w=29 l=29
Xcc1 z out sky130_fd_pr__cap_mim_m3_1 w=29 l=29
Xcc2 z out sky130_fd_pr__cap_mim_m3_1 w=29 l=29
Xcc3 z out sky130_fd_pr__cap_mim_m3_1 w=29 l=29
Xcc4 z out sky130_fd_pr__cap_mim_m3_1 w=29 l=29
Xb vdda vss ibn pbias vcp vcn vsw ota_we_bias
Xs vdda vss vp vn o1 gp pbias vcp vcn vsw ota_we_stage
.ends ota_we
