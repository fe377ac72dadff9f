* input-referred noise of the potentiostat, small-signal first
.include cells.spice
vdd vdd 0 1.2
itest 0 noise_out dc 0 ac 1
xdut vdd 0 we re ce potentiostat
.control
  set num_threads=1
  ac dec 10 1 1k
  rusage time
  op
  rusage time
  noise v(noise_out) itest dec 10 1 1k
  rusage time
  rusage all
.endc
.end
