.subckt gamil_refslicer VDDA VSSA vbn REF ref_clk

* INPUT BIAS
* cm_ref sits about 0.3 V below VDDA and biases every CML input through its own resistor
XRREF VDDA cm_ref VSSA sky130_fd_pr__res_high_po w=1 l=91.1 ; 30 kOhm at 10 uA
XNREF1 cm_ref vbn VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one vbn unit
XCREF cm_ref VSSA sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF

* INPUT COUPLING
* REF sees about 17 fF (this capacitor in series with the gate). The other input is held
* at AC ground by XCDEC.
XCIN REF in1p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 0.1 pF, 86% of the pin voltage reaches the gate
XRB1P cm_ref in1p VSSA sky130_fd_pr__res_high_po w=0.35 l=29.1 ; 30 kOhm, 3.5 ns with XCIN
XRB1N cm_ref in1n VSSA sky130_fd_pr__res_high_po w=0.35 l=29.1
XCDEC in1n VSSA sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 0.1 pF, AC ground, 3 ns with XRB1N

* GAIN STAGE 1
XL1P VDDA out1n VSSA sky130_fd_pr__res_high_po w=1 l=29.6 ; 10 kOhm, 0.6 V full swing
XL1N VDDA out1p VSSA sky130_fd_pr__res_high_po w=1 l=29.6
XP1P out1n in1p tail1 VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; short for 400 MHz, gain about 3.3 per stage
XP1N out1p in1n tail1 VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XT1 tail1 vbn VSSA VSSA sky130_fd_pr__nfet_01v8 W=12 L=1 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 ; 60 uA

* GAIN STAGE 2
XC2P out1p in2p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 0.1 pF, 85% passes, 3.5 ns with XRB2P
XC2N out1n in2n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRB2P cm_ref in2p VSSA sky130_fd_pr__res_high_po w=0.35 l=29.1
XRB2N cm_ref in2n VSSA sky130_fd_pr__res_high_po w=0.35 l=29.1
XL2P VDDA out2n VSSA sky130_fd_pr__res_high_po w=1 l=29.6
XL2N VDDA out2p VSSA sky130_fd_pr__res_high_po w=1 l=29.6
XP2P out2n in2p tail2 VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XP2N out2p in2n tail2 VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XT2 tail2 vbn VSSA VSSA sky130_fd_pr__nfet_01v8 W=12 L=1 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32

* GAIN STAGE 3
XC3P out2p in3p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC3N out2n in3n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRB3P cm_ref in3p VSSA sky130_fd_pr__res_high_po w=0.35 l=29.1
XRB3N cm_ref in3n VSSA sky130_fd_pr__res_high_po w=0.35 l=29.1
XL3P VDDA out3n VSSA sky130_fd_pr__res_high_po w=1 l=29.6
XL3N VDDA out3p VSSA sky130_fd_pr__res_high_po w=1 l=29.6
XP3P out3n in3p tail3 VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XP3N out3p in3n tail3 VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XT3 tail3 vbn VSSA VSSA sky130_fd_pr__nfet_01v8 W=12 L=1 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32

* GAIN STAGE 4
XC4P out3p in4p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC4N out3n in4n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRB4P cm_ref in4p VSSA sky130_fd_pr__res_high_po w=0.35 l=29.1
XRB4N cm_ref in4n VSSA sky130_fd_pr__res_high_po w=0.35 l=29.1
XL4P VDDA out4n VSSA sky130_fd_pr__res_high_po w=1 l=29.6
XL4N VDDA out4p VSSA sky130_fd_pr__res_high_po w=1 l=29.6
XP4P out4n in4p tail4 VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XP4N out4p in4n tail4 VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XT4 tail4 vbn VSSA VSSA sky130_fd_pr__nfet_01v8 W=12 L=1 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32

* OUTPUT STAGE
XC5P out4p in5p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC5N out4n in5n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRB5P cm_ref in5p VSSA sky130_fd_pr__res_high_po w=0.35 l=29.1
XRB5N cm_ref in5n VSSA sky130_fd_pr__res_high_po w=0.35 l=29.1
XL5P VDDA out5n VSSA sky130_fd_pr__res_high_po w=1 l=41.8 ; 14 kOhm, 1 V swing at ss to switch the slicer fully
XL5N VDDA out5p VSSA sky130_fd_pr__res_high_po w=1 l=41.8
XP5P out5n in5p tail5 VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XP5N out5p in5n tail5 VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XT5 tail5 vbn VSSA VSSA sky130_fd_pr__nfet_01v8 W=20 L=1 nf=10 ad=2.9 as=3.48 pd=23.16 ps=27.74 ; 100 uA
XC5DUM out5n VSSA sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 ; about the load the slicer puts on out5p

* BIAS DETECT
* slice_off is high while vbn is off. The long pull-up costs about 1 uA when running.
XDETN slice_off vbn VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one vbn unit
XDETP slice_off VSSA VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; far weaker than XDETN at every corner
XDIN slice_on slice_off VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIP slice_on slice_off VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SLICER
* A self-biased inverter slices the AC-coupled output stage at its own threshold, which
* keeps the duty cycle near 50%. Powered down, its input is pulled to VSSA and the supply
* and feedback paths are cut, so every inverter input sits at a rail.
XCS out5p slice_in sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 0.1 pF, far above the slicer gate
XRF slice_out feedback VSSA sky130_fd_pr__res_high_po w=0.35 l=99 ; 100 kOhm
XFSW feedback slice_on slice_in VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; on the quiet side of XRF
* About 1 uA out of slice_in puts the slicer a few tens of mV off its threshold, so with
* no reference slice_out rests at a rail instead of at mid-rail.
XSOFF slice_in vbn VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; a tenth of a vbn unit
XSPD slice_in slice_off VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; parks slice_in at VSSA
XSN slice_out slice_in slice_foot VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, limits the standing current
XSP slice_out slice_in slice_head VDDA sky130_fd_pr__pfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSNF slice_foot slice_on VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice XSN, so the cut barely shifts the threshold
XSPH slice_head slice_off VDDA VDDA sky130_fd_pr__pfet_01v8 W=6 L=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; twice XSP

* SQUELCH
* ref_clk is gated off unless the output stage swings more than about 60 mV beyond its common mode, because
* with no reference the gain chain can clock itself from 2f that couples out of the core. The peak
* followers share one unit sink, so each runs at the density of the common-mode follower, and XROFF
* drops the peak by the threshold. The hold plate droops about 60 mV between peaks.
XRCMP out5p common5 VSSA sky130_fd_pr__res_high_po w=0.35 l=99 ; 100 kOhm, light against the 14 kOhm loads
XRCMN out5n common5 VSSA sky130_fd_pr__res_high_po w=0.35 l=99
XFPP VDDA out5p peak VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; peak follower
XFPN VDDA out5n peak VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; peak follower
XROFF peak peak_low VSSA sky130_fd_pr__res_high_po w=1 l=17.8 ; 6 kOhm, 60 mV at one vbn unit
XSKP peak_low vbn VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one vbn unit
XCPK peak VSSA sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF hold, ahead of XROFF so the followers charge it directly
XFCM VDDA common5 base VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two peak followers' density at idle
XFCM2 VDDA common5 base VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSKB base vbn VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one vbn unit

* squelch comparator, open when peak_low rises above base
* PMOS inputs, because the followers put both inputs near 0.3 V.
XCBN comparator_bias vbn VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one vbn unit
XCBP comparator_bias comparator_bias VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; PMOS unit, 10 uA
XCBU comparator_bias slice_on VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parks the PMOS bias at VDDA with the bias off
XCMT compare_tail comparator_bias VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA tail
XCMA compare_a peak_low compare_tail VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 um2, offset well under the threshold
XCMB compare_b base compare_tail VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCLA compare_a compare_a VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLB compare_b compare_a VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCPD compare_b slice_off VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the gate shut with the bias off
XOBN open_b compare_b VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, the comparator edge is slow
XOBP open_b compare_b VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XOPN open open_b VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOPP open open_b VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT GATES
* The NAND matches the slicer inverter's drive, so it switches near the slicer threshold.
XI1N drive_b slice_out gate_mid VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two in series act as one of W=1
XI1S gate_mid open VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI1P drive_b slice_out VDDA VDDA sky130_fd_pr__pfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XI1Q drive_b open VDDA VDDA sky130_fd_pr__pfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XI2N ref_clk drive_b VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives about 10 fF of logic input
XI2P ref_clk drive_b VDDA VDDA sky130_fd_pr__pfet_01v8 W=6 L=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends gamil_refslicer
