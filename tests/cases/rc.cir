RC step response, raw file case for the reader tests
* ---------------------------------------------------------------------------
* rc.cir : RC step, written as binary and ASCII raw files
* ---------------------------------------------------------------------------
vin in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1p
.control
set filetype=binary
tran 0.05n 10n
write rc.raw v(in) v(out)
set filetype=ascii
write rc_ascii.raw v(in) v(out)
.endc
.end
