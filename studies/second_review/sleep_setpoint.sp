Setpoint current in power-down
* ----------------------------------------------------------------------
* sleep_setpoint.sp  Setpoint current through the lumped cell in sleep
* ----------------------------------------------------------------------

* the power-down switches are not drawn yet and are taken as 10 kOhm
.param vcell = 0.8
.param vcm   = {max(0.35, 0.2 + abs(vcell) / 2)}
.param rs    = 100k

* setpoint drivers
Vvin   vin_src  0 {vcm - vcell / 2}
Vvref  vref_src 0 {vcm + vcell / 2}
Rvin   vin_src  vin  {rs}
Rvref  vref_src vref {rs}

* power-down switches
Rswwe  vref we 10k
Rswce  vin  ce 10k

* lumped cell of the reference, figure 3.7
Rwe  we  sol 1.25meg
Rce  ce  sol 10k
Rre  re  sol 10k
Cce  ce  0   10p

.control
set num_threads=1
foreach v 0.8 -0.7
  alterparam vcell = $v
  foreach r 1k 100k
    alterparam rs = $r
    reset
    op
    let iset  = -i(Vvref) * 1e9
    let shift = (v(vref_src) - v(vref)) * 1e3
    echo "vcell = $v rs = $r"
    print iset shift
  end
end
.endc
.end
