Gamil supply current, locked at code 32, four 50 fF loads
.include $ROOT/circuits/gamil.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/trim_code.spice

.control
set num_threads=1
save i(vsupply) ip
save @m.xlo.xbufi.xsb_pn.msky130_fd_pr__nfet_01v8[id] @m.xlo.xbufi.xsb_nn.msky130_fd_pr__nfet_01v8[id]
save @m.xlo.xbufq.xsb_pn.msky130_fd_pr__nfet_01v8[id] @m.xlo.xbufq.xsb_nn.msky130_fd_pr__nfet_01v8[id]
tran 10p 500n 0 50p
meas tran supply_avg avg i(vsupply) from=350n to=500n
let idd_ma = -supply_avg*1e3
echo "idd_ma = $&idd_ma"

* SELF-BIASED INVERTERS
* Over many cycles each inverter's NMOS carries the same current as its PMOS, and its sign is
* fixed (drain current into the NMOS).
let inverters = @m.xlo.xbufi.xsb_pn.msky130_fd_pr__nfet_01v8[id] + @m.xlo.xbufi.xsb_nn.msky130_fd_pr__nfet_01v8[id] + @m.xlo.xbufq.xsb_pn.msky130_fd_pr__nfet_01v8[id] + @m.xlo.xbufq.xsb_nn.msky130_fd_pr__nfet_01v8[id]
meas tran inverter_avg avg inverters from=350n to=500n
let inverter_ma = inverter_avg*1e3
echo "inverter_ma = $&inverter_ma"
.endc
.end
