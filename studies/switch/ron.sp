Switch on-resistance deck
* ----------------------------------------------------------------------
* ron.sp  On-resistance of the extracted sample switches
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Models, supply and cells
* ----------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/extracted/sample_switch_tg.spice
.include ../../build/extracted/sample_switch_p.spice
.temp 27
vdd vdd 0 1.2
vss vss 0 0
ven en 0 1.2
venb enb 0 0

* 10 mV across each switch in both directions; the difference of the two
* currents cancels the junction leakage into the body, which is as large
* as the channel current where a switch is nearly off
va a 0 0
eb bt 0 a 0 1
vtgu btgu bt 0.01
vtgd btgd bt -0.01
vpu bpu bt 0.01
vpd bpd bt -0.01
xtgu a btgu en enb vdd vss sample_switch_tg
xtgd a btgd en enb vdd vss sample_switch_tg
xpu a bpu enb vdd vss sample_switch_p
xpd a bpd enb vdd vss sample_switch_p

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.control
set num_threads=1
dc va 0 1.19 0.01
let ron_tg_kohm = 0.02 / abs(i(vtgu) - i(vtgd)) / 1000
let ron_p_kohm = 0.02 / abs(i(vpu) - i(vpd)) / 1000
foreach vat 0 0.3 0.45 0.6 0.75 0.9 1.19
  meas dc tg_$vat find ron_tg_kohm at=$vat
  meas dc p_$vat find ron_p_kohm at=$vat
end
meas dc tg_max max ron_tg_kohm
meas dc p_max max ron_p_kohm
.endc
.end
