* Gamil LO macro: analog blocks and their wiring

.subckt gamil_lo VDDA VSSA EN TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 REF IP IN QP QN osc_clk ref_clk bgood

* BIAS
xbias VDDA VSSA EN vbn vinj vcml bgood gamil_bias

* RELEASE
* run holds the core until the second flip-flop on ref_clk, or the timer, releases it.
xrelease VDDA VSSA EN bgood ref_clk run gamil_release

* CORE
xinject VDDA VSSA vinj REF TEST gate_i gate_q gamil_inject
xtrim VDDA VSSA vbn run TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 tune_i tune_q oip oin oqp oqn gamil_trim
xcore VDDA VSSA vbn gate_i gate_q tune_i tune_q oip oin oqp oqn gamil_core

* BUFFERS
xbufi VDDA VSSA EN vbn vcml oip oin IP IN osc_clk gamil_buf
xbufq VDDA VSSA EN vbn vcml oqp oqn QP QN clk_dummy gamil_buf

* REFERENCE SLICER
xslicer VDDA VSSA vbn REF ref_clk gamil_refslicer

* WIRE ESTIMATES
* About 0.2 fF per um of minimum metal 2 to 3 plus its fringe, rounded up. The core's outputs, gates
* and tune nets get theirs from the drawn core's extraction.
cwire_ref REF VSSA 15f
cwire_vbn vbn VSSA 40f
cwire_vinj vinj VSSA 8f
cwire_vcml vcml VSSA 15f
cwire_bgood bgood VSSA 8f
cwire_run run VSSA 10f
cwire_osc osc_clk VSSA 10f
cwire_ref_clk ref_clk VSSA 10f

* LOGIC PIN ESTIMATES
* The logic is co-simulated behind ideal bridges, so its clock pins are estimated here (two flop
* clock inputs each). The Q copy's third inverter gets the same load, which keeps I and Q matched.
cpin_osc osc_clk VSSA 4f
cpin_ref_clk ref_clk VSSA 4f
cwire_dummy clk_dummy VSSA 10f
cpin_dummy clk_dummy VSSA 4f

.ends gamil_lo
