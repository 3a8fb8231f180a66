Gamil start-up under mismatch: EN edge and a short EN pulse
.include $ROOT/circuits/gamil.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/trim_code.spice

* PROBE
vprobe probe_drain 0 {vdd}
xprobe probe_drain xlo.vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vprobe) xlo.oip xlo.oin xlo.run bgood en xlo.xrelease.first_q xlo.xrelease.second_q xlo.xrelease.timer xlo.vbn xlo.vinj xlo.vcml

* EN edge at 20 ns, then EN low for 5 ns from 200 ns
let drive = @ven[pwl]
let rise_start = drive[2]
let rise_end = drive[4]
let high = drive[5]
alter @ven[pwl] = [ 0 0 $&rise_start 0 $&rise_end $&high 200n $&high 200.1n 0 205n 0 205.1n $&high ]
tran 10p 330n 0 50p
wrdata startup_mismatch.txt i(vprobe) v(xlo.oip) v(xlo.oin) v(xlo.run) v(bgood) v(en) v(xlo.xrelease.first_q) v(xlo.xrelease.second_q) v(xlo.xrelease.timer) v(xlo.vbn) v(xlo.vinj) v(xlo.vcml)
.endc
.end
