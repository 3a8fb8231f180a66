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
| gamil_core | the two integrator stages, the injection pair and its tail (to be drawn) |
| gamil_inject | REF coupling, injection gate bias, TEST gating |
| gamil_trim | trim DACs, their LSB bias, the thermometer decode, the run buffer, the hold steering and the kicks |

### Hold and release

While `run` is low the core is held latched with IP high and QP high. Each DAC's output current is
steered into a dummy drain at VDDA, so the DAC nodes, vbn and the supply current stay close to their
running values, and a kick of about 3% of the stage tail (a vbn unit at 0.6 of its width) pulls oin
and oqn low. In that state the Q outputs already push the I stage over and the I outputs hold the Q
stage, so the first transition after release is the I stage falling and the core starts on its limit
cycle. `run` enters through a minimum inverter (about 6 fF). The tune-side steering gate (`go`) turns
on one stage before the dummy gate (`hold`) turns off, so the DAC nodes never lose their path. In
this tree `run` is tied to bias-good until the release flip-flops are in place.

### Frequency spread

We split the spread of f(32) into its causes with scratch decks of the whole macro before the cells
were split (schematic, free running, TEST high, one corner file changed at a time from typical):

| case | f(32), MHz | against typical |
|---|---|---|
| typical | 204.8 | 1 |
| R high / low | 181.2 / 237.5 | 0.885 / 1.159 |
| C high / low | 186.0 / 226.4 | 0.908 / 1.106 |
| MOS ss / ff | 189.8 / 224.8 | 0.927 / 1.098 |
| -40 C / 85 C | 205.3 / 200.1 | 1.003 / 0.977 |
| 1.62 V / 1.98 V | 201.3 / 207.7 | 0.983 / 1.014 |
| ss_n40C_1v62 (R and C high) | 147.2 | 0.719 |
| ff_85C_1v98 (R and C low) | 281.8 | 1.376 |
| ff, 85 C, 1.62 V, R and C low | 272.6 | 1.331 |
| ff, 85 C, 1.98 V, R and C high | 179.5 | 0.877 |
| ss, -40 C, 1.62 V, R and C low | 239.0 | 1.167 |

The highest-to-lowest ratio is 1.91. R and C alone give 1.60, so process, temperature and supply
together must stay within 1.13 to meet 1.80. About half of the MOS share is the trim current ratio
itself: in the same decks Itune over the injection tail current is 0.655 at typical, 4.3% lower
with ss devices and 4.7% higher with ff devices, 2.2% lower at -40 C and 0.7% higher at 85 C. The
fixed part of the DAC and the injection tail are both vbn units, but at different drain voltages,
and the LSB part comes through its own mirror.

Note that with the corner pairing of the sign-off (ss cold, ff hot) the resistor's temperature
coefficient of +0.05%/K narrows the spread, because it lowers f at the fast, hot corner and raises it
at the slow, cold one. Cancelling it keeps a trimmed part on frequency over temperature but widens
the corner ratio by about 6%, which the MOS share then has to give back.

### Failures

- **Large DAC units cannot settle at enable.** A first DAC with 4 um2 units (W=1 um, L=4 um) and the
  fixed part built from the same unit puts about 340 units, 8 to 9 pF, on the LSB gate line. Fed by the
  20 uA LSB bias, that line reached only 0.69 V of its 0.75 V 190 ns after EN in a scratch run of the
  whole macro at typical (schematic), against 20 ns for every RC on the enable path. Charging it within
  20 ns takes several hundred uA, and a plain diode bank settles with C over gm of the diodes, about
  50 ns with nine diodes. That DAC was dropped. The landed DAC keeps the 1 um by 1 um LSB unit and the
  vbn-unit fixed part, with thermometer upper bits. The fix is a DAC whose step accuracy does not hang
  on the gate line, for example vbn units split by large matched cascode dividers, whose common gate
  can be driven hard because its value does not set the current.
- **LSB line slow already with 1 um units.** In the same scratch run with 1 um units, vlsb is at
  0.49 V of its final 0.72 V when bias-good rises (27.5 ns after EN) and settles about 45 ns after EN,
  so the first cycles after release run with a short trim current. Not fixed yet.
- **Core tails not up at bias-good.** In the same run vinj, the injection gate bias, is at 0.85 V of
  its final 1.27 V when bias-good rises, so the ML tails carry a fraction of their current and the
  held core is barely latched (9 mV between oip and oin) when `run` follows bias-good. The release
  must wait for vinj, through bias-good or the release timer. Not fixed yet.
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

- **Core spread wider than planned.** The plan put f(32) between 0.82x and 1.28x of typical across
  corners. The whole macro in the `trim` bench gives 147.1 MHz at ss_n40C_1v62 and 281.3 MHz at
  ff_85C_1v98 against 204.3 MHz at typical, 0.72x to 1.38x. The plan counted RL and the MIM plates
  only. The whole macro adds the gate and junction capacitance of the cross pairs and the buffer
  inputs, which moves with process. The split between the causes is in the table above. Code
  63 stops at 184.6 MHz at ss, so the macro cannot reach 200 MHz there and the `system` bench does not
  lock at that corner. Not fixed yet. The fix is to shrink the parasitic share of the integrating
  capacitance (cross pairs at a higher current density, larger plates) and to widen the trim range.
- **Trim step above 1% at ff.** At ff_85C_1v98 the largest step of the `trim` bench is 1.02%, from the
  drift of the fixed-to-LSB ratio described above. With the held core and thermometer segments the
  `trim` bench (schematic) gives:

  | corner | f(32), MHz | f(0) to f(63), MHz | largest step | first and last step |
  |---|---|---|---|---|
  | tt_25C_1v80 | 204.8 | 146.7 to 263.2 | 0.928% | 0.767%, 0.927% |
  | ss_n40C_1v62 | 146.8 | 108.8 to 184.1 | 0.829% | 0.698%, 0.821% |
  | ff_85C_1v98 | 282.5 | 196.5 to 370.0 | 1.010% | 0.808%, 1.008% |

  The steps grow along the code, so the first-to-last ratio is 1.21 against the 1.08 budget, and the
  last steps at ff still miss 1%. The fixed part is still vbn units. Not fixed yet.
- **Trim steps under mismatch.** The `trim_major` bench (schematic, 30 mismatch samples at typical)
  gives worst steps from 0.50% to 1.55% at the 15 to 16, 31 to 32 and 47 to 48 transitions, against
  a nominal 0.94%, and 15 samples exceed 1%. The worst step spreads by about 0.24% of f(32) (one
  sigma), a quarter of an LSB. The LSB units are 1 um by 1 um, and the binary upper bits switched up
  to 63 units at once. The upper three bits are now seven thermometer segments of eight units
  (static CMOS decode in gamil_trim), so a major transition (7 to 8, 15 to 16 and so on) switches 15
  units. The units are still 1 um by 1 um, for the settling reason above. Not fixed yet.

## Bias and reference slicer

The bias is a constant-gm loop (a beta multiplier with K = 4 on a `res_high_po` resistor) that
runs at 160 uA a branch. Its NMOS gate line feeds two PMOS lines. `vbn_line` (L=1 um units) feeds
the vbn diodes, six of the core's W=2 um, L=1 um tail units at 60 uA. `bias_p` (L=0.5 um units of
10 uA) feeds the vinj and vcml replicas and the current sense of bias-good. Copies of the three
outputs (24, 32 and 12 PMOS units, against 6, 3 and 6 in the outputs) charge the loads from EN
until each output is close, and a done latch then drops them out.

| output | set by | use |
|---|---|---|
| vbn | six tail units, 60 uA at tt | core, DAC, buffer and slicer tails |
| vinj | three PMOS units into the ML replica, 30 uA | injection gate bias |
| vcml | six PMOS units into the CML replica, 60 uA | CML common source |
| bgood | done latch and a vbn unit above 80% of final | release cell |

Bias-good rises only when the done latch is set, which needs the minimum boost time and both
output senses, and when a vbn unit carries 80% of its final current. The `startup` bench prints
the worst error of vbn, vinj and vcml against their final values at the instant `run` rises
(`release_bias_error_pct`, at most 5%), after the EN edge and after a 5 ns EN pulse.

| corner | settle_ns | release after EN, ns | bias error at release | vbn unit, uA |
|---|---|---|---|---|
| tt_25C_1v80 | 32.1 | 40.1 | 2.74% | 11.07 |
| ss_n40C_1v62 | 44.3 | 63.6 | 0.90% | 6.35 |
| ff_85C_1v98 | 28.5 | 32.1 | 3.30% | 18.08 |

The first three columns come from the `startup` bench (schematic, no mismatch), the last from the
bias alone in a scratch deck.

### Matching

The current of every vbn unit follows the loop through three mirrors, so each device that sets a
current gets the area for a total sigma of 3% or less with the kit's coefficients (3.36 mV um for
nfet_01v8, 5.86 mV um for pfet_01v8). The table gives each group's share of the vbn unit current
sigma, from its vbn shift for a 1 mV gate offset in a scratch deck of the bias alone at tt, times
its threshold sigma.

| group | share of the vbn unit current sigma |
|---|---|
| loop NMOS (XM1, XM2A to XM2D) | 1.44% |
| loop PMOS (XM3, XM4) | 1.63% |
| vbn line NMOS (XBNV1 to XBNV8) | 0.76% |
| vbn line PMOS (XBPV, XPN) | 1.06% |
| vbn diodes (XDN1 to XDN6) | 0.90% |
| total | 2.69% |

A scratch run of the bias alone at tt with 30 mismatch samples (seeds 1 to 30, schematic) gives a
sigma of 2.9% for the mean current of sixteen tail units on vbn (so the probes' own mismatch adds
only about 0.5%), 3.1 mV on vbn, 21 mV (1.7%) on vinj and 18 mV (1.5%) on vcml. The same run on the
first cut with 10 samples gave 14.9% on a single unit. The vinj and vcml branch currents hold an
estimated 3.0% and 2.5% sigma against `bias_p`, from the same coefficients and a gm/Id of 9.5 /V.

The boost copies, their latch and the timer stay. A plain mirror tree has to charge about 3 pF on
vbn and 4.5 pF on vinj within the 50 ns at ss, where the unit current is 0.6 times typical. That
takes about 160 uA and 270 uA of standing current at ss, roughly 0.7 mA more at typical than the
copies cost, and the 3 mA budget has 0.25 mA left after the loop below. This is an estimate, and a
plain tree was not simulated. Because they stay, the `startup` bench also runs under 30 mismatch samples at
ss_n40C_1v62 and ff_85C_1v98 (row `startup_mismatch`). The full 30 samples have not been run yet.
`signoff sim` with samples 1 to 4 at ss gives settle_ns of 42.9 to 46.1 ns, release 61.1 to
103.6 ns after EN and at most 1.82% bias error at release. Scratch copies of the EN edge and pulse
part of the deck (no supply ramp) with seeds 1 to 4 at ff gave 26.4 to 26.8 ns, before the last
change to the vinj sense.

The larger loop raises the `supply` bench to 2.745 mA at typical (schematic), against 3 mA.

### Failures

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
  samples at typical) one sample of the first cut did not oscillate within the 450 ns run: its vbn was
  0.753 V against 0.813 V nominal and its vcml 1.03 V against 1.33 V. The loop then had 2 um2
  devices, and its PMOS pair's mismatch reaches the current about 2.3 times, which gave about 15%
  current sigma. The matching section above has the fix. The `iq_phase` bench was not rerun.
- **Bias-good before the injection bias was up.** Bias-good first followed the vbn current alone. In
  a scratch copy of the `startup` deck at typical (schematic), vinj was 31% below final and the
  trim LSB line 31% below when bias-good rose 27.8 ns after EN, and vinj reached 5% of final only
  62 ns after EN, because about 4.5 pF of injection gates and plates sit behind the 2 kOhm gate
  resistors. Bias-good now also waits for the done latch. With the 8x vinj copy that put the release
  129 ns after EN at ss, so the vinj copy was repeated to 16x on the same nodes, which keeps its
  target, and the copy gate switch was widened to 1.68 um so the larger gate line still follows
  `bias_p`. A copy scaled to 24x with wider resistors converged 5% above the main replica and
  slowed `bias_p`, and was dropped.
- **vbn slow after a short EN pulse at ss.** With bias-good on the done latch the `startup` bench
  gave 52.0 ns after the 5 ns EN pulse at ss_n40C_1v62. The vbn copy switch (NMOS, gate at VDDA)
  is nearly off with vbn near 0.78 V at -40 C and 1.62 V, so the last part of vbn follows the main
  branch alone. A switch twice as wide settled in 43 ns but kicked vbn by 4.7% of the unit current
  at drop-out, against 1.8%, and was dropped. Six vbn units instead of three halve the main branch
  time constant (44.7 ns in a scratch copy of the deck).
- **vcml kicked at drop-out.** When the copies drop out vcml jumps by about 0.16 V for a few ns and
  then sits 2 to 4% above its running value until the buffers start, which pulls it 5 to 6% low
  for about 40 ns. At ff_85C_1v98 the release after the EN pulse came 3.6 ns after bias-good with
  vcml 4.96% high. A half-size charge dummy on the copy switch (10 um instead of 3 um) and a weaker
  foot lift left the jump unchanged. The vcml replica now carries six PMOS units instead of 1.5,
  with four 24 kOhm resistors trimmed to keep vcml where the buffers expect it (1.202 V at tt
  against 1.189 V before), which gives 3.30% at ff in the `startup` bench. The dip when the buffers
  start remains.
- **Bias-good hung on a mismatch sample.** With bias-good on the done latch, sample 2 of the
  `startup` bench at ss_n40C_1v62 (`signoff sim` with 4 samples, schematic) never released the core.
  Its vinj sense node sat at 0.66 V, half on, because the sense PMOS (6.5 uA) against the 10 uA sense
  device left little margin at ss, where the nominal sense node only fell to 0.45 V. The sense PMOS
  now carries 4.3 uA. In scratch copies of the deck at ss the same seed releases the core 68.5 ns
  after EN and the nominal case 63.6 ns after EN.
- **First matching attempt too slow.** A loop at 40 uA a branch on L=2 um devices (32 um2 NMOS,
  128 um2 PMOS) gave 3.2% current sigma but started slowly at ss: the kick held gate_p low for
  about 20 ns, the probe current overshot to 93% above final and settled 76 ns after EN. Speed
  goes as current over gate area, so the loop now runs at 160 uA on L=1 um devices. That costs
  about 0.55 mA of standing current at typical (the bias alone draws 0.68 mA against 0.13 mA).
- **Power-down current read backwards.** The `powerdown` bench read 0.197 uA at typical and 0.015 uA
  at ff, 85 C, and after the buffer change 0.010 uA at typical and 0.0095 uA at ss, -40 C, where
  leakage is far lower. Starting from a supply ramp, floating nodes in the slicer and the DAC (for
  example the slicer tails and the DAC nodes near 1.4 V) were still drifting by about 12 mV/us after
  3 us, and their charging current set the reading. The bench now holds the supply at VDD from time
  zero, so the transient starts from the powered-down operating point, and it prints the mean
  current in the second and third microsecond and their difference (`idd_drift_ua`, row
  `powerdown_settled`, within 0.1 uA).

  | corner | idd_ua | idd_drift_ua |
  |---|---|---|
  | tt_25C_1v80 | 0.00091 | 0.00017 |
  | ss_n40C_1v62 | 0.00075 | 0.00001 |
  | ff_85C_1v98 | 0.0139 | 0.00008 |

  The readings of about 1 nA at tt and ss are ngspice's gmin conductances, not leakage.

### Release

`gamil_release` holds the core until bias-good has passed two flip-flops clocked by `ref_clk`, or
until a timer runs out when no reference comes. The flip-flops and the timer are cleared
asynchronously by EN low or bias-good low, so a short EN pulse or a power-up with EN high starts
from a held core. The input of `xedge` picks the `ref_clk` edge.

| state | run | core |
|---|---|---|
| EN low or bgood low | low | held latched, DAC current in the dummy drain |
| bgood high, two `ref_clk` edges | high | released on the second edge |
| bgood high, no `ref_clk` | high about 30 ns after bgood | released by the timer |

The `startup` bench (schematic, no mismatch) prints:

| figure | tt_25C_1v80 | ss_n40C_1v62 | ff_85C_1v98 | row |
|---|---|---|---|---|
| release after EN, ns | 40.1 | 63.6 | 32.1 | |
| bgood to run, ns | 5.54 | 5.85 | 5.08 | |
| run rise 10-90%, ps | 68.1 | 84.8 | 75.3 | `release_edge`, at most 100 |
| release to first core transition, ns | 1.82 | 2.40 | 1.35 | |
| release after the 5 ns EN pulse, ns | 40.0 | 61.0 | 32.0 | |
| flip-flops and timer at the pulse end, % of VDDA | 0.030 | 0.030 | 0.031 | `release_clear`, at most 10 |
| run on the 1 us ramp before bgood, % of VDDA | 0.0007 | 0.0005 | 0.0007 | `release_held_on_ramp`, at most 10 |
| bgood to run with no reference (timer), ns | 31.2 | 40.2 | 24.7 | `release_timer`, 20 to 50 |

On the ramp, run is judged once the supply passes 75% of its final value. Below about 60% at ss no
gate switches and every node sits at a leakage divider, and run read up to 29% of the supply there.

- **Core start read from the held state.** The held core sits latched with IP high, so the bench's
  first rise of the differential output through half swing came before release. The bench now
  times the first fall after `run` rises.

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

## Layout

The core and its injection pair are drawn by `layout/gamil_core.tcl` from the kit's device
generators, with the sizes read from the core's netlist. Each pair is split into halves placed
A B B A about its centre, the Q stage is the mirror image of the I stage about the cell's vertical
axis, every load resistor row has a dummy at each end, and the four integrating plates sit in one row
above a metal 2 bus.

- **Metal 4 over the plates extracted as capacitance to the bottom plate.** With the generator's
  default via coverage, the top plate's metal 4 covers the whole plate, and Magic's extraction adds
  the metal 4 to metal 3 overlap under it (38 fF for one 20.6 um plate extracted alone, 40 fF from
  each output to VDDA in the drawn core). The plate sits on its own plane in Magic's deck, so the
  shield that the plate forms between the two metals is not seen, and the device model already holds
  the plate's capacitance. The via array now covers a strip over the west fifth of each plate
  (`ccov +20`), which leaves 10 to 14 fF from each output to VDDA. The rest of the extracted load,
  about 100 fF on each output, comes from the pair routing (24 fF between oip and oin, 16 fF to the
  stage's tail) and from the bus.

## Benches

- **Signed I/Q error held to a maximum.** The `iq_phase` bench printed the signed error, so a sample
  whose Q output lagged by less than 90 degrees met the 1 degree row however far off it was. In the
  full schematic run at typical, 15 of the 29 samples that oscillated were negative, down to -2.88
  degrees. The bench now prints the magnitude as `error_deg` and the signed value as
  `signed_error_deg`, and the measurement tests hold both signs.
