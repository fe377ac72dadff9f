potentiostat headroom of OTA2's NMOS summing cascode
* ----------------------------------------------------------------------
* headroom.sp  Drain voltage of OTA2's NMOS summing cascode
* ----------------------------------------------------------------------
* The offset bench's operating point with the nodes of the NMOS half of
* OTA2's summing stage: mnc2 (gate vcn, drain gn, source b2) over the
* bottom mirror mna2, whose partner mna1 sits under mnc1 at b1.

.param vdd    = 1.2
.param vcell  = 0
.param victrl = 0.5
.param fast   = 0
.param vsup   = {vdd}
.param vcm    = {max(0.35, 0.2 + abs(vcell) / 2)}

vdd   vdd   0 {vsup}
vss   vss   0 0
vvin  vin   0 {vcm - vcell / 2}
vvref vref  0 {vcm + vcell / 2}
iref  iref  0 750n
vpd   pd    0 0
vfast fast  0 {fast * vsup}
vctrl ictrl 0 {victrl}

xdut vdd vss vin vref re ce we iref ictrl pd fast potentiostat

* test cell
rwe we sol 1.25meg
rce ce sol 10k
rre re sol 10k
cce ce 0   10p

.control
set num_threads=1
op
let vos_we_mv   = 1000 * (v(we) - v(vref))
let vds_mnc2_mv = 1000 * (v(xdut.xwe.gn) - v(xdut.xwe.b2))
let b1_mv       = 1000 * v(xdut.xwe.xs.b1)
let b2_mv       = 1000 * v(xdut.xwe.b2)
let gn_mv       = 1000 * v(xdut.xwe.gn)
echo "vos_we_mv = $&vos_we_mv"
echo "vds_mnc2_mv = $&vds_mnc2_mv"
echo "b1_mv = $&b1_mv"
echo "b2_mv = $&b2_mv"
echo "gn_mv = $&gn_mv"
.endc
