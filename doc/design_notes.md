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

The oscillator is three cells, all typed out by `circuits/gamil_core.py`:

| cell | contents |
|---|---|
| gamil_core | the two integrator stages, the injection pair and its tail (drawn by `layout/gamil_core.tcl`) |
| gamil_inject | REF coupling, injection gate bias, TEST gating |
| gamil_trim | trim DACs, their LSB bias and precharge, the thermometer decode, the run buffer, the hold steering and the kicks |

### Hold and release

While `run` is low the core is held latched with IP high and QP high. Each DAC's output current is
steered into a dummy drain at VDDA, so the DAC nodes, vbn and the supply current stay close to their
running values, and a kick of about 3% of the stage tail (a vbn unit at 0.6 of its width) pulls oin
and oqn low. In that state the Q outputs already push the I stage over and the I outputs hold the Q
stage, so the first transition after release is the I stage falling and the core starts on its limit
cycle. `run` enters through a minimum inverter (about 6 fF). The tune-side steering gate (`go`) turns
on one stage before the dummy gate (`hold`) turns off, so the DAC nodes never lose their path. `run`
comes from the release cell.

### Trim DAC

Every current in the DAC is a multiple of one LSB unit, an NMOS of W=2 um and L=2 um on the gate line
vlsb. Each of the two DACs has:

| part | units | switched by |
|---|---|---|
| fixed part | 97 | always on |
| bits 0 to 2 | 1, 2, 4 | TRIM0 to TRIM2 |
| segments 1 to 7 | 8 each | thermometer decode of TRIM5 to TRIM3 |

Because the fixed part is made of the same unit, the fixed-to-LSB ratio, and with it the trim step as a
share of f, does not depend on the value of vlsb. The step then varies with corner only through the
slope of f against the tune current, which is steeper at ff than at ss.

vlsb comes from a bank of 106 diode-connected units fed by 24 vbn units through a PMOS mirror, about
2 uA a unit at typical. The feeders sit under an LVT cascode on vbn, and the injection tail is 40
separate vbn units (see the failures below). These two keep Itune over Ilevel close to its typical
value across process, which is most of what narrowed the spread.

The bank alone cannot settle the gate line before release. The line carries 426 units, and by hand a
unit's gate charge over its own current is about 8 ns, so even a bank as large as both DACs would slew
for more than 15 ns after vbn is up. While `run` is low, an LVT follower pulls vlsb up. Its gate is a
replica of the bank made of thirteen small diodes (W=0.5 um, L=0.5 um) on two vbn units, which settles
within a few ns, and the follower fades out near the final value. `go` opens its drain at release.
Scratch runs of the whole macro (schematic, code 32, no REF, so the release timer sets the release)
give vlsb against its final value:

| corner | bias-good after EN | at bias-good | bias-good + 5 ns | at release | release + 5 ns | release + 20 ns | follower peak |
|---|---|---|---|---|---|---|---|
| tt_25C_1v80 | 28.3 ns | -36.8 mV | -1.7 mV | +5.7 mV | +1.3 mV | +0.1 mV | 0.64 mA |
| ss_n40C_1v62 | 60.5 ns | +4.1 mV | +5.6 mV | +4.4 mV | +1.5 mV | -0.2 mV | 0.39 mA |
| ff_85C_1v98 | 19.5 ns | -52.2 mV | +2.1 mV | +9.6 mV | +1.3 mV | +0.1 mV | 0.84 mA |

With REF the release comes about 5 ns after bias-good, where vlsb is within 6 mV. The follower keeps
a few uA at the replica's value, so a long hold leaves vlsb up to 10 mV high, and the bank takes it
back with a time constant of about 4 ns after release, so the first cycles after release run with a
slightly high tune current.

### Frequency spread

f(32) is set by RL and the plates, by the MOS capacitance on the outputs, and by Itune over Ilevel
(Ilevel is half the injection tail). We split its spread into causes with scratch runs of the whole
macro at code 32 (schematic, free running, TEST high, one corner file or condition changed at a time
from typical, measured over ten periods after 150 ns):

| case | f(32), MHz | against typical | Itune/Ilevel against typical |
|---|---|---|---|
| typical | 212.9 | 1 | 1 (1.320) |
| R high / low | 188.7 / 245.9 | 0.887 / 1.155 | +0.7% / -0.9% |
| C high / low | 193.1 / 235.7 | 0.907 / 1.107 | +0.1% / 0.0% |
| MOS ss / ff | 207.9 / 223.4 | 0.977 / 1.049 | -0.9% / +0.9% |
| -40 C / 85 C | 218.6 / 205.5 | 1.027 / 0.965 | +1.2% / -1.4% |
| 1.62 V / 1.98 V | 207.5 / 216.7 | 0.975 / 1.018 | -0.8% / +0.5% |
| ss_n40C_1v62 (R and C high) | 164.5 | 0.773 | 0.0% |
| ff_85C_1v98 (R and C low) | 277.3 | 1.303 | -1.2% |
| ff, 85 C, 1.62 V, R and C low | 262.2 | 1.232 | -3.5% |
| ff, 85 C, 1.80 V, R and C high | 173.1 | 0.813 | +0.5% |
| ss, -40 C, 1.80 V, R and C low | 271.6 | 1.276 | -0.4% |
| ss, -40 C, 1.62 V, R and C typical | 204.5 | 0.961 | -0.7% |

The highest-to-lowest ratio over the three corners and the four crossings is now 1.69 (277.3 MHz at
ff_85C_1v98 against 164.5 MHz at ss_n40C_1v62), against 1.91 before. R and C alone still give 1.59, so
process, temperature and supply together now take 1.06. Most of the gain came from Itune over
Ilevel, which moved by -4.3% at ss and +4.7% at ff before and now moves by under 1%. The wide tail
device was the main cause (see the failures below). We kept the device and junction share of the
integrating capacitance as it was, because the MIM plates move by about 11% with the C corner, more
than that share moves with process, so shrinking it would widen the C part of the spread.

The `trim` bench (schematic) gives:

| corner | f(32), MHz | f(0) to f(63), MHz | down, up | largest step | first and last step | code nearest 200 MHz |
|---|---|---|---|---|---|---|
| tt_25C_1v80 | 212.35 | 153.1 to 270.7 | 27.9%, 27.5% | 0.892% | 0.813%, 0.885% | 25 (199.24 MHz) |
| ss_n40C_1v62 | 164.39 | 123.0 to 204.3 | 25.2%, 24.3% | 0.798% | 0.771%, 0.776% | 60 (200.44 MHz) |
| ff_85C_1v98 | 276.69 | 192.9 to 360.8 | 30.3%, 30.4% | 0.987% | 0.882%, 0.983% | 3 (200.44 MHz) |

At the crossings the scratch runs above give f(2) and f(61) of 193.2 and 329.3 MHz (ff, 85 C,
1.62 V), 218.6 MHz at code 61 (ff, 85 C, 1.80 V, R and C high, where f(32) is 173.1 MHz), 202.2
and 338.5 MHz (ss, -40 C, 1.80 V, R and C low), and 155.6 and 251.4 MHz (ss, -40 C, 1.62 V). Every
case has a code between 2 and 61 near 200 MHz except ss, -40 C, 1.80 V with R and C low. There code 2
is 2.2 MHz above 200 MHz, just over one step, so the ss-type corners need a wider range than the
ss slope of f gives with 97 fixed units. Lowering f by 1% (107 bank units) would bring code 2 there
to about 200.2 MHz and keep code 61 near 200 MHz at ss_n40C_1v62, but that was not run.

The lock range (`lock_range` bench, schematic) is 4.25% at tt_25C_1v80 (code 25, up 4.25%, down
4.75%). At ss_n40C_1v62 the bench stops before it measures: without REF the release timer lets the
core go about 100 ns after EN, and the free-running frequency is taken at the pins from 120 ns, where
the buffers miss an edge while they start (154.1 MHz at the pins against 164.7 MHz at the core in a
scratch run at code 32). The same bench read at the core outputs with code 60 (scratch configuration,
schematic) gives 5.25% on both sides.

### Failures

- **Large DAC units cannot settle at enable.** A first DAC with 4 um2 units (W=1 um, L=4 um) and the
  fixed part built from the same unit puts about 340 units, 8 to 9 pF, on the LSB gate line. Fed by the
  20 uA LSB bias, that line reached only 0.69 V of its 0.75 V 190 ns after EN in a scratch run of the
  whole macro at typical (schematic). A plain diode bank cannot fix this within the supply budget,
  because each unit's gate charge over its own current is about 8 ns, so the line slews for at least
  that long times the ratio of all units to bank units. Fixed by the precharge follower described
  above, with W=2 um, L=2 um units for a lower gate voltage and more follower headroom.
- **Precharge follower left vlsb high.** With the replica made of full LSB units, the replica itself
  slewed as slowly as the line, and vlsb was 19 mV short 5 ns after bias-good at typical. With small
  replica diodes and a follower half as wide as the replica diode, vlsb overshot its final value by
  11 mV at release (typical, scratch). The follower is now a quarter of the replica diode and the
  replica has thirteen diodes, which leaves the overshoot in the table above. Not fully fixed. A
  follower that fades out exactly at the bank's value needs a replica that tracks the bank over
  process, which small diodes do not.
- **Wide tail drifted against the vbn units.** The injection tail, one W=80 um device, carried 7.1%
  more per unit than a W=2 um vbn unit at typical, 16.9% more at ss_n40C_1v62 and 2.9% more at
  ff_85C_1v98, and drew 8 fingers of 10 um. As 40 fingers of 2 um the difference was still +2.2% at ss
  and -2.2% at ff in a DC deck, because the kit's corner shifts follow the drawn width. The tail is now
  40 separate W=2 um instances in the netlist, drawn as one 40-finger device.
- **Cascode on vbn cannot reach the tail's drain voltage.** The cascode on the feeders was meant to put
  their drains at the injection tail's 0.41 V. With its gate on vbn even a wide LVT device leaves them
  at 0.19 V at typical and 0.15 V at ss_n40C_1v62. A lower cascode bias is not available inside
  gamil_trim. Without the cascode the PMOS diode put the feeders at 0.26 V to 0.57 V across corners
  and the spread grew to 1.92, so the cascode stays.
- **Trim range and step pull against each other.** The slope of f against the tune current is about
  1.0 at ss_n40C_1v62 (steps flat at 0.80%) and about 1.26 at ff_85C_1v98 (steps growing from 0.76%
  to 0.99%). With the fixed-to-LSB ratio now the same at every corner, no fixed part meets both the
  25% up range at ss and the 1% step at ff. We chose 97 fixed units, which meets the step at every
  corner and leaves the up range at ss at 24.3%. A smaller tail for a higher Itune over Ilevel (34
  units) lowered the slope but widened the spread to 1.76 and cut the range at ss to 22.8%.
- **Core spread wider than planned.** The plan put f(32) between 0.82x and 1.28x of typical. The
  first cut gave 0.72x at ss_n40C_1v62 and 1.38x at ff_85C_1v98 in the `trim` bench, a ratio of 1.91
  over corners and crossings, and code 63 stopped at 184.6 MHz at ss. The causes and the fix are in
  the spread table above.
- **Fixed-to-LSB ratio moved with corner.** With a fixed part of vbn units and a 1 um by 1 um LSB, the
  ratio drifted +7.6% at ss and -4.3% at ff from drain-voltage differences in the L=1 um mirrors, and
  the largest step at ff_85C_1v98 was 1.01%. The fixed part is now made of LSB units.
- **Trim steps under mismatch.** With 1 um by 1 um units and binary upper bits, the `trim_major` bench
  (schematic, 30 mismatch samples at typical) gave worst steps of 0.50% to 1.55%, and 15 samples
  exceeded 1%. With 4 um2 units (W=2 um, L=2 um) and thermometer segments the same bench was stopped
  after 20 of its 30 samples for lack of time. Of those, 5 exceed 1% and the worst is 1.11% (at 31 to
  32), against nominal major steps of 0.875% to 0.892% in the `trim` bench at typical. The sigma of a
  major step is 0.054% to 0.094% of f(32), so three sigma is 0.16% to 0.28% against the 0.1% aimed
  for. Not fixed. The unit runs in moderate inversion. A W=1 um, L=4 um unit of the same area would
  run at about twice the overdrive and should roughly halve the spread (by hand, not run), at the cost
  of about 0.15 V more on vlsb, which the precharge follower and the DAC switches would have to give.
- **Cross pair sources too low at ss.** The first cut (ML W=10 um at 20 uA/um, RL 1.5 kOhm) put the
  ML sources at 0.29 V at ss_n40C_1v62, which left no room for the injection pair and its tail. ML
  was widened to W=60 um and RL lowered to 1.04 kOhm, which raised the sources to 0.50 V in the core's
  own bench. At ss the injection device and its tail then keep about 83 mV above Vdsat each, short of
  the 100 mV aimed for.
- **Narrow LSB units drifted against vbn.** LSB units of W=0.5 um moved by 12% against the W=2 um vbn
  units across corners, which moved the trim step with them. Feeding the LSB diodes straight from NMOS
  units settled at zero current, so the PMOS turn-round is needed.
- **Equal DAC switches starved the MSB.** Equal-width switches left the MSB units with 76 mV less
  drain voltage, and the 31 to 32 step fell to 0.16%. Switch widths now scale with the bit weight.
- **Transmission gate ate the reference.** A transmission gate between the coupling plates and the
  injection gate passed only 57% of REF, because of its on-resistance against the gate load. The
  switches now sit on the REF side of the plates, at the pin's DC level.
- **Core tails not up at bias-good.** In a scratch run of the whole macro before the release cell,
  vinj was at 0.85 V of its final 1.27 V when bias-good rose, so the held core was barely latched
  (9 mV between oip and oin). The release cell now waits for the reference edges or its timer.
- **Trim bench measured code 0 during start-up.** Without REF the release timer lets the core go about
  100 ns after EN at ss_n40C_1v62, inside the first measuring window, which raised f(0) and cut the
  down range by about 1%. The `trim` bench now holds code 0 until 200 ns.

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

- **Squelch on the wrong stage.** With no reference the slicer can clock itself from 2f that couples
  out of the core, so `ref_clk` is now gated by an amplitude squelch: two followers on an output pair
  hold the peak on a plate, a 6 kOhm drop sets a threshold of about 60 mV, and a comparator against a
  common-mode follower opens a NAND in front of the `ref_clk` driver. Taken from stage 4, the peak rose
  only about 55 mV at -40 dBm at typical, because a follower at a few uA tracks the peak only to within
  a few nVt, so the gate stayed shut. On the output stage (whole macro, schematic, scratch decks of
  400 ns) the detector clears its threshold by 118 to 161 mV at -40 dBm and stays 38 to 64 mV below
  it with no reference, at tt_25C_1v80, ss_n40C_1v62 and ff_85C_1v98. The comparator first had NMOS
  inputs, which sat dead with both inputs near 0.3 V, so it has PMOS inputs.
- **One stray `ref_clk` edge at enable.** With no reference the squelch opens for about 0.1 ns while the
  bias comes up (about 20 ns after EN in the same decks), which gives one `ref_clk` edge. The release
  flip-flops need two edges, so this edge cannot release the core, and the logic cannot finish a window
  on it. We left it.
- **Start-up figure read from the wrong node.** The `startup` bench first timed the bias settling from
  the vbn voltage, which sits within 5% of its final value long before the current it sets does,
  because the current goes as the square of the overdrive. The bench now mirrors vbn into a probe
  device (W=2 um, L=1 um, the core's tail unit) and times that current into a 5% band.
- **vbn lifted by the core starting.** In the `startup` bench at ss_n40C_1v62 (schematic) the probe
  current rose to 5.01% above its final value 58 ns after EN, so the row read 58.3 ns against 50 ns. The
  rise came while the core started and vinj and vcml were still climbing, well before the boost copies
  were released, and it lifted vbn by 3.4 mV with the vbn copy still connected. A MIM capacitor on vbn
  shares out the charge coupled into it. In copies of the `startup` deck at ss, 0.5 pF left a 4.05% rise
  and 1 pF a 2.85% rise, but 1 pF slowed the first charge to 47 ns and 3 pF to 70 ns. With 0.75 pF the
  `startup` bench gives 22.4 ns at typical, 44.4 ns at ss (peak 3.54% after the core starts) and 17.2 ns
  at ff.
- **Bias mismatch can stop the core from starting.** In the `iq_phase` bench (schematic, 30 mismatch
  samples at typical) one sample did not oscillate within the 450 ns run: its vbn was 0.753 V against
  0.813 V nominal and its vcml 1.03 V against 1.33 V, so the core and buffer tails ran far below their
  design current. The constant-gm loop has a mismatch-sensitive operating point through its resistor
  and the K ratio of its pair. Not fixed yet. The fix is larger devices in the loop and a start
  detector that checks the current, not only the voltage, before bias-good rises.

## Buffers

Each buffer is a CML pair whose outputs are AC-coupled (100 fF) into self-biased inverters, one per
side. A `res_high_po` feedback resistor (150 kOhm) from each inverter's output to its input holds the
input at that inverter's own trip point at every corner, so the CML swing only has to clear that
point. A second inverter drives the 50 fF pin, and `clk` is a third, small inverter on `outn`. The
CML input stage (250 fF coupling, W=14 um, L=0.5 um pair) is the same as in the first cut, so the
core sees the same load.

| state | self-biased inputs | pins IP, IN, QP, QN | osc_clk |
|---|---|---|---|
| EN high | trip point, CML swing around it | toggle | toggles |
| EN low | VDDA, feedback open | VDDA | VSSA |

Note that the pins now sit high in power-down, where the first cut held them low.

- **Inverter NMOS mismatch.** The falling-edge skew was 0.52 degree sigma with a W=1 um, L=0.15 um
  inverter NMOS. It is now W=2 um, L=0.3 um.
- **Power-down leakage.** The L=0.15 um inverter PMOS leaked about 57 nA/um at ff, 85 C, and the
  buffer drew 719 nA powered down. At L=0.18 um it draws 3 nA.
- **Threshold margin at ff.** The longer PMOS lowered the inverter threshold, and the margin at ff with
  low R fell to 155 mV. A wider PMOS (W=10 um), a longer NMOS and a larger load resistor restored it.
- **Coupling capacitor.** The coupling capacitor is 250 fF, about 3.4 times the pair's gate load rather
  than ten times, because vcml must charge it at enable. A larger one (400 fF) gave no better matching
  in the buffer's own 30-sample run.
- **Threshold margin lost at ss.** The `buffer` bench of the whole macro gives a margin of -1.6 mV at
  ss_n40C_1v62 (365 mV at typical, 243 mV at ff). The constant-gm bias holds the CML swing I R near
  constant, but the inverter threshold moves with the NMOS and PMOS thresholds and the supply, so at
  the slow, cold corner with a low supply one CML level no longer clears it. A CML pair at
  L=0.15 um gave 58 mV at ss and only 3 mV at ff, so that change was dropped. Not fixed yet. The fix
  is a swing set by a replica of the inverter threshold, or an AC-coupled, self-biased inverter after
  the CML stage.
- **Larger buffer loads (attempt 1 on the ss margin).** Loads of 10 kOhm (l=42 um) instead of 7.6 kOhm
  gave 413 mV at typical but -342 mV at ff_85C_1v98 in the `buffer` bench: the pair and the tail fell
  into triode and the swing collapsed to 0.46 V to 0.72 V. Dropped.
- **Lower vcml and a wider inverter PMOS (attempt 2 on the ss margin).** In the `buffer` bench at
  ss_n40C_1v62 the CML levels are 0.704 V and 1.516 V, so the high side is switched through and the
  low level is short: the on side carries about 110 uA, not 210 uA, because the constant-gm tail
  current falls at the cold corner with high-resistance poly while the loads rise. At ff_85C_1v98 the
  levels are 0.533 V and 1.301 V, so there the pair does not switch through. The inverter threshold
  sits at VDDA less the PMOS threshold at every corner (0.706 V at ss, 1.057 V at ff), so a wider
  PMOS moves it by only 10 mV at ss. A common source 25% lower (vcml replica resistor 18 kOhm and
  15 kOhm instead of 24 kOhm) lifted the high level at ff to 1.42 V and 1.49 V but left the low level
  at ss at 0.74 V, so the ss margin stays below zero. Dropped.
- **Larger buffer tail (attempt 3 on the ss margin).** With the 15 kOhm vcml resistor, a tail of 26
  and of 31 fingers instead of 21 brought the low level at ss to 0.575 V and 0.440 V (margin 266 mV
  with 31 fingers), but the high level at ff fell to 1.156 V and 0.851 V (margins 99 mV and -206 mV),
  because the larger current keeps the pair from switching through at ff. The ss corner wants more
  tail current and the ff corner less, which no fixed ratio to the constant-gm current gives. The
  threshold-crossing buffer was therefore dropped for the self-biased inverter below.
- **Self-biased inverter after the CML stage.** With the threshold-crossing buffer replaced, the
  `buffer` bench (schematic, no mismatch) gives a margin of 396 mV at tt_25C_1v80, 362 mV at
  ss_n40C_1v62 and 252 mV at ff_85C_1v98, and every output toggles at each corner. The margin is the
  swing at the self-biased inputs beyond the trip point of a replica inverter. Copies of the same
  deck (schematic) at the crossings give 312 mV at ss, 85 C, 1.62 V with R and C high, 347 mV at ff,
  -40 C, 1.98 V with R and C low, 221 mV at ff, 85 C, 1.62 V with R and C low, 389 mV at ss devices
  with R and C low, and 381 mV at ff devices with R and C high. The bias resistor made 7% longer
  stands in for a 3-sigma bias sample. It lowers the CML tail current from 204 uA to 185 uA at
  typical and gives about 9% less current, with margins of 380 mV at typical and
  the margin figure at ss_n40C_1v62 was not recorded. At ff_85C_1v98 a 5% longer resistor raised the margin to 300 mV, because
  the pair switches through further.
- **Trip point below mid-supply.** At the trip point both inverter devices are near weak inversion,
  so the trip point (0.745 V at typical, 0.626 V at ss, 0.874 V at ff) barely follows the width ratio.
  A PMOS twelve times the NMOS instead of four raised it by only 37 mV at typical. Because no DC current flows in the feedback
  resistor, the input's mean equals the output's mean, and with the output near 50% duty the input
  settles about 55 mV above the trip point once the core runs. That costs the same amount of margin
  on the low side, which we accept.
- **Droop against settling.** The feedback resistor carries about 7 uA in each half period, so its
  time constant with the input node (about 20 ns) trades the droop within a half period against the
  settling after enable. In copies of the `buffer` deck (schematic) the inputs reach the trip point
  13 ns after EN at typical, but the CML tail turning on then pulls them 145 mV below it, and they
  are back at the trip point 30 ns after EN at typical and 45 ns after EN at ss, 85 C, 1.62 V with R
  and C high, a few ns before the core starts. Once the core runs, the mean moves up by the 55 mV
  described above with a time constant of about 15 ns. A smaller resistor would settle faster but
  droop more, and we have not tried one yet.

## Benches

- **Signed I/Q error held to a maximum.** The `iq_phase` bench printed the signed error, so a sample
  whose Q output lagged by less than 90 degrees met the 1 degree row however far off it was. In the
  full schematic run at typical, 15 of the 29 samples that oscillated were negative, down to -2.88
  degrees. The bench now prints the magnitude as `error_deg` and the signed value as
  `signed_error_deg`, and the measurement tests hold both signs.
