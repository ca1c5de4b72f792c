* model, noise: one delay cell held at the trip point of its starved node, on the trimmed bias
* ngspice has no periodic noise analysis, so the jitter taken from this run is an estimate

* sparse solver, since KLU breaks .noise
.options sparse

vdd vdd 0 {vdd}

* first inverter of the cell at its trip point, found by bisection in the control block
vin nin 0 dc 0 ac 1
xdut nin nout vbp vdd 0 mt_dcell_drawn
xnext nout nnext vbp vdd 0 mt_dcell_drawn
