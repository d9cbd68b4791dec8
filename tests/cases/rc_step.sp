rc step for tests/test_rawfile.py: 1 V step into 1 kohm and 1 pF (tau 1 ns)
vin in 0 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 1p
.control
tran 5p 5n
write rc_step.raw v(out)
.endc
.end
