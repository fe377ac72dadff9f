* loop gain of the potentiostat without a control section
.include cells.spice
vdd vdd 0 1.2
xdut vdd 0 we re ce potentiostat
.op
.ac dec 10 10 10meg
.end
