Gamil supply current, locked at code 32, four 50 fF loads
.include $ROOT/circuits/gamil.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/trim_code.spice

.control
set num_threads=1
save i(vsupply) ip
save @m.xlo.xbufi.xsb_pn.msky130_fd_pr__nfet_01v8[id] @m.xlo.xbufi.xsb_nn.msky130_fd_pr__nfet_01v8[id]
save @m.xlo.xbufq.xsb_pn.msky130_fd_pr__nfet_01v8[id] @m.xlo.xbufq.xsb_nn.msky130_fd_pr__nfet_01v8[id]
save @m.xlo.xbufi.xsb_pp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xlo.xbufi.xsb_np.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xlo.xbufq.xsb_pp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xlo.xbufq.xsb_np.msky130_fd_pr__pfet_01v8_lvt[id]
tran 10p 500n 0 50p
meas tran supply_avg avg i(vsupply) from=350n to=500n
let idd_ma = -supply_avg*1e3
echo "idd_ma = $&idd_ma"

* SELF-BIASED INVERTERS
* Over many cycles each inverter's NMOS carries the same current as its PMOS, which includes the
* feedback resistor's current and the charge moved into the driver gates. The crowbar share is the
* current that flows through both devices at once, the smaller of the two at each instant. Both
* drain currents read positive here.
let sink_ip = @m.xlo.xbufi.xsb_pn.msky130_fd_pr__nfet_01v8[id]
let sink_in = @m.xlo.xbufi.xsb_nn.msky130_fd_pr__nfet_01v8[id]
let sink_qp = @m.xlo.xbufq.xsb_pn.msky130_fd_pr__nfet_01v8[id]
let sink_qn = @m.xlo.xbufq.xsb_nn.msky130_fd_pr__nfet_01v8[id]
let source_ip = @m.xlo.xbufi.xsb_pp.msky130_fd_pr__pfet_01v8_lvt[id]
let source_in = @m.xlo.xbufi.xsb_np.msky130_fd_pr__pfet_01v8_lvt[id]
let source_qp = @m.xlo.xbufq.xsb_pp.msky130_fd_pr__pfet_01v8_lvt[id]
let source_qn = @m.xlo.xbufq.xsb_np.msky130_fd_pr__pfet_01v8_lvt[id]
let inverters = sink_ip + sink_in + sink_qp + sink_qn
let sources = source_ip + source_in + source_qp + source_qn
let crowbar = (sink_ip + source_ip - abs(sink_ip - source_ip) + sink_in + source_in - abs(sink_in - source_in) + sink_qp + source_qp - abs(sink_qp - source_qp) + sink_qn + source_qn - abs(sink_qn - source_qn))/2
meas tran inverter_avg avg inverters from=350n to=500n
meas tran source_avg avg sources from=350n to=500n
meas tran crowbar_avg avg crowbar from=350n to=500n
let inverter_ma = inverter_avg*1e3
let inverter_source_ma = source_avg*1e3
let crowbar_ma = crowbar_avg*1e3
echo "inverter_ma = $&inverter_ma"
echo "inverter_source_ma = $&inverter_source_ma"
echo "crowbar_ma = $&crowbar_ma"
.endc
.end
