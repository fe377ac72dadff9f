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
.param dense  = 0
.param load   = 0

* the electrode load of doc/electrode_loads.rst, 0 the test cell
.csparam load_set = {load}

* AC points a decade, 200 in the dense form; 10 a decade read the peak of
* the WE loop at ss_27 and vcell -0.35 V as 0.56 where 200 read 0.74, and
* 50 read the peak of the RE loop 3 % low at tt_27 and vcell 0
.csparam points = {dense == 1 ? 200 : 100}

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

* the three cells joined as in potentiostat, OTA2's input apart from WE
* so that its loop can carry a probe
xbias vdd vss iref ictrl pd fast pbias ibn_re ibn_we bias_rc
xre   vdd vss vin re ce pd pbias ibn_re ota_re
xwe   vdd vss vref wsense we ictrl pd pbias ibn_we ota_we

* ----------------------------------------------------------------------
* Electrode load, RE wire through the probe
* ----------------------------------------------------------------------
.include benches/electrodes.inc
xcell we ce rwire sol electrodes load={load}

* series and shunt injection, RE and WE loops
vprobe  re      rwire dc 0 ac 0
iprobe  0       re    dc 0 ac 0
vprobew wsense  we    dc 0 ac 0
iprobew 0       wsense dc 0 ac 0

* every AC run solves its own operating point from a cold start
* (doc/ci_time.rst 2); it is reached only by gmin stepping, as direct
* iteration never converges on this cell, so direct iteration is skipped
* (noopiter), and KLU factors the matrix
.option noopiter klu keepopinfo

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.control
set num_threads=1

* a load outside the set has no network, so it is refused
if load_set < 0 or load_set > 4 or load_set ne floor(load_set)
  echo "loop: load $&load_set is not in the set 0 to 4"
  quit 1
end

* keepopinfo keeps each AC run's operating point as the plot opN before
* acN, so no separate op is solved
* a second DC solution with a node at a rail would give a loop gain of the
* wrong state, so the figures are printed only if the operating point of
* each of the four AC runs holds both setpoints; a missing op plot leaves
* the offsets at 1 V and stops the run

* OTA1 loop, series injection then shunt injection
alter @vprobe[acmag] = 1
ac dec $&points 10 10meg
rusage time
let off_we = 1
let off_re = 1
let off_we = abs(op1.v(we) - op1.v(vref))
let off_re = abs(op1.v(re) - op1.v(vin))
if off_we gt 0.02 or off_re gt 0.02
  echo "loop: WE or RE is off its setpoint at the operating point of AC run 1"
  quit 1
end
let v_series = v(re)
let i_series = i(vprobe)
set plot_series = $curplot

alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec $&points 10 10meg
rusage time
let off_we = 1
let off_re = 1
let off_we = abs(op2.v(we) - op2.v(vref))
let off_re = abs(op2.v(re) - op2.v(vin))
if off_we gt 0.02 or off_re gt 0.02
  echo "loop: WE or RE is off its setpoint at the operating point of AC run 2"
  quit 1
end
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

* a second rise of |T| above the UGF, as the cascode return gave
meas ac gain_re_beyond max gain_re from={2 * fu_re} to=10meg
let peak_re = gain_re_beyond
echo "peak_re = $&peak_re"

* OTA2 loop, series injection then shunt injection
alter @iprobe[acmag] = 0
alter @vprobew[acmag] = 1
ac dec $&points 10 10meg
rusage time
let off_we = 1
let off_re = 1
let off_we = abs(op3.v(we) - op3.v(vref))
let off_re = abs(op3.v(re) - op3.v(vin))
if off_we gt 0.02 or off_re gt 0.02
  echo "loop: WE or RE is off its setpoint at the operating point of AC run 3"
  quit 1
end
let v_series = v(wsense)
let i_series = i(vprobew)
set plot_series = $curplot

alter @vprobew[acmag] = 0
alter @iprobew[acmag] = 1
ac dec $&points 10 10meg
rusage time
let off_we = 1
let off_re = 1
let off_we = abs(op4.v(we) - op4.v(vref))
let off_re = abs(op4.v(re) - op4.v(vin))
if off_we gt 0.02 or off_re gt 0.02
  echo "loop: WE or RE is off its setpoint at the operating point of AC run 4"
  quit 1
end
let v_series = {$plot_series}.v_series
let i_series = {$plot_series}.i_series
let v_shunt  = v(wsense)
let i_shunt  = i(vprobew)

let loop_we  = -1 / (1 - 1 / (2 * (i_series * v_shunt - v_series * i_shunt) + v_series + i_shunt))
let gain_we  = mag(loop_we)
let phase_we = 180 / pi * cph(loop_we)
meas ac fu_we when gain_we=1 fall=1
meas ac phase_we_fu find phase_we when gain_we=1 fall=1
let pm_we_deg = 180 + phase_we_fu
let fu_we_khz = fu_we / 1k
echo "pm_we_deg = $&pm_we_deg"
echo "fu_we_khz = $&fu_we_khz"

* a second rise of |T| above the UGF, as the cascode return gave
meas ac gain_we_beyond max gain_we from={2 * fu_we} to=10meg
let peak_we = gain_we_beyond
echo "peak_we = $&peak_we"
rusage all
.endc
