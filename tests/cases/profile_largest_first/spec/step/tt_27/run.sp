* potentiostat small steps of both setpoints
.include cells.spice
vdd vdd 0 1.2
xdut vdd 0 we re ce potentiostat
.control
set num_threads=1
op
rusage time
tran 20n 150u
rusage time
let ring_we_mv = 1000 * (vecmax(v(we)) - vecmin(v(we)))
echo "ring_we_mv = $&ring_we_mv"
rusage all
.endc
.end
