one res_xhigh_po body against a hand value
* ----------------------------------------------------------------------
* body_noise_one.sp  One res_xhigh_po body against a hand value
* ----------------------------------------------------------------------

.param load        = 1meg
.param body_length = 100

* ----------------------------------------------------------------------
* Test current, load and body
* ----------------------------------------------------------------------
* the test current splits between the load and the body path, so the body
* refers to the input as R / load and the load's own noise enters whole
itest 0         n dc 100n ac 1
rload n         0 {load}
xbody n         m 0 sky130_fd_pr__res_xhigh_po_0p35 l={body_length}
vout  m         0 0
hout  noise_out 0 vout 1

ibody_one    n           m dc 0 ac 0
vreplica_one replica_one 0 1
xreplica_one replica_one 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={body_length}

bkelvin kelvin 0 v = temper + 273.15

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* body at its operating point, replica and temperature
op
let ohms_circuit = (v(n) - v(m)) / i(vout)
echo "ohms_circuit = $&ohms_circuit"
let ohms_one  = -1 / i(vreplica_one)
let kelvin_op = v(kelvin)
set plot_op = $curplot

* load noise, body noiseless here
noise v(noise_out) itest dec 10 1 1k
let noise_mos = inoise_total
let in_mos_pa = inoise_total * 1e12
echo "in_mos_pa = $&in_mos_pa"
set plot_noise = $curplot

* test current to the output
ac dec 10 1 1k
let gain_test = mag(v(noise_out))
set plot_test = $curplot

* body alone, 1 A
alter @itest[acmag] = 0
alter @ibody_one[acmag] = 1
ac dec 10 1 1k
let gain_one      = mag(v(noise_out))
let impedance_one = mag(v(n) - v(m))

let rows      = unitvec(length(frequency))
let gain_test = {$plot_test}.gain_test
let kelvin    = rows * {$plot_op}.kelvin_op
let noise_mos = rows * {$plot_noise}.noise_mos
let ohms_one  = rows * {$plot_op}.ohms_one
wrdata noise_body.txt gain_test kelvin noise_mos gain_one impedance_one ohms_one
.endc
.end
