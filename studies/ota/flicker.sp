flicker noise of one lvt device a polarity
* ----------------------------------------------------------------------
* flicker.sp  Drain current noise of pfet_01v8_lvt and nfet_01v8_lvt
* ----------------------------------------------------------------------
* Run with sh flicker.sh; the header is the tt
* section of the kit's combined library, as signoff writes it.

.param mc_mm_switch=0
.param mc_pr_switch=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.temp 27

* ----------------------------------------------------------------------
* Devices at 1 uA, 10 um x 10 um, drain at 0.6 V from the source
* ----------------------------------------------------------------------
vdd vdd 0 1.2

* PMOS, gate from a diode whose noise a 1 F gate capacitor removes
ipref gp 0 1u
xpd gp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 nf=1
cgp gp vdd 1
xpm dp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 nf=1
vmp dp 0 0.6

* NMOS, the same
inref vdd gn 1u
xnd gn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=10 nf=1
cgn gn 0 1
xnm dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=10 nf=1
vmn vn dn 0
vdn vn 0 0.6

* drain currents as voltages, 1 V per A
hp outp 0 vmp 1
hn outn 0 vmn 1
vsrc x 0 dc 0 ac 1
rx x 0 1

.control
set num_threads=1
noise v(outp) vsrc lin 2 10 10.1
let pfet_pa = 1e12 * noise1.onoise_spectrum[0]
print pfet_pa
noise v(outn) vsrc lin 2 10 10.1
let nfet_pa = 1e12 * noise3.onoise_spectrum[0]
print nfet_pa
.endc
.end
