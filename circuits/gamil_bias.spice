.subckt gamil_bias VDDA VSSA EN vbn vinj vcml bgood

* ENABLE BUFFER
* Logic PMOS use L=0.5 because L=0.15 leaks about 50 nA/um at ff, 85 C with VDDA across it.
XENN en_b EN VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum logic
XENP en_b EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEBN en_buf en_b VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum logic
XEBP en_buf en_b VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BETA MULTIPLIER
* The loop runs at 160 uA a branch, sixteen vbn units, because its operating point sets every
* current in the macro. The PMOS pair's mismatch reaches that current about 2.3 times, and the
* pair's gates must still charge within a few ns.
XM1 gate_n gate_n VSSA VSSA sky130_fd_pr__nfet_01v8 W=32 L=1 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74 ; 32 um2, 1.4% current sigma with the pair below
XM2A gate_p gate_n degen VSSA sky130_fd_pr__nfet_01v8 W=32 L=1 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74 ; K = 4
XM2B gate_p gate_n degen VSSA sky130_fd_pr__nfet_01v8 W=32 L=1 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74
XM2C gate_p gate_n degen VSSA sky130_fd_pr__nfet_01v8 W=32 L=1 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74
XM2D gate_p gate_n degen VSSA sky130_fd_pr__nfet_01v8 W=32 L=1 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74
XRB1 degen VSSA VSSA sky130_fd_pr__res_high_po w=4 l=23 ; four of about 2 kOhm, 160 uA at tt
XRB2 degen VSSA VSSA sky130_fd_pr__res_high_po w=4 l=23
XRB3 degen VSSA VSSA sky130_fd_pr__res_high_po w=4 l=23
XRB4 degen VSSA VSSA sky130_fd_pr__res_high_po w=4 l=23
XM3 gate_p gate_p VDDA VDDA sky130_fd_pr__pfet_01v8 W=192 L=1 nf=24 ad=27.84 as=30.16 pd=103 ps=111.5 ; 192 um2 each, 1.6% current sigma for the pair
XM4 gate_n gate_p VDDA VDDA sky130_fd_pr__pfet_01v8 W=192 L=1 nf=24 ad=27.84 as=30.16 pd=103 ps=111.5
XOFFN gate_n en_b VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; EN low pulls the loop off
XOFFP gate_p en_buf VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16 ; long PMOS, leaks nA hot when off

* PMOS BIAS LINE
* Every PMOS mirror hangs on bias_p rather than gate_p, which keeps the loop nodes light and fast.
XBN1 bias_p gate_n VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; four units, 40 uA into XBP
XBN2 bias_p gate_n VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN3 bias_p gate_n VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN4 bias_p gate_n VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP bias_p bias_p VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74 ; four PMOS units, 40 uA
XOFFBP bias_p en_buf VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; EN low parks bias_p at VDDA

* START-UP
* kick is armed high while EN is low, or through the capacitor on a supply ramp, and is
* cleared by gate_n once the loop runs, so the branch then carries no current
XKPRE kick en_buf VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; arms kick while EN is low
XKCAP VDDA kick sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; about 30 fF, arms kick on a supply ramp
XKCLR kick gate_n VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, holds the kick until the loop is well up
XKICK gate_p kick kick_source VSSA sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74 ; pulls gate_p hard enough to start within a few ns
XKSW kick_source en_buf VSSA VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16 ; opens the kick path while EN is low

* VBN OUTPUT
* vbn has its own PMOS line of L=1 um units (W=8 um at 10 uA), which holds the mirror between
* the loop and the core tails to 1.3% current sigma. The L=0.5 um units on bias_p give 2.5%.
XBNV1 vbn_line gate_n VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; eight units, 80 uA
XBNV2 vbn_line gate_n VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBNV3 vbn_line gate_n VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBNV4 vbn_line gate_n VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBNV5 vbn_line gate_n VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBNV6 vbn_line gate_n VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBNV7 vbn_line gate_n VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBNV8 vbn_line gate_n VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBPV vbn_line vbn_line VDDA VDDA sky130_fd_pr__pfet_01v8 W=64 L=1 nf=8 ad=9.28 as=11.6 pd=34.32 ps=42.9 ; eight long PMOS units
XOFFVP vbn_line en_buf VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; EN low parks vbn_line at VDDA
XPN vbn vbn_line VDDA VDDA sky130_fd_pr__pfet_01v8 W=48 L=1 nf=6 ad=6.96 as=9.28 pd=25.74 ps=34.32 ; six long PMOS units, 60 uA
XDN1 vbn vbn VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; six units, 60 uA settle vbn within 50 ns at ss
XDN2 vbn vbn VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN3 vbn vbn VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN4 vbn vbn VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN5 vbn vbn VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN6 vbn vbn VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCVBN vbn VSSA sky130_fd_pr__cap_mim_m3_1 w=19 l=19 ; about 0.75 pF, holds vbn against the kick of the core starting
XOFFV vbn en_b VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; EN low pulls vbn to VSSA

* VINJ REPLICA
* The injection device copy sits on half the ML source voltage, which leaves the injection
* device and its tail the same headroom. The sink returns the diode current, so the divider
* alone sets the foot.
XRLR VDDA ml_drain VSSA sky130_fd_pr__res_high_po w=1 l=44.94 ; 15 kOhm, RL scaled to 20 uA
XMLR ml_drain en_buf ml_source VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; ML at 20 uA/um
XRDT ml_source inj_foot VSSA sky130_fd_pr__res_high_po w=1 l=65.85 ; 21.8 kOhm each, 20 uA in ML at tt
XRDB inj_foot VSSA VSSA sky130_fd_pr__res_high_po w=1 l=65.85
XPI vinj bias_p VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=0.5 nf=3 ad=2.32 as=2.32 pd=9.16 ps=9.16 ; three PMOS units, 3% current sigma against XBP
XDI vinj vinj inj_foot VSSA sky130_fd_pr__nfet_01v8 W=6 L=1 nf=3 ad=1.16 as=1.16 pd=5.16 ps=5.16 ; 5 uA/um like the injection pair
XSI1 inj_foot vbn VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three units return the 30 uA diode current
XSI2 inj_foot vbn VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSI3 inj_foot vbn VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOFFI vinj en_b VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; EN low pulls vinj to VSSA

* VCML REPLICA
XPC vcml bias_p VDDA VDDA sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=6 ad=3.48 as=4.64 pd=13.74 ps=18.32 ; six PMOS units, stiff against the buffers starting
XDC vcml vcml cml_foot VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=4 ad=1.16 as=1.74 pd=5.16 ps=7.74 ; 7.5 uA/um like the CML pair
XRC1 cml_foot VSSA VSSA sky130_fd_pr__res_high_po w=1 l=68.3 ; 5.6 kOhm in four, common source near 0.34 V at tt
XRC2 cml_foot VSSA VSSA sky130_fd_pr__res_high_po w=1 l=68.3
XRC3 cml_foot VSSA VSSA sky130_fd_pr__res_high_po w=1 l=68.3
XRC4 cml_foot VSSA VSSA sky130_fd_pr__res_high_po w=1 l=68.3
XOFFC vcml en_b VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; EN low pulls vcml to VSSA

* BOOST COPIES
* Copies of the three outputs (24, 32 and 12 PMOS units) run from enable until the outputs are
* close, so the loads charge fast and the outputs stay put when the copies drop out. The copy gates
* hang on bias_p only while fast is high, so the copy drains that jump on release kick the
* isolated boost_bias and leave bias_p alone.
XBG boost_bias fast bias_p VSSA sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; small, keeps its kick on bias_p low
XBGD bias_p fast_b bias_p VSSA sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; charge dummy
XBBOFF boost_bias fast VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, the switches cut the copies first

* The vbn copy runs on its own node, so opening XNBS moves no current. The copy then stops
* as boost_bias drifts up to VDDA.
XPNB vbn_copy boost_bias VDDA VDDA sky130_fd_pr__pfet_01v8 W=96 L=0.5 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54 ; 24 PMOS units
XDNB vbn_copy vbn_copy VSSA VSSA sky130_fd_pr__nfet_01v8 W=48 L=1 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54 ; 24 units at 240 uA, same density as vbn
XNBS vbn fast vbn_copy VSSA sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; small, its charge on release moves vbn by about 2%
XNBD vbn fast_b vbn VSSA sky130_fd_pr__nfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; charge dummy, half of XNBS

XRLRB VDDA ml_boost_drain VSSA sky130_fd_pr__res_high_po w=1 l=4.6 ; 8x the ML replica, repeated below
XMLRB ml_boost_drain en_buf ml_boost_source VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 ; 8x ML, fingers of 1 um like XMLR
XRDTB ml_boost_source inj_boost_foot VSSA sky130_fd_pr__res_high_po w=1 l=7.21 ; 2.7 kOhm each, 8x divider current
XRDBB inj_boost_foot inj_boost_end VSSA sky130_fd_pr__res_high_po w=1 l=7.21
XPIB inj_boost_top boost_bias VDDA VDDA sky130_fd_pr__pfet_01v8 W=64 L=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 ; sixteen PMOS units, 160 uA
XPIBS vinj fast_b inj_boost_top VDDA sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; cuts the copy source on release
XDIB vinj vinj inj_boost_foot VSSA sky130_fd_pr__nfet_01v8 W=32 L=1 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 ; 5 uA/um like XDI
XSIS inj_boost_foot fast inj_sink_top VSSA sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; cuts the sink on its drain side
XSGP sink_gate boost_bias VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one PMOS unit
XSGN sink_gate sink_gate VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; keeps the sink off vbn
XSIB inj_sink_top sink_gate VSSA VSSA sky130_fd_pr__nfet_01v8 W=34 L=1 nf=17 ad=5.22 as=5.22 pd=41.22 ps=41.22 ; also returns the sense current
XNIS inj_boost_end fast VSSA VSSA sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; opens the divider copy
XNIU inj_boost_foot fast VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lifts the copy foot so the diode copy stops
XNID inj_boost_end fast_b inj_boost_end VSSA sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; charge dummy
XPIBD vinj fast vinj VDDA sky130_fd_pr__pfet_01v8 W=12 L=0.5 nf=2 ad=1.74 as=2.61 pd=12.58 ps=18.87 ; charge dummy, half of both XPIBS

* The vinj copy is repeated on the same nodes, 16x in all, because the injection gates and
* their plates (about 4.5 pF) set the start time.
XRLRB2 VDDA ml_boost_drain VSSA sky130_fd_pr__res_high_po w=1 l=4.6
XMLRB2 ml_boost_drain en_buf ml_boost_source VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XRDTB2 ml_boost_source inj_boost_foot VSSA sky130_fd_pr__res_high_po w=1 l=7.21
XRDBB2 inj_boost_foot inj_boost_end VSSA sky130_fd_pr__res_high_po w=1 l=7.21
XPIB2 inj_boost_top boost_bias VDDA VDDA sky130_fd_pr__pfet_01v8 W=64 L=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
XPIBS2 vinj fast_b inj_boost_top VDDA sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XDIB2 vinj vinj inj_boost_foot VSSA sky130_fd_pr__nfet_01v8 W=32 L=1 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
XSIS2 inj_boost_foot fast inj_sink_top VSSA sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XSIB2 inj_sink_top sink_gate VSSA VSSA sky130_fd_pr__nfet_01v8 W=32 L=1 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 ; second half, sense current already returned
XNIS2 inj_boost_end fast VSSA VSSA sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

XPCB cml_boost_top boost_bias VDDA VDDA sky130_fd_pr__pfet_01v8 W=48 L=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 ; twelve PMOS units
XPCBS vcml fast_b cml_boost_top VDDA sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; cuts the copy source on release
XDCB vcml vcml cml_boost_foot VSSA sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 ;  7.5 uA/um like XDC
XRCB cml_boost_foot cml_boost_end VSSA sky130_fd_pr__res_high_po w=1 l=6.82 ; 2.67 kOhm with the switch, carries the sense current too
XNCS cml_boost_end fast VSSA VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; opens the copy foot
XNCU cml_boost_foot fast VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lifts the copy foot so the diode copy stops
XNCD cml_boost_end fast_b cml_boost_end VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; charge dummy
XPCBD vcml fast vcml VDDA sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; charge dummy

* BOOST RELEASE
* Each sense node stays high until its output is close
* The sense devices carry several times their pull-up, so that mismatch at ss cannot leave a
* node half way. Each node then trips a few percent short of final, which skips the slow tail
* of vinj.
XSIP inj_sense boost_bias VDDA VDDA sky130_fd_pr__pfet_01v8 W=3.4 L=0.5 ad=0.986 as=0.986 pd=7.38 ps=7.38 ; 8.5 uA
XSIN inj_sense vinj inj_boost_foot VSSA sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 40 uA settled, about five times XSIP
XSIPRE inj_sense en_buf VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sense nodes start high after EN
XSICAP VDDA inj_sense sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; holds inj_sense high on a supply ramp
XSCP cml_sense boost_bias VDDA VDDA sky130_fd_pr__pfet_01v8 W=3.9 L=0.5 ad=1.131 as=1.131 pd=8.38 ps=8.38 ; 9.75 uA
XSCN cml_sense vcml cml_boost_foot VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 30 uA settled, three times XSCP
XSCPRE cml_sense en_buf VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sense nodes start high after EN
XSCCAP VDDA cml_sense sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; holds cml_sense high on a supply ramp

* MINIMUM BOOST TIME
* The sense nodes see the outputs, not the loads behind their gate resistors, so the copies
* also run for at least one timer period to let those loads settle. The strong PMOS lifts the
* inverter threshold, most at ff, so the period is about 22 ns at ff and 35 ns at ss. At ff
* a period of 19 ns left vinj 9% low at release.
XTR en_buf timer VSSA sky130_fd_pr__res_high_po w=0.35 l=100 ; 100 kOhm
XTC timer VSSA sky130_fd_pr__cap_mim_m3_1 w=13 l=13 ; 0.34 pF
XTCLR timer en_b VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; EN low empties the timer
XTIN timer_b timer VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long, limits the crowbar current on the slow edge
XTIP timer_b timer VDDA VDDA sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; five times XTIN

* settled goes high once the timer has run out and bias-good and both sense nodes are low
XSTN1 settled good_sense VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTN2 settled inj_sense VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTN3 settled cml_sense VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTN4 settled timer_b VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTP1 settled good_sense settled_p1 VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSTP2 settled_p1 inj_sense settled_p2 VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSTP3 settled_p2 cml_sense settled_p3 VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSTP4 settled_p3 timer_b VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* done latch, set by settled and cleared while EN is low
XDBN1 done_b settled VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDBN2 done_b done VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDBP1 done_b settled done_bp VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDBP2 done_bp done VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDNN1 done done_b VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDNN2 done en_b VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDNP1 done done_b done_p VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDNP2 done_p en_b VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDCAP VDDA done_b sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; done starts low on a supply ramp with EN high

* fast and fast_b are matched two-stage buffers of the latch outputs. fast also stays high
* while EN is low, which is harmless because bias_p and vbn are then off.
XFAN fast_x done_b VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFAP fast_x done_b VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFIN fast fast_x VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFIP fast fast_x VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XFBAN fast_bx done VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFBAP fast_bx done VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFBN fast_b fast_bx VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFBP fast_b fast_bx VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* CURRENT AT 80%
XGP good_sense bias_p VDDA VDDA sky130_fd_pr__pfet_01v8 W=6.4 L=0.5 ad=1.856 as=1.856 pd=13.38 ps=13.38 ; 16 uA
XGN good_sense vbn VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two vbn units
XGPRE good_sense en_buf VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; good_sense starts high, so bgood is low with EN low
XGCAP VDDA good_sense sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; holds good_sense high on a supply ramp

* BIAS-GOOD
* bgood waits for the done latch as well as for the current, because vinj and vcml lag vbn by
* tens of ns behind their gate loads and reach 5% of final only near the end of the boost.
XGN1 bgood good_sense VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN2 bgood done_b VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGP1 bgood good_sense bgood_p VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGP2 bgood_p done_b VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends gamil_bias
