Gamil buffer threshold margin, whole macro locked at code 32
.include $ROOT/circuits/gamil.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/trim_code.spice

* THRESHOLD REPLICA
* Equal to the output inverter of gamil_buf, on its own supply so it draws nothing from the macro.
vreplica_supply replica_supply 0 {vdd}
vreplica replica_in 0 0
xreplica_n replica_out replica_in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica_p replica_out replica_in replica_supply replica_supply sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vreplica 0 2 1m
meas dc threshold when v(replica_out)=v(replica_in)
echo $&threshold > buffer_threshold.txt
save xlo.xbufi.drain_p xlo.xbufi.drain_n xlo.xbufq.drain_p xlo.xbufq.drain_n
tran 10p 400n 0 50p
wrdata buffer.txt v(xlo.xbufi.drain_p) v(xlo.xbufi.drain_n) v(xlo.xbufq.drain_p) v(xlo.xbufq.drain_n)
.endc
.end
