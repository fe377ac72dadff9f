potentiostat loop gain and phase margin of both followers
* ----------------------------------------------------------------------
* loop.sp  Loop gain and phase margin of both followers
* ----------------------------------------------------------------------

* defaults for runs without --at; signoff writes a row's values after the
* deck, and the last .param wins
.param vdd    = 1.2
.param vcell  = 0
.param victrl = 0.5
.param fast   = 0
.param vsup   = {vdd}
.param vcm    = {max(0.35, 0.2 + abs(vcell) / 2)}

* ----------------------------------------------------------------------
* Supply, setpoints and controls
* ----------------------------------------------------------------------
vdd   vdd   0 {vsup}
vss   vss   0 0
vvin  vin   0 dc {vcm - vcell / 2} ac 0
vvref vref  0 dc {vcm + vcell / 2} ac 0
iref  iref  0 750n
vpd   pd    0 0
vfast fast  0 {fast * vsup}
vctrl ictrl 0 {victrl}

xdut vdd vss vin vref re ce we iref ictrl pd fast potentiostat

* ----------------------------------------------------------------------
* Test cell, RE wire through the probe
* ----------------------------------------------------------------------
rwe we    sol 1.25meg
rce ce    sol 10k
rre rwire sol 10k
cce ce    0   10p

* series and shunt injection
vprobe re rwire dc 0 ac 0
iprobe 0  re    dc 0 ac 0

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.control
set num_threads=1

* OTA1 loop, series injection then shunt injection
alter @vprobe[acmag] = 1
ac dec 10 10 10meg
let v_series = v(re)
let i_series = i(vprobe)
set plot_series = $curplot

alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 10 10 10meg
let v_series = {$plot_series}.v_series
let i_series = {$plot_series}.i_series
let v_shunt  = v(re)
let i_shunt  = i(vprobe)

* Tian's combination holds only with the plus node of vprobe and the
* current of iprobe on the OTA1 side of the break
let loop_re  = -1 / (1 - 1 / (2 * (i_series * v_shunt - v_series * i_shunt) + v_series + i_shunt))
let gain_re  = mag(loop_re)
let phase_re = 180 / pi * cph(loop_re)
meas ac fu_re when gain_re=1 fall=1
meas ac phase_re_fu find phase_re when gain_re=1 fall=1
let pm_re_deg = 180 + phase_re_fu
let fu_re_khz = fu_re / 1k
echo "pm_re_deg = $&pm_re_deg"
echo "fu_re_khz = $&fu_re_khz"

* OTA2 loop from vref to WE
alter @iprobe[acmag] = 0
alter @vvref[acmag] = 1
ac dec 10 10 10meg
let follow_we = v(we) / v(vref)
let loop_we   = follow_we / (1 - follow_we)
let gain_we   = mag(loop_we)
let phase_we  = 180 / pi * cph(loop_we)
meas ac fu_we when gain_we=1 fall=1
meas ac phase_we_fu find phase_we when gain_we=1 fall=1
let pm_we_deg = 180 + phase_we_fu
let fu_we_khz = fu_we / 1k
echo "pm_we_deg = $&pm_we_deg"
echo "fu_we_khz = $&fu_we_khz"

* OTA1 loop from vin to RE
alter @vvref[acmag] = 0
alter @vvin[acmag] = 1
ac dec 10 10 10meg
let follow_re       = v(re) / v(vin)
let loop_re_closed  = follow_re / (1 - follow_re)
let gain_re_closed  = mag(loop_re_closed)
let phase_re_closed = 180 / pi * cph(loop_re_closed)
meas ac fu_re_closed when gain_re_closed=1 fall=1
meas ac phase_re_closed_fu find phase_re_closed when gain_re_closed=1 fall=1
let pm_re_cl_deg = 180 + phase_re_closed_fu
echo "pm_re_cl_deg = $&pm_re_cl_deg"
.endc
