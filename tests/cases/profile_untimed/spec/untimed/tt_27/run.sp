* transfer function through the potentiostat
.include cells.spice
vdd vdd 0 1.2
xdut vdd 0 we re ce potentiostat
.control
op
rusage time
tf v(we) vdd
ac dec 10 10 10meg
rusage time
rusage all
.endc
.end
