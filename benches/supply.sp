Gamil supply current, locked at code 32, four 50 fF loads
.include $ROOT/circuits/gamil.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/trim_code.spice

.control
set num_threads=1
save i(vsupply) ip
tran 10p 500n 0 50p
meas tran supply_avg avg i(vsupply) from=350n to=500n
let idd_ma = -supply_avg*1e3
echo "idd_ma = $&idd_ma"
.endc
.end
