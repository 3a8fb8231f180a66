Gamil buffer margin at the self-biased inverters, whole macro locked at code 32
.include $ROOT/circuits/gamil.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/trim_code.spice

* TRIP POINT REPLICA
* Same devices as each self-biased inverter in gamil_buf, on its own supply so it draws nothing from the macro.
vreplica_supply replica_supply 0 {vdd}
vreplica replica_in 0 0
xreplica_n replica_out replica_in 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xreplica_p replica_out replica_in replica_supply replica_supply sky130_fd_pr__pfet_01v8_lvt w=8 l=1.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vreplica 0.3 1.3 1m
meas dc trip when v(replica_out)=v(replica_in)
echo $&trip > buffer_trip.txt
save xlo.xbufi.sb_in_p xlo.xbufi.sb_in_n xlo.xbufq.sb_in_p xlo.xbufq.sb_in_n ip in qp qn
tran 10p 400n 0 50p
wrdata buffer.txt v(xlo.xbufi.sb_in_p) v(xlo.xbufi.sb_in_n) v(xlo.xbufq.sb_in_p) v(xlo.xbufq.sb_in_n) v(ip) v(in) v(qp) v(qn)
.endc
.end
