* model, cells: a chain of separate delay cells at the trimmed bias, and one summer unit on it

vdd vdd 0 {vdd}

* chain input through 50 ohm, a kit buffer and one unmeasured cell
vchain pgen 0 pulse(0 {vdd} 3n 100p 100p 1.9n 100n)
rchain pgen pin 50
cpin pin 0 50f
xbin pin 0 0 vdd vdd chain_in sky130_fd_sc_hd__buf_1
xdrive chain_in n0 vbp vdd 0 mt_dcell_drawn

* unit 0 of the summer on node 20 in place of that node's copy, the other units at rest
xsum n20 0 0 0 0 0 0 0 mute env vdd 0 mt_summer
cenv env 0 200f
