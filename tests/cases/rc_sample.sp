RC low-pass sample for the lnameas tests, written by ngspice from tests/cases/rc_sample.sp
* R = 1 kohm, C = 1 nF: v(out) = 1 / (1 + j 2 pi f R C), corner 159.15 kHz.
* The tests run it into a temporary folder, which gets rc_sample.raw (AC, complex):
*   cd tests/cases && ngspice -b rc_sample.sp
V1 in 0 DC 0 AC 1
R1 in out 1k
C1 out 0 1n
.control
set num_threads=1
set filetype=ascii
ac dec 1 1e3 1e6
write rc_sample.raw frequency v(in) v(out) v1#branch
.endc
.end
