* Resistor divider timed by rusage totanalysis for the profile tests
v1 in 0 dc 1 ac 1
r1 in out 1k
r2 out 0 1k
c1 out 0 1n
.control
op
rusage totanalysis
ac dec 5 1 1k
rusage totanalysis
rusage all
.endc
.end
