* Gamil bench fixture: supply, pin drivers, reference source and output loads

.param test_level=0 ref_mv=20 fref=400e6 ref_phase=0 t_ramp=1n t_en=20n en_follows_supply=0

* SUPPLY
* Package and bond resistance only; no inductance is modelled.
vsupply supply 0 pwl(0 0 {t_ramp} {vdd})
rsupply supply vdda 0.5

* CONTROL PINS
* 100 ohm drivers with 100 ps edges. EN can follow the supply for the power-on case. The trim
* pins' sources are in trim_code.spice, or written by the trim bench.
ven en_drive 0 pwl(0 0 {t_en} 0 {t_en+100p} {vdd})
ben en_src 0 v={en_follows_supply ? v(vdda) : v(en_drive)}
ren en_src en 100
vtest test_src 0 {test_level*vdd}
rtest test_src test 100
rtrim0 trim0_src trim0 100
rtrim1 trim1_src trim1 100
rtrim2 trim2_src trim2 100
rtrim3 trim3_src trim3 100
rtrim4 trim4_src trim4 100
rtrim5 trim5_src trim5 100

* REFERENCE
* 20 mV peak EMF behind 50 ohm is -30 dBm available; the pin itself is the only load.
vref ref_src 0 sin(0 {ref_mv*1m} {fref} 0 0 {ref_phase})
rref ref_src ref 50

* MACRO
xlo vdda 0 en test trim0 trim1 trim2 trim3 trim4 trim5 ref ip in qp qn osc_clk ref_clk bgood gamil_lo

* OUTPUT PINS
cip ip 0 50f
cin in 0 50f
cqp qp 0 50f
cqn qn 0 50f
