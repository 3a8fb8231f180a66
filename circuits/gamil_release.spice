.subckt gamil_release VDDA VSSA EN bgood ref_clk run

* Logic PMOS use L=0.25 because L=0.15 leaks about 57 nA/um at ff, 85 C with VDDA across it.
.subckt gamil_release_inverter in out VDDA VSSA wn=1 wp=2
XN out in VSSA VSSA sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XP out in VDDA VDDA sky130_fd_pr__pfet_01v8 W={wp} L=0.25 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends gamil_release_inverter

* CLEAR
* clear is high while EN or bgood is low
XCLN1 clear EN clear_mid VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLN2 clear_mid bgood VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLP1 clear EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLP2 clear bgood VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclear clear clear_b VDDA VSSA gamil_release_inverter wn=2 wp=4 ; also feeds the timer resistor

* SAMPLING EDGE
* The flip-flops take the rising edge of sample. The input of xedge picks the ref_clk edge that
* releases the core: ref_clk_b for the rising edge of ref_clk, ref_clk for the falling edge.
xref ref_clk ref_clk_b VDDA VSSA gamil_release_inverter
xedge ref_clk_b sample VDDA VSSA gamil_release_inverter
xsample sample sample_b VDDA VSSA gamil_release_inverter

* FIRST FLIP-FLOP
* master, open while sample is low
XF1TN bgood sample_b first_m1 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF1TP bgood sample first_m1 VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XF1AN1 first_m2 first_m1 first_a VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF1AN2 first_a clear_b VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF1AP1 first_m2 first_m1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF1AP2 first_m2 clear_b VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF1BN first_mf first_m2 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
XF1BP first_mf first_m2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF1KN first_mf sample first_m1 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF1KP first_mf sample_b first_m1 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, open while sample is high
XF1SN first_m2 sample first_s1 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF1SP first_m2 sample_b first_s1 VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XF1ON1 first_q first_s1 VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF1ON2 first_q clear VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF1OP1 first_o first_s1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF1OP2 first_q clear first_o VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF1CN first_sf first_q VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
XF1CP first_sf first_q VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF1LN first_sf sample_b first_s1 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF1LP first_sf sample first_s1 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SECOND FLIP-FLOP
XF2TN first_q sample_b second_m1 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF2TP first_q sample second_m1 VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XF2AN1 second_m2 second_m1 second_a VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF2AN2 second_a clear_b VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF2AP1 second_m2 second_m1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF2AP2 second_m2 clear_b VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF2BN second_mf second_m2 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
XF2BP second_mf second_m2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF2KN second_mf sample second_m1 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF2KP second_mf sample_b second_m1 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XF2SN second_m2 sample second_s1 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF2SP second_m2 sample_b second_s1 VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XF2ON1 second_q second_s1 VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF2ON2 second_q clear VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF2OP1 second_o second_s1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF2OP2 second_q clear second_o VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF2CN second_sf second_q VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
XF2CP second_sf second_q VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF2LN second_sf sample_b second_s1 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF2LP second_sf sample second_s1 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TIMER
* Releases the core about 30 ns after bgood when no ref_clk edge comes. The resistor hangs
* from clear_b, so it carries no current while cleared.
XTR clear_b timer VSSA sky130_fd_pr__res_high_po w=0.35 l=100 ; 100 kOhm
XTC timer VSSA sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; 0.45 pF
XTCLR timer clear VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; empties the timer within a 5 ns EN pulse
XTIN timer_b timer VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, limits the crowbar current on the slow edge
XTIP timer_b timer VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtimer timer_b timer_done VDDA VSSA gamil_release_inverter

* RUN DRIVER
* run_b is low when second_q or timer_done is high and clear is low
XRN1 run_b second_q run_n VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN2 run_b timer_done run_n VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN3 run_n clear_b VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRP1 run_b second_q run_p VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRP2 run_p timer_done VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRP3 run_b clear_b VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrun1 run_b run_x VDDA VSSA gamil_release_inverter
xrun2 run_x run_y VDDA VSSA gamil_release_inverter wn=2 wp=5
XON run run_y VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOP run run_y VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=0.25 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; 100 ps edge into 10 fF at ss

.ends gamil_release
