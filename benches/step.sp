potentiostat small steps of both setpoints
* ----------------------------------------------------------------------
* step.sp  Ringing of both followers after a 1 mV setpoint step
* ----------------------------------------------------------------------

* defaults for runs without --at; signoff writes a row's values after the
* deck, and the last .param wins
.param vdd    = 1.2
.param vcell  = 0
.param victrl = 0.5
.param fast   = 0
.param vsup   = {vdd}
.param vcm    = {max(0.35, 0.2 + abs(vcell) / 2)}
.param vstep  = 1m
.param dense  = 0
.param load   = 0

* the electrode load of doc/electrode_loads.rst, 0 the test cell
.csparam load_set = {load}

* largest step 200 ns, 20 ns in the dense form, with trapezoidal
* integration, as gear damps an oscillation numerically; longer steps damp
* it too: fault ota_we_boost read 2.72 mV at 200 ns, 2.22 mV at 500 ns and
* 1.35 mV at 1 us, against 2.79 mV dense
.csparam tmax = {dense == 1 ? 20n : 200n}

* ----------------------------------------------------------------------
* Supply, setpoints and controls
* ----------------------------------------------------------------------
vdd   vdd   0 {vsup}
vss   vss   0 0
iref  iref  0 750n
vpd   pd    0 0
vfast fast  0 {fast * vsup}
vctrl ictrl 0 {victrl}

* vref steps at 10 us and vin at 80 us
vvref vref  0 pulse({vcm + vcell / 2} {vcm + vcell / 2 + vstep} 10u 100n 100n 1 2)
vvin  vin   0 pulse({vcm - vcell / 2} {vcm - vcell / 2 + vstep} 80u 100n 100n 1 2)

xdut vdd vss vin vref re ce we iref ictrl pd fast potentiostat

* ----------------------------------------------------------------------
* Electrode load
* ----------------------------------------------------------------------
.include benches/electrodes.inc
xcell we ce re sol electrodes load={load}

* the operating point of this cell is reached only by gmin stepping, as
* direct iteration never converges on it (doc/ci_time.rst 2), so direct
* iteration is skipped (noopiter), and KLU factors the matrix
.option noopiter klu

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.control
set num_threads=1

* a load outside the set has no network, so it is refused
if load_set < 0 or load_set > 4 or load_set ne floor(load_set)
  echo "step: load $&load_set is not in the set 0 to 4"
  quit 1
end
tran 20n 150u 0 $&tmax
rusage time

* peak-to-peak of each electrode 50 us after its own step; a settled loop
* leaves microvolts, and an oscillation grows from the step to the rails
meas tran pp_we pp v(we) from=60u to=80u
meas tran pp_re pp v(re) from=130u to=150u
let ring_we_mv = 1000 * pp_we
let ring_re_mv = 1000 * pp_re
echo "ring_we_mv = $&ring_we_mv"
echo "ring_re_mv = $&ring_re_mv"
rusage all
.endc
