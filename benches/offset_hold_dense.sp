potentiostat OTA2 offset at two cell voltages by operating points
* ----------------------------------------------------------------------
* offset_hold_dense.sp  Dense form of offset_hold.sp, by operating points
* ----------------------------------------------------------------------

* defaults for runs without --at; signoff writes a row's values after the
* deck, and the last .param wins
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

.csparam vin_b_dc  = {vin_b}
.csparam vref_b_dc = {vref_b}

* ----------------------------------------------------------------------
* Supply, setpoints and controls
* ----------------------------------------------------------------------
vdd   vdd   0 {vsup}
vss   vss   0 0
vvin  vin   0 dc {vin_a}
vvref vref  0 dc {vref_a}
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

* an operating point at each point, at a hundredth of the default
* relative tolerance; the first figure is kept as a string, as the second
* op's plot no longer shows the first one's vectors
option reltol=1e-5
op
rusage time
let vos_a = 1000 * (v(we) - v(vref))
set first = "$&vos_a"
alter vvin dc = $&vin_b_dc
alter vvref dc = $&vref_b_dc
op
rusage time
let vos_b = 1000 * (v(we) - v(vref))
echo "vos_we_vcell0_mv = $first"
echo "vos_we_vcell035_mv = $&vos_b"
rusage all
.endc
