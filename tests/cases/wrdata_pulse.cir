wrdata sample for the reader tests, writes wrdata_pulse.txt (ngspice -b wrdata_pulse.cir)
v1 tap0 0 pulse(0 1.8 0.2n 50p 50p 0.5n 2n)
r1 tap0 tap1 1k
c1 tap1 0 20f
.control
set wr_singlescale
set wr_vecnames
tran 50p 1.2n
wrdata wrdata_pulse.txt v(tap0) v(tap1) i(v1)
.endc
.end
