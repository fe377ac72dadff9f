* loop gain and phase margin of the potentiostat
.include cells.spice
vdd vdd 0 1.2
xdut vdd 0 we re ce potentiostat
.control
set num_threads=1
op
rusage time
ac dec 10 10 10meg
rusage time
let gain_db = vdb(re)
ac dec 10 10 10meg
rusage time
meas ac pm find vp(re) when vdb(re)=0
rusage all
.endc
.end
