bias_rc corner frequency of the filtered bias line
* ----------------------------------------------------------------------
* bias_ac.sp  Corner frequency and bypass settling of the bias line
* ----------------------------------------------------------------------

* victrl defaults here for runs without --at; signoff writes a row's value
* after the deck, and the last .param wins
.param vsup   = {vdd}
.param victrl = 0.5
.csparam vfast_on = {vdd}

* ----------------------------------------------------------------------
* Supply, controls and loads
* ----------------------------------------------------------------------
vdd vdd 0 {vsup}
vss vss 0 0
vpd pd 0 0
vfast fast 0 0
iref iref vss dc 750n ac 1
vctrl ictrl 0 {victrl}
vre ibn_re 0 0.5
vwe ibn_we 0 0.5

xdut vdd vss iref ictrl pd fast pbias ibn_re ibn_we bias_rc

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.control
set num_threads=1

* filtered line, R0 in circuit; the ratio to the diode gate line leaves
* out the pole of the diode node near 30 kHz
ac dec 100 1 10meg
rusage time
let hline = db(v(pbias) / v(xdut.g))
let hrel = hline - hline[0]
meas ac fc_hz when hrel=-3.0103 fall=1
let fc_khz = fc_hz / 1k
echo "fc_khz = $&fc_khz"

* bypass closed, iref to the line, 1/(2 pi f) at -3 dB
alter vfast dc = $&vfast_on
ac dec 100 1 100meg
rusage time
let hfast = db(v(pbias))
let hfrel = hfast - hfast[0]
meas ac f_fast_hz when hfrel=-3.0103 fall=1
let tau_fast_us = 1e6 / (2 * pi * f_fast_hz)
echo "tau_fast_us = $&tau_fast_us"
rusage all
.endc
