Gamil REF coupling into the injection gates, -30 dBm at 400 MHz
.include $ROOT/circuits/gamil.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/trim_code.spice

* The 400 MHz part of the gate drive is taken by correlation over 20 reference periods, once the
* coupling and the gate bias have settled. The fixture's reference is 20 mV at 400 MHz.
.control
set num_threads=1
save xlo.gate_i xlo.gate_q
tran 10p 110n 0 50p
let drive = v(xlo.gate_i) - v(xlo.gate_q)
let in_phase = drive * cos(2 * pi * 400e6 * time)
let quadrature = drive * sin(2 * pi * 400e6 * time)
meas tran in_phase_integral integ in_phase from=60n to=110n
meas tran quadrature_integral integ quadrature from=60n to=110n
let gate_mv = 2 / 50n * sqrt(in_phase_integral^2 + quadrature_integral^2) * 1e3
let share_pct = gate_mv / 20 * 100
echo "gate_mv = $&gate_mv"
echo "share_pct = $&share_pct"
.endc
.end
