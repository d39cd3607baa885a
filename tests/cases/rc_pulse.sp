* rc step written by wrdata for the reader tests
vin in 0 pulse(0 1.8 1n 0.1n 0.1n 10n 20n)
r1 in out 1k
c1 out 0 1p
.options method=trap
.save v(in) v(out) i(vin)
.tran 0.25n 5n 0 0.25n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata rc_pulse.dat v(in) v(out) i(vin)
.endc
.end
