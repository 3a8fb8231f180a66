Gamil start-up: EN edge and short EN pulse, tighter reltol, and supply ramp with EN high
.include $ROOT/circuits/gamil.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/trim_code.spice

* PROBE
* One vbn unit outside the macro carries the unit tail current, whose settling the row judges.
vprobe probe_drain 0 {vdd}
xprobe probe_drain xlo.vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vprobe) xlo.oip xlo.oin xlo.run bgood en xlo.xrelease.first_q xlo.xrelease.second_q xlo.xrelease.timer xlo.vbn xlo.vinj xlo.vcml

* EN edge at 20 ns, then EN low for 5 ns from 300 ns
let drive = @ven[pwl]
let rise_start = drive[2]
let rise_end = drive[4]
let high = drive[5]
alter @ven[pwl] = [ 0 0 $&rise_start 0 $&rise_end $&high 300n $&high 300.1n 0 305n 0 305.1n $&high ]
tran 10p 450n 0 50p
wrdata startup_en.txt i(vprobe) v(xlo.oip) v(xlo.oin) v(xlo.run) v(bgood) v(en) v(xlo.xrelease.first_q) v(xlo.xrelease.second_q) v(xlo.xrelease.timer) v(xlo.vbn) v(xlo.vinj) v(xlo.vcml)

* Same run up to the pulse at a tenfold tighter reltol; the core must start at the same instant.
option reltol=1e-4
tran 10p 300n 0 50p
wrdata startup_tight.txt i(vprobe) v(xlo.oip) v(xlo.oin) v(xlo.run) v(bgood) v(en) v(xlo.xrelease.first_q) v(xlo.xrelease.second_q) v(xlo.xrelease.timer) v(xlo.vbn) v(xlo.vinj) v(xlo.vcml)
option reltol=1e-3

* 1 us supply ramp with EN following the supply and no reference, so the timer releases the core
alterparam t_ramp=1u
alterparam en_follows_supply=1
alterparam ref_mv=0
reset
tran 10p 1.4u 0 50p
wrdata startup_ramp.txt i(vprobe) v(xlo.oip) v(xlo.oin) v(xlo.run) v(bgood) v(en) v(xlo.xrelease.first_q) v(xlo.xrelease.second_q) v(xlo.xrelease.timer) v(xlo.vbn) v(xlo.vinj) v(xlo.vcml)
.endc
.end
