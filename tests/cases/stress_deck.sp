synthetic stress deck for the stress post's tests
.include tests/cases/stress_top.sp
xdut vdd 0 in out stress_top
.end
