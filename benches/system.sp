Gamil whole macro with the self-test logic, locking to 400 MHz at -30 dBm
.include $ROOT/circuits/gamil.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/trim_code.spice

* SELF-TEST LOGIC
* Icarus runs the RTL behind bridges. Both bridge thresholds sit at mid-supply, because a gap between
* them passes unknown states that the co-simulation counts as extra clock edges.
.model selftest d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gamil_selftest"]
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

vrst rst_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 10n 0 10.1n {vdd})
rrst rst_src rst_n 100
ainputs [rst_n en test osc_clk ref_clk] [d_rst_n d_en d_test d_osc d_ref] to_logic
alogic [d_rst_n d_en d_test d_osc d_ref] [d_lock d_done d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_c7 d_c8 d_c9] selftest
aoutputs [d_lock d_done] [lock done] from_logic
clock lock 0 10f
cdone done 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ip lock
tran 10p 5.9u 0 50p
wrdata system.txt v(ip) v(lock)
.endc
.end
