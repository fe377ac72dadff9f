potentiostat input offset of both followers
* ----------------------------------------------------------------------
* offset.sp  Input offset of both followers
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
.csparam tight = {dense}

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
* Test cell
* ----------------------------------------------------------------------
rwe we sol 1.25meg
rce ce sol 10k
rre re sol 10k
cce ce 0   10p

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.control
set num_threads=1

* an operating point has no points to thin out; the dense form solves it
* to a hundredth of the default relative tolerance
if tight
  option reltol=1e-5
end
op
rusage time
let vos_re_mv = 1000 * (v(re) - v(vin))
let vos_we_mv = 1000 * (v(we) - v(vref))
echo "vos_re_mv = $&vos_re_mv"
echo "vos_we_mv = $&vos_we_mv"
rusage all
.endc
