Gamil I/Q phase error at the buffer outputs, locked at the code nearest 200 MHz at typical
.include $ROOT/circuits/gamil.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/trim_code.spice

* One fixed code for every sample and corner, so no sample is trimmed on its own. It is the code
* nearest 200 MHz at typical that the lock benches pick, and must follow the core when it moves.
.param code=29

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ip in qp qn
tran 10p 450n 0 50p
wrdata iq_phase.txt v(ip) v(in) v(qp) v(qn)
.endc
.end
