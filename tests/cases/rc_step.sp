* RC step with a known time constant of 1 us
v1 in 0 pwl(0 0 1u 0 1.001u 10)
r1 in out 1k
c1 out 0 1n
.tran 5n 8u
.control
set num_threads=1
run
write rc_step.raw v(out) v(in)
.endc
.end
