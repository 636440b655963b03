* rc step for the raw-file tests
* ==============================================================================
* rc_step.sp       RC step written to a raw file for the tests
* ==============================================================================
vin a 0 pwl(0 0 1n 0 1.001n 1)
r1 a b 50
c1 b 0 1p
.control
set num_threads=1
tran 5p 3n
write RAWFILE v(a) v(b)
.endc
.end
