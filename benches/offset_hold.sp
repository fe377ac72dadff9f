potentiostat OTA2 offset held at two cell voltages
* ----------------------------------------------------------------------
* offset_hold.sp  OTA2 offset at vcell 0 and +0.35 V in one run
* ----------------------------------------------------------------------

* defaults for runs without --at; signoff writes a row's values after the
* deck, and the last .param wins; the dense form is offset_hold_dense.sp
.param vdd    = 1.2
.param victrl = 0.5
.param vsup   = {vdd}

* the two held points, each with the setpoints of the plan's rule
.param vcell_a = 0
.param vcell_b = 0.35
.param vcm_a   = {max(0.35, 0.2 + abs(vcell_a) / 2)}
.param vcm_b   = {max(0.35, 0.2 + abs(vcell_b) / 2)}
.param vin_a   = {vcm_a - vcell_a / 2}
.param vref_a  = {vcm_a + vcell_a / 2}
.param vin_b   = {vcm_b - vcell_b / 2}
.param vref_b  = {vcm_b + vcell_b / 2}

* the run starts from the operating point at the first point, so its
* offset is the mean over a window at once; after a 50 us ramp the second
* point settles for 2.5 ms, as 1 ms left a slow tail of 14 uV in one
* sample at ff_85, and its offset is the mean over the last window
.param window = 200u
.param ramp   = 50u
.param hold   = 2.5m
.csparam end_a   = {window}
.csparam end_b   = {window + ramp + hold}
.csparam start_b = {window + ramp + hold - window}

* ----------------------------------------------------------------------
* Supply, setpoints and controls
* ----------------------------------------------------------------------
vdd   vdd   0 {vsup}
vss   vss   0 0
vvin  vin   0 dc {vin_a}  pwl(0 {vin_a}  {window} {vin_a}  {window + ramp} {vin_b})
vvref vref  0 dc {vref_a} pwl(0 {vref_a} {window} {vref_a} {window + ramp} {vref_b})
iref  iref  0 750n
vpd   pd    0 0
vfast fast  0 0
vctrl ictrl 0 {victrl}

xdut vdd vss vin vref re ce we iref ictrl pd fast potentiostat

* ----------------------------------------------------------------------
* Test cell
* ----------------------------------------------------------------------
rwe we sol 1.25meg
rce ce sol 10k
rre re sol 10k
cce ce 0   10p

* the operating point of this cell is reached only by gmin stepping, as
* direct iteration never converges on it (doc/ci_time.rst 2), so direct
* iteration is skipped (noopiter), and KLU factors the matrix
.option noopiter klu

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.control
set num_threads=1
tran 10u $&end_b 0 10u
rusage time
let error = 1000 * (v(we) - v(vref))
meas tran vos_a avg error from=0 to=$&end_a
meas tran vos_b avg error from=$&start_b to=$&end_b
echo "vos_we_vcell0_mv = $&vos_a"
echo "vos_we_vcell035_mv = $&vos_b"
rusage all
.endc
