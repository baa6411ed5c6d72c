* Generator of spacing_state.raw, the saved-state case of tests/test_spacing.py (ngspice -b spacing_state.sp)
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
c1 b 0 1p
.tran 1p 1n 0.99n 1p
.control
run
set filetype=binary
write spacing_state.raw
.endc
.end
