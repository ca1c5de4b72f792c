operating point for the log tests, writes op_failed.log: a node that must equal its own inverse has none
b1 x 0 v = v(y) < 0.5 ? 1 : 0
r1 x y 1k
c1 y 0 1p
r2 y 0 1meg
.option noopiter gminsteps=0 srcsteps=0
.control
tran 1p 10p
.endc
.end
