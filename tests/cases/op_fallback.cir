operating points for the log tests, writes op_fallback.log: direct, by gmin stepping, by the transient fallback
.model dd d is=1e-16
v1 a 0 20
r1 a b 10
d1 b c dd
d2 c d dd
d3 d 0 dd
.control
tran 1p 10p
option noopiter
tran 1p 10p
option gminsteps=0 srcsteps=0
tran 1p 10p
.endc
.end
