potentiostat input-referred current noise with res_xhigh_po bodies
* ----------------------------------------------------------------------
* noise.sp  Input-referred current noise with res_xhigh_po bodies
* ----------------------------------------------------------------------

* defaults for runs without --at; signoff writes a row's values after the
* deck, and the last .param wins
.param vdd    = 1.2
.param vcell  = 0
.param victrl = 0.5
.param fast   = 0
.param vsup   = {vdd}
.param vcm    = {max(0.35, 0.2 + abs(vcell) / 2)}
.param dense  = 0

* points a decade, 50 in the dense form
.csparam points = {dense == 1 ? 50 : 10}

* ----------------------------------------------------------------------
* Supply, setpoints and controls
* ----------------------------------------------------------------------
vdd   vdd   0 {vsup}
vss   vss   0 0
vvin  vin   0 {vcm - vcell / 2}
vvref vref  0 {vcm + vcell / 2}
iref  iref  0 750n
vpd   pd    0 0
vfast fast  0 {fast * vsup}
vctrl ictrl 0 {victrl}

xdut vdd vss vin vref re ce we iref ictrl pd fast potentiostat

* ----------------------------------------------------------------------
* Test cell, test current and output
* ----------------------------------------------------------------------
rwe we sol 1.25meg
rce ce sol 10k
rre re sol 10k
cce ce 0   10p

itest  0         we dc 0 ac 1
hictrl noise_out 0  vctrl 1

* ----------------------------------------------------------------------
* res_xhigh_po bodies
* ----------------------------------------------------------------------
* ngspice's .noise takes the kit's body as noiseless, so each body gets a
* current source across its nets, driven alone in its own .ac run. A top
* node named xdut.xbias.g is the inner net g of bias_rc, but a port net of
* bias_rc carries the potentiostat's name (xdut.pbias). A misspelt net is a
* new floating node, which body_noise.py refuses by the impedance it sees.
ibody_r0           xdut.xbias.g        xdut.pbias          dc 0 ac 0
ibody_bias_drop    xdut.xbias.xeiref.a iref                dc 0 ac 0
ibody_sample_delay xdut.xbias.xeiref.p xdut.xbias.xeiref.r dc 0 ac 0

* replicas at 1 V
vreplica_r0           replica_r0           0 1
vreplica_bias_drop    replica_bias_drop    0 1
vreplica_sample_delay replica_sample_delay 0 1
xreplica_r0           replica_r0           0 0 sky130_fd_pr__res_xhigh_po_0p35 l=1750
xreplica_bias_drop    replica_bias_drop    0 0 sky130_fd_pr__res_xhigh_po_0p35 l=20
xreplica_sample_delay replica_sample_delay 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=220

bkelvin kelvin 0 v = temper + 273.15

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* replicas and temperature
op
rusage time
let ohms_r0           = -1 / i(vreplica_r0)
let ohms_bias_drop    = -1 / i(vreplica_bias_drop)
let ohms_sample_delay = -1 / i(vreplica_sample_delay)
let kelvin_op         = v(kelvin)
set plot_op = $curplot

* transistor and ordinary resistor noise
noise v(noise_out) itest dec $&points 1 1k
rusage time
let noise_mos = inoise_total
let in_mos_pa = inoise_total * 1e12
echo "in_mos_pa = $&in_mos_pa"
set plot_noise = $curplot

* test current to I_ctrl
ac dec $&points 1 1k
rusage time
let gain_test = mag(v(noise_out))
set plot_test = $curplot

* each body alone, 1 A
alter @itest[acmag] = 0
alter @ibody_r0[acmag] = 1
ac dec $&points 1 1k
rusage time
let gain_r0      = mag(v(noise_out))
let impedance_r0 = mag(v(xdut.xbias.g) - v(xdut.pbias))
set plot_r0 = $curplot

alter @ibody_r0[acmag] = 0
alter @ibody_bias_drop[acmag] = 1
ac dec $&points 1 1k
rusage time
let gain_bias_drop      = mag(v(noise_out))
let impedance_bias_drop = mag(v(xdut.xbias.xeiref.a) - v(iref))
set plot_bias_drop = $curplot

alter @ibody_bias_drop[acmag] = 0
alter @ibody_sample_delay[acmag] = 1
ac dec $&points 1 1k
rusage time
let gain_sample_delay      = mag(v(noise_out))
let impedance_sample_delay = mag(v(xdut.xbias.xeiref.p) - v(xdut.xbias.xeiref.r))

* table for body_noise.py
let rows                = unitvec(length(frequency))
let gain_test           = {$plot_test}.gain_test
let kelvin              = rows * {$plot_op}.kelvin_op
let noise_mos           = rows * {$plot_noise}.noise_mos
let gain_r0             = {$plot_r0}.gain_r0
let impedance_r0        = {$plot_r0}.impedance_r0
let ohms_r0             = rows * {$plot_op}.ohms_r0
let gain_bias_drop      = {$plot_bias_drop}.gain_bias_drop
let impedance_bias_drop = {$plot_bias_drop}.impedance_bias_drop
let ohms_bias_drop      = rows * {$plot_op}.ohms_bias_drop
let ohms_sample_delay   = rows * {$plot_op}.ohms_sample_delay
wrdata noise_body.txt gain_test kelvin noise_mos
+ gain_r0 impedance_r0 ohms_r0
+ gain_bias_drop impedance_bias_drop ohms_bias_drop
+ gain_sample_delay impedance_sample_delay ohms_sample_delay
rusage all
.endc
