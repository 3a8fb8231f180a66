Gamil power-down current, EN low, from a transient that starts at the powered-down operating point
.include $ROOT/circuits/gamil.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/trim_code.spice

* EN stays low for the whole run.
.param t_en=1

.control
set num_threads=1
save i(vsupply)

* The supply is held at VDD from time zero, so the transient starts from the leakage
* equilibrium. From a ramp the floating slicer and DAC nodes drift for tens of us and
* their charging current, not leakage, sets the reading.
let supply_wave = @vsupply[pwl]
let high = supply_wave[3]
alter @vsupply[pwl] = [ 0 $&high 1 $&high ]
tran 100p 3u 0 1n

* TWO WINDOWS
meas tran supply_early avg i(vsupply) from=1u to=2u
meas tran supply_late avg i(vsupply) from=2u to=3u
let idd_early_ua = -supply_early*1e6
let idd_ua = -supply_late*1e6
let idd_drift_ua = idd_early_ua - idd_ua
echo "idd_early_ua = $&idd_early_ua"
echo "idd_ua = $&idd_ua"
echo "idd_drift_ua = $&idd_drift_ua"
.endc
.end
