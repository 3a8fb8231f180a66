# Design notes

Failures met during design, each with its cause and the fix. Figures name the run that gave them.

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
