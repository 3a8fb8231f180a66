Gamil start-up: EN edge, tighter reltol, and supply ramp with EN high
.include $ROOT/circuits/gamil.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/trim_code.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xlo.vbn xlo.oip xlo.oin

* EN edge at 20 ns
tran 10p 300n 0 50p
wrdata startup_en.txt v(xlo.vbn) v(xlo.oip) v(xlo.oin)

* Same run at a tenfold tighter reltol; the core must start at the same instant.
option reltol=1e-4
tran 10p 300n 0 50p
wrdata startup_tight.txt v(xlo.vbn) v(xlo.oip) v(xlo.oin)
option reltol=1e-3

* 1 us supply ramp with EN following the supply
alterparam t_ramp=1u
alterparam en_follows_supply=1
reset
tran 10p 1.4u 0 50p
wrdata startup_ramp.txt v(xlo.vbn) v(xlo.oip) v(xlo.oin)
.endc
.end
