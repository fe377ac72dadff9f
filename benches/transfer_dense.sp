potentiostat DC transfer over the window, dense reference form
* ----------------------------------------------------------------------
* transfer_dense.sp  DC sweep reference of the transfer bench
* ----------------------------------------------------------------------

* defaults for runs without --at; signoff writes a row's values after the
* deck, and the last .param wins
.param vdd    = 1.2
.param victrl = 0.5
.param fast   = 0
.param vsup   = {vdd}

* ----------------------------------------------------------------------
* Supply, setpoints and controls
* ----------------------------------------------------------------------
vdd   vdd   0 {vsup}
vss   vss   0 0
iref  iref  0 750n
vpd   pd    0 0
vfast fast  0 {fast * vsup}
vctrl ictrl 0 {victrl}

* swept cell voltage, setpoints
vcell cell 0 0
bvin  vin  0 v = max(0.35, 0.2 + abs(v(cell)) / 2) - v(cell) / 2
bvref vref 0 v = max(0.35, 0.2 + abs(v(cell)) / 2) + v(cell) / 2

xdut vdd vss vin vref re ce we iref ictrl pd fast potentiostat

* ----------------------------------------------------------------------
* Test cell, WE current read in its own source
* ----------------------------------------------------------------------
vwe we  wex 0
rwe wex sol 1.25meg
rce ce  sol 10k
rre re  sol 10k
cce ce  0   10p

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.control
set num_threads=1

* every point starts from a cold operating point under ngbehavior=hsa,
* about 3 s each on this cell
dc vcell -0.7 0.8 0.05
rusage time

let error = abs(i(vctrl) - (750n + i(vwe)))
let err_pct_fs = 100 * vecmax(error) / 1.2u
let idd_ua = vecmax(-i(vdd)) * 1e6
echo "err_pct_fs = $&err_pct_fs"
echo "idd_ua = $&idd_ua"
rusage all
.endc
