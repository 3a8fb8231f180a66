Gamil power-down current, EN low, from a transient
.include $ROOT/circuits/gamil.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/trim_code.spice

* EN stays low for the whole run.
.param t_en=1

.control
set num_threads=1
save i(vsupply)
tran 100p 3u 0 1n
meas tran supply_avg avg i(vsupply) from=2u to=3u
let idd_ua = -supply_avg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
