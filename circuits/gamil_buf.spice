.subckt gamil_buf VDDA VSSA EN vbn vcml inp inn outp outn clk

* ENABLE
xen_n en_b EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives two gates
xen_p en_b EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 0.18 um for low leakage

* INPUT COUPLING
* The coupling capacitors are about 3.4 times the pair's effective gate load rather than ten times, because the
* vcml source has to charge them at enable.
xcc_p inp gate_p sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; 250 fF, 0.77 of the core swing reaches the gate
xcc_n inn gate_n sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; 250 fF, 0.77 of the core swing reaches the gate
xrbias_p vcml gate_p VSSA sky130_fd_pr__res_high_po w=0.69 l=30 ; 14.7 kOhm, 4.4 ns coupling time constant
xrbias_n vcml gate_n VSSA sky130_fd_pr__res_high_po w=0.69 l=30 ; 14.7 kOhm, 4.4 ns coupling time constant

* CML PAIR
* cml_p follows inp and cml_n follows inn.
* The pair keeps the 7 um2 of gate area of the first cut, so the core sees about the same load and
* the offset sigma stays at 1.8 mV, but at L=0.25 um it gives more swing at ss, -40 C.
xpair_p cml_n gate_p source VSSA sky130_fd_pr__nfet_01v8 w=28 l=0.25 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16 ; 7 um2, 1.8 mV offset sigma from the kit's 3.36 mV um
xpair_n cml_p gate_n source VSSA sky130_fd_pr__nfet_01v8 w=28 l=0.25 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16 ; 7 um2, 1.8 mV offset sigma from the kit's 3.36 mV um
xtail source vbn VSSA VSSA sky130_fd_pr__nfet_01v8 w=42 l=1 nf=21 ad=6.38 as=6.38 pd=50.38 ps=50.38 ; 21 fingers of the 2u/1u unit, 210 uA
* The loads are a compromise. At ff, 85 C and 1.62 V the tail current is highest and the drop across
* a larger load puts the pair in triode, while at ss, -40 C the pair is not fully switched and its
* swing is gm R.
xload_p VDDA cml_p VSSA sky130_fd_pr__res_high_po w=1.41 l=28 ; 6.65 kOhm
xload_n VDDA cml_n VSSA sky130_fd_pr__res_high_po w=1.41 l=28 ; 6.65 kOhm

* OUTPUT COUPLING
xcs_p cml_p sb_in_p sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; 390 fF, about three times the inverter input
xcs_n cml_n sb_in_n sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; 390 fF, about three times the inverter input

* SELF-BIASED INVERTERS
* The feedback resistor holds each input at its own inverter's trip point, so the CML swing only has
* to clear that point. At ss, -40 C and 1.62 V the two regular thresholds add up to nearly VDDA, so an
* inverter of regular devices sits in deep weak inversion at its trip point and its output swings
* part of the rail on slow edges. The drivers then switch at instants set by their own offsets. The
* low-threshold PMOS keeps the inverter in moderate inversion there, and sb_out swings nearly rail to
* rail at every corner. The NMOS stays a regular device, whose matching is better for its area. With
* these ratios the trip point stays near mid-supply at every corner.
* EN low opens the feedback at the output end, where the transmission gate always sees a rail, and
* parks the input at VDDA. The CML drains fall when the tail turns on, which pushes the input from
* VDDA towards the trip point rather than away from it. The gate is wide because the PMOS carries the
* feedback current while the output is high and the NMOS while it is low.
xsb_pn sb_out_p sb_in_p VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 3 um2, a regular device for its matching
xsb_pp sb_out_p sb_in_p VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 12 um2 against the low-threshold mismatch
xrf_p sb_in_p fb_p VSSA sky130_fd_pr__res_high_po w=0.69 l=161 ; 77 kOhm, light load on sb_out
xfbn_p fb_p EN sb_out_p VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wide, see above
xfbp_p fb_p en_b sb_out_p VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; wide, long for low leakage when open
xpre_p sb_in_p EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, its leakage must not shift the input

xsb_nn sb_out_n sb_in_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; same as the p side
xsb_np sb_out_n sb_in_n VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; same as the p side
xrf_n sb_in_n fb_n VSSA sky130_fd_pr__res_high_po w=0.69 l=161 ; same as the p side
xfbn_n fb_n EN sb_out_n VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as the p side
xfbp_n fb_n en_b sb_out_n VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same as the p side
xpre_n sb_in_n EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; same as the p side

* OUTPUT DRIVERS
* A pin rises while the driver PMOS turns on as sb_out falls, so the PMOS offset over its overdrive at
* that moment sets the timing error of the rising edge. The low-threshold PMOS has more overdrive at
* ss than a regular one, and with a regular NMOS it trips near mid-supply at every corner, which
* keeps the pin duty cycle near 50%.
xdrv_pn outp sb_out_p VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; falling pin edge
xdrv_pp outp sb_out_p VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.5 nf=2 ad=0.812 as=1.624 pd=6.18 ps=12.36 ; 2.8 um2 against its offset, on while EN is low
xdrv_nn outn sb_out_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as the outp driver
xdrv_np outn sb_out_n VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.5 nf=2 ad=0.812 as=1.624 pd=6.18 ps=12.36 ; same as the outp driver

* CLOCK TAP
xclk_n clk outn VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small load on outn, drives a few logic inputs
xclk_p clk outn VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off while EN is low, 0.18 um for low leakage

.ends gamil_buf
