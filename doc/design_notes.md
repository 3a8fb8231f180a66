# Design notes

Failures met during design, each with its cause and the fix. Unless a note names a bench of this
tree, its figures come from schematic runs of the block alone during its design, with ideal stand-ins
for the bias, and those development decks are not kept in the tree.

## Self-test logic

- **Co-simulated counter read extra clock edges.** The first co-simulation of the self-test logic
  (`d_cosim` with Icarus, ideal 400 MHz and 200 MHz pulses) counted 559 oscillator cycles in a window
  that should hold 512, and LOCK rose one window late. The analog-to-digital bridges had a gap between
  their low and high thresholds (0.6 V and 1.2 V), and the unknown state in that gap reached Icarus as
  extra clock edges. Both thresholds now sit at mid-supply in every bench, and the same run counts 512.
- **Window count of 511 or 513 on a locked core.** When the window's edges land at the phase of the
  gate synchroniser's sampling edge, jitter decides each capture on its own, and LOCK drops although
  the ratio is exactly 2:1. The Icarus testbench `tests/rtl/window_phase_tb.sv` shows it with locked,
  jittered clocks (15 ps peak per edge) over 32 relative phases and 8 enable instants: a capture on the
  rising edge alone failed 1 of the 256 runs, and on the falling edge alone 13. The logic now samples
  osc_div a quarter period after a gate transition and captures the gate on the edge that lies at
  least a quarter period away. All 256 runs count exactly 512.

## Core

- **Cross pair sources too low at ss.** The first cut (ML W=10 um at 20 uA/um, RL 1.5 kOhm) put the
  ML sources at 0.29 V at ss_n40C_1v62, which left no room for the injection pair and its tail. ML
  was widened to W=60 um and RL lowered to 1.04 kOhm, which raised the sources to 0.50 V in the core's
  own bench. At ss the injection device and its tail then keep about 83 mV above Vdsat each, short of
  the 100 mV aimed for.
- **Narrow LSB units drifted against vbn.** LSB units of W=0.5 um moved by 12% against the W=2 um vbn
  units across corners, which moved the trim step with them. A local LSB bias (two vbn units turned
  round by a PMOS mirror into nine diode-connected LSB units) now feeds LSB units of 1 um. Feeding the
  LSB diodes straight from NMOS units settled at zero current, so the PMOS turn-round is needed.
- **Equal DAC switches starved the MSB.** Equal-width switches left the MSB units with 76 mV less
  drain voltage, and the 31 to 32 step fell to 0.16%. Switch widths now scale with the bit weight.
- **Transmission gate ate the reference.** A transmission gate between the coupling plates and the
  injection gate passed only 57% of REF, because of its on-resistance against the gate load. The
  switches now sit on the REF side of the plates, at the pin's DC level.
- **Fixed-to-LSB ratio moves with corner.** It drifts +7.6% at ss and -4.3% at ff, from drain-voltage
  differences in the L=1 um mirrors, and moves the trim step with it. Not fixed yet.

## Bias and reference slicer

- **Beta multiplier stuck at low current.** The first start-up kick fed gate_n, where M1 absorbed it.
  The kick now pulls gate_p to VSSA and is cleared by gate_n once the loop runs.
- **Slow, overshooting start (about 50 ns).** The mirror gates loaded gate_p. Every PMOS mirror now hangs
  on a separate bias_p line.
- **vbn too slow to charge.** About 2.2 pF of tail gates cannot be charged by 30 uA in time, and no
  follower fits at ss_n40C_1v62. Eight-times copies of vbn, vinj and vcml run from enable until the
  outputs are close, then drop out. Their release first stepped the outputs by 10 to 45%, from copy
  drains kicking bias_p, a sink coupling through its gate, switch skew and charge injection. The boost
  gate line is now isolated at release, the vbn copy has its own node and the switches are driven from
  matched buffers. A sub-nanosecond spike on vinj and vcml at release remains.
- **Release logic chattered.** A done latch and a minimum boost time (about 30 ns at tt) fixed it.
- **Power-down drew 0.69 uA.** pfet_01v8 at L=0.15 um leaks about 52 nA/um at ff, 85 C and 1.98 V.
  Logic PMOS in the bias use L=0.5 um, and in the slicer L=0.25 um.
- **Slicer dead at ss.** At ss_n40C_1v62 the NMOS and PMOS thresholds add up to more than VDDA, so a
  self-biased inverter has no gain at its threshold. A fifth gain stage gives a larger swing into the
  slicer. Its duty cycle sat at 62% until the feedback switch moved to the low-swing side of the
  feedback resistor.

## Buffers

- **Inverter NMOS mismatch.** The falling-edge skew was 0.52 degree sigma with a W=1 um, L=0.15 um
  inverter NMOS. It is now W=2 um, L=0.3 um.
- **Power-down leakage.** The L=0.15 um inverter PMOS leaked about 57 nA/um at ff, 85 C, and the
  buffer drew 719 nA powered down. At L=0.18 um it draws 3 nA.
- **Threshold margin at ff.** The longer PMOS lowered the inverter threshold, and the margin at ff with
  low R fell to 155 mV. A wider PMOS (W=10 um), a longer NMOS and a larger load resistor restored it.
- **Coupling capacitor.** The coupling capacitor is 250 fF, about 3.4 times the pair's gate load rather
  than ten times, because vcml must charge it at enable. A larger one (400 fF) gave no better matching
  in the buffer's own 30-sample run.
