potentiostat supply rejection of the cell voltage and of I_ctrl
* ----------------------------------------------------------------------
* psrr.sp  Supply to cell voltage and supply to I_ctrl at 1 kHz
* ----------------------------------------------------------------------
* vdd carries 1 V of AC on its DC value. vcell_db is the supply rejection
* of the cell voltage, -20 log10 |v(re) - v(we)|, and ictrl_na_per_v the
* current into the ictrl pin per volt of supply, |i(vctrl)| in nA, both at
* 1 kHz on the test cell, with ictrl held at victrl as the oscillator's
* input would hold it.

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
vdd   vdd   0 dc {vsup} ac 1
vss   vss   0 0
vvin  vin   0 {vcm - vcell / 2}
vvref vref  0 {vcm + vcell / 2}
iref  iref  0 750n
vpd   pd    0 0
vfast fast  0 {fast * vsup}
vctrl ictrl 0 {victrl}

xdut vdd vss vin vref re ce we iref ictrl pd fast potentiostat

* ----------------------------------------------------------------------
* Test cell, load 0 of doc/electrode_loads.rst
* ----------------------------------------------------------------------
.include benches/electrodes.inc
xcell we ce re sol electrodes load=0

* the operating point of this cell is reached only by gmin stepping, as
* direct iteration never converges on it (doc/ci_time.rst 2), so direct
* iteration is skipped (noopiter), and KLU factors the matrix
.option noopiter klu

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.control
set num_threads=1

* one frequency has no points to thin out; the dense form solves the
* operating point and the AC point to a hundredth of the default
* relative tolerance
if tight
  option reltol=1e-5
end
ac lin 1 1k 1k
rusage time
let vcell_db = -20 * log10(mag(v(re) - v(we)))
let ictrl_na_per_v = 1e9 * mag(i(vctrl))
echo "vcell_db = $&vcell_db"
echo "ictrl_na_per_v = $&ictrl_na_per_v"
rusage all
.endc
