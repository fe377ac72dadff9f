bias_rc wake-up, accuracy and power-down bench
* ----------------------------------------------------------------------
* bias.sp  bias_rc wake-up, accuracy and power-down bench
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Timeline
* ----------------------------------------------------------------------
* asleep until 5 us, running until 305 us, asleep for sleep_us until the
* edge; a rail start stays asleep until the edge with its held nodes at the
* rail
* trapezoidal integration rings on the current of a source after a switch
* event, so the bench integrates with gear
.option method=gear

* the 0.1 % band of the line and the 1 nA band of E_Iref lie within
* ngspice's default tolerances (reltol 1e-3, and vntol 1 uV is 3e-5 of a
* current in weak inversion), so t_line_us moved between 45 and 127 us with
* the step limit on the schematic at tt_27; with these tolerances 50 ns and
* 200 ns agree within 0.2 us
.option reltol=1e-5 vntol=1e-8 abstol=1e-15

* dense form for reference runs, selected with dense=1
.param dense  = 0

.param har    = {held_at_rail}
.param early  = {fast_early}
.param sleep  = {sleep_us}
.param vsup   = {vdd}
.param tr     = 100n
.param trun   = 5u
.param tsleep = 305u
.param tedge  = {tsleep + sleep * 1u}
.param twin   = 15u
.param tfast  = {tedge - 3u * early}
.param vrun   = {har == 0 ? 0 : vsup}
.param vheld  = {har == 1 ? vsup : 0}
.csparam tstop  = {tedge + 1.03m}
.csparam tfinal = {tedge + 1m}
.csparam tnap0  = {tedge - 10u}
.csparam tnap1  = {tedge - 1u}

* largest step 500 ns, 200 ns in the dense form; the breakpoints of the
* sources and the truncation error shorten it at the edges; 1 us moved
* t_line_us by 6 % on the schematic at tt_27
.csparam tmax   = {dense == 1 ? 200n : 500n}

* R0 of 1750 um at 0.35 um as ngspice evaluates it, without temperature
* coefficients (doc/bias_sizing.rst)
.csparam r0ohm  = 12.9meg

* ----------------------------------------------------------------------
* Supply, controls and loads
* ----------------------------------------------------------------------
vdd vdd 0 {vsup}
vss vss 0 0
vpd pd 0 pwl(0 {vsup} {trun} {vsup} {trun + tr} {vrun} {tsleep} {vrun}
+ {tsleep + tr} {vsup} {tedge} {vsup} {tedge + tr} 0)
vfast fast 0 pwl(0 0 {trun} 0 {trun + tr} {vsup - vrun} {trun + twin} {vsup - vrun}
+ {trun + twin + tr} 0 {tfast} 0 {tfast + tr} {vsup} {tedge + twin} {vsup}
+ {tedge + twin + tr} 0)

* chip reference, off while pd is high
iref iref vss pwl(0 0 {trun} 0 {trun + tr} {750n * (1 - vrun / vsup)} {tsleep}
+ {750n * (1 - vrun / vsup)} {tsleep + tr} 0 {tedge} 0 {tedge + tr} 750n)

vctrl ictrl 0 {victrl}
vre ibn_re 0 0.5
vwe ibn_we 0 0.5
cpb pbias vdd 1p

xdut vdd vss iref ictrl pd fast pbias ibn_re ibn_we bias_rc

.ic v(xdut.g)={vheld} v(pbias)={vheld} v(xdut.xeiref.x1)={vheld} v(xdut.xeiref.x2)={vheld}

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n $&tstop 0 $&tmax
rusage time
let eiref = i(vctrl)
let iline = i(vre)
let vr0 = v(xdut.g) - v(pbias)
wrdata bias_wave.txt v(pd) eiref iline
meas tran eiref_avg avg eiref from=$&tfinal to=$&tstop
meas tran idd_sleep avg i(vdd) from=$&tnap0 to=$&tnap1
meas tran vr0_avg avg vr0 from=$&tfinal to=$&tstop
let eiref_err_na = (eiref_avg - 750n) * 1e9
let ipd_na = -idd_sleep * 1e9
let ileak_pa = vr0_avg / $&r0ohm * 1e12
echo "eiref_err_na = $&eiref_err_na"
echo "ipd_na = $&ipd_na"
echo "ileak_pa = $&ileak_pa"
rusage all
.endc
