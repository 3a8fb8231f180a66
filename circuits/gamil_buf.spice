.subckt gamil_buf VDDA VSSA vbn vcml inp inn outp outn clk

* INPUT COUPLING
* The coupling capacitors are about 3.4 times the pair's effective gate load rather than ten times, because the
* vcml source has to charge them at enable. The pair still switches fully on half the nominal core swing.
xcc_p inp gate_p sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; 250 fF, 0.77 of the core swing reaches the gate
xcc_n inn gate_n sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; 250 fF, 0.77 of the core swing reaches the gate
xrbias_p vcml gate_p VSSA sky130_fd_pr__res_high_po w=0.69 l=30 ; 14.7 kOhm, 4.4 ns coupling time constant
xrbias_n vcml gate_n VSSA sky130_fd_pr__res_high_po w=0.69 l=30 ; 14.7 kOhm, 4.4 ns coupling time constant

* CML PAIR
xpair_p drain_p gate_p source VSSA sky130_fd_pr__nfet_01v8 w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 ; 7 um2 for 2 mV offset sigma, 7.5 uA/um as in the vcml replica
xpair_n drain_n gate_n source VSSA sky130_fd_pr__nfet_01v8 w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 ; 7 um2 for 2 mV offset sigma, 7.5 uA/um as in the vcml replica
xtail source vbn VSSA VSSA sky130_fd_pr__nfet_01v8 w=42 l=1 nf=21 ad=6.38 as=6.38 pd=50.38 ps=50.38 ; 21 fingers of the 2u/1u unit, 210 uA
xload_p VDDA drain_p VSSA sky130_fd_pr__res_high_po w=1.41 l=32 ; 7.6 kOhm, 1.6 V nominal drop so the low level clears the threshold at ff with low R
xload_n VDDA drain_n VSSA sky130_fd_pr__res_high_po w=1.41 l=32 ; 7.6 kOhm, 1.6 V nominal drop so the low level clears the threshold at ff with low R

* OUTPUT INVERTERS
* The CML output hangs from VDDA, so the threshold is pulled up with a strong PMOS. The PMOS is 0.18 um long
* because the 0.15 um device leaks about 60 nA/um at ff and 85 C.
xinv_pn outp drain_p VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.6 um2 keeps the edge skew sigma near 4 ps at tt
xinv_pp outp drain_p VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; threshold about 0.93 V below VDDA
xinv_nn outn drain_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as the outp inverter
xinv_np outn drain_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; same as the outp inverter

* CLOCK TAP
xclk_n clk outn VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small load on outn, drives a few logic inputs
xclk_p clk outn VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twice the NMOS for even edges

.ends gamil_buf
