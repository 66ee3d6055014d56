loop gain measurement test bench
.param gain=100 fbsign=1 f2=1e15
xdut out looptop
rload out 0 1meg
.include $ROOT/tests/cases/loopgain_top.sp
.op
.ac dec 50 1k 10g
.end
