# Gamil datasheet

Gamil is a 200 MHz quadrature LO for a duty-cycled IoT radio on SKY130. A two-integrator RC core is
injection-locked at its second harmonic to a 400 MHz reference of -30 dBm from 50 ohm, and it locks
within 200 ns of enable. The core and its injection pair are drawn, and every figure below that
involves the core comes from its extracted layout, with the other blocks from their schematics.
The corners are those of the sign-off configuration (tt_25C_1v80, ss_n40C_1v62 with R and C high,
ff_85C_1v98 with R and C low).

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDDA, VSSA | supply | 1.62 to 1.98 V | analog blocks and output buffers |
| VDDD, VSSD | supply | equal to VDDA | self-test logic |
| EN | in | CMOS | high runs the LO, low powers every analog block down (low for at least 5 ns) |
| TEST | in | CMOS | high gates the injection off for the frequency count |
| TRIM[5:0] | in | CMOS | frequency trim, binary, 32 is untrimmed |
| REF | in | analog | 400 MHz reference, -30 dBm from 50 ohm, AC-coupled inside, unterminated |
| IP, IN, QP, QN | out | CMOS | 200 MHz quadrature outputs, QP lags IP by 90 degrees, 50 fF each |
| RST_N | in | CMOS | self-test logic reset, active low |
| LOCK, DONE | out | CMOS | lock flag, count valid |
| COUNT[9:0] | out | CMOS | oscillator count over the last window |

## Operation

- EN high starts the constant-gm bias. Bias-good rises once the unit current is above 80% of its
  final value and the fast-start copies have dropped out.
- Until release the core is held latched with IP and QP high. A small kick holds each stage, and the
  trim DAC currents flow into a dummy drain, so the bias, the DAC gate lines and the supply current
  are already where they will be when the core runs.
- Two flip-flops sample bias-good on `ref_clk`, and the second one releases the core, so the core
  always starts at the same phase of the reference. Without a reference a timer releases it about
  30 ns after bias-good, so the LO still runs free and test mode still counts. EN low or bias-good low
  clears both flip-flops and the timer.
- The reference reaches one gate of the injection pair through on-chip MIM capacitors. The pair's
  drains are the cross-coupled pairs' common sources, so the 2f drive modulates both stages' tails in
  antiphase and pulls the core's 2f component into step with the reference.
- The frequency follows f = Itune / (2 C RL Ilevel). Itune comes from two matched trim DACs and
  Ilevel from the injection pair's tail, both built from the same vbn units, so the frequency is set
  by RL and C. Each DAC has a fixed part of 98 LSB units, three binary bits and seven thermometer
  segments of eight units. Code 32 is untrimmed.
- Each output buffer is a CML pair AC-coupled into self-biased inverters, which sit at their own trip
  point at every corner, followed by the pin drivers. The inverters and drivers use a low-threshold
  PMOS, so they switch rail to rail with a duty cycle near 50% down to ss, -40 C and 1.62 V.
- The reference slicer gives `ref_clk` to the logic and the release cell. An amplitude squelch holds
  `ref_clk` low when no reference is present.
- The self-test logic counts oscillator cycles against 512 prescaled reference cycles (5.12 us). With
  TEST low, LOCK rises after a window that counts exactly 512. With TEST high the injection is gated
  off, COUNT gives the free-running frequency, f = COUNT x 390.625 kHz, and DONE pulses after each
  window. The resolution is 0.2% at 200 MHz and 0.5% at 78 MHz. The first window starts 32 prescaled
  cycles after EN or a TEST edge. A lost reference or a stopped oscillator drops LOCK, and LOCK
  rises again only after a fresh window. The logic is reset by RST_N, by EN low and by bias-good
  low, so it also starts cleanly when the supply comes up with EN and RST_N high.
- EN low turns every bias off, parks the self-biased inverter inputs at VDDA with their feedback open,
  and leaves IP, IN, QP and QN high. EN must stay low for at least 5 ns. After a shorter low pulse the
  bias can restart slowly, and lock can take longer than 200 ns.

## Use

1. Power up with EN low. Release RST_N.
2. Choose the TRIM code whose free-running frequency is nearest 200 MHz. With TEST and EN high, read
   COUNT after DONE for two or three codes around the expected one (code 29 at typical) and keep the
   code whose count lies nearest 512. The nearest code moves with temperature and supply. Choose it at
   the temperature and supply of use, and choose it again when they move. A code chosen at 25 C and
   1.8 V fails to lock at 85 C.
3. Set TEST low and EN high. The outputs lock within 200 ns of EN, and LOCK rises after the next full
   window.

## Performance

Figures from the CI run of commit bcb3ade on 2026-12-25 (`.ci/run` on a clean clone, 79 minutes on
8 cores), with the core simulated from its extracted layout and the other blocks from their
schematics, both buffers loaded by 50 fF on each output and the reference at -30 dBm behind 50 ohm.
The source column says where each figure comes from. Rows marked open stand in the pending list of
the sign-off configuration.

| parameter | limit | tt_25C_1v80 | ss_n40C_1v62 | ff_85C_1v98 | bench | source |
|---|---|---|---|---|---|---|
| free-running frequency at code 32 | | 205.3 MHz | 162.4 MHz | 261.6 MHz | `trim` | extracted core |
| trim code nearest 200 MHz | | 29 | 61 | 7 | `lock_time` | extracted core |
| trim range below code 32 | at least 25% | 27.84% | 24.72% (open) | 30.22% | `trim` | extracted core |
| trim range above code 32 | at least 25% | 27.66% | 24.27% (open) | 30.77% | `trim` | extracted core |
| largest trim step | at most 1% | 0.914% | 0.819% | 1.018% (open) | `trim` | extracted core |
| largest step at a segment switch, 30 mismatch samples | at most 1% | 1.011% worst (open) | | | `trim_major` | extracted core |
| lock range at -30 dBm, smaller side | at least 3% | 4.5% | 5.25% | 3.75% | `lock_range` | extracted core |
| lock range at -30 dBm, smaller side (stretch) | at least 5% | 4.5% (missed) | 5.25% | 3.75% (missed) | `lock_range` | extracted core |
| lock range at -40 dBm, smaller side (stretch) | at least 1% | 1.25% | 1.25% | 0.75% (missed) | `weak_lock` | extracted core |
| REF drive across the injection gates, share of the source EMF | at least 75% | 85.6% | 86.7% | 83.2% | `inject` | extracted core |
| lock time, EN to within 5 degrees, worst over the sweep | at most 200 ns | 107.0 ns | 159.5 ns | 119.4 ns | `lock_time` | extracted core |
| bias settled after EN, a 5 ns EN-low pulse or a supply ramp | at most 50 ns | 33.7 ns | 42.4 ns | 27.7 ns | `startup` | extracted core |
| bias settled, 30 mismatch samples, worst | at most 50 ns | | 48.9 ns | 29.9 ns | `startup_mismatch` | extracted core |
| EN to release of the core | | 35.1 ns | 48.6 ns | 27.1 ns | `startup` | extracted core |
| frequency error, locked, with the self-test logic | at most 50 ppm | 0.073 ppm | 0.0015 ppm | 0.015 ppm | `system` | extracted core, co-simulated RTL |
| LOCK raised | raised | yes | | | `system` | extracted core, co-simulated RTL |
| time LOCK is high with REF undriven | 0 ns | 0 ns | 0 ns | 0 ns | `system_noref` | extracted core, co-simulated RTL |
| VDDA current, locked | at most 3 mA | 2.911 mA | | | `supply` | extracted core |
| VDDA current, EN low | at most 2 uA | 0.0021 uA | 0.0015 uA | 0.031 uA | `powerdown` | extracted core |
| self-biased inverter input beyond its trip point | at least 150 mV | 307 mV | 252 mV | 248 mV | `buffer` | extracted core |
| I/Q phase error, signed, 30 mismatch samples, code 29 | at most 1 degree sigma | 0.393 degree sigma, all 30 locked | | | `iq_phase` | extracted core |
| model lock time against the transistors, 2% offset, worst of 32 instants | at most 20% | 16.8% | | | `model` | model against extracted core |
| self-test logic bench, failures of 188 checks | 0 | 0 | | | `logic` | model with RTL, Icarus |
| unknown output bits after reset | 0 | 0 | | | `logic_reset` | RTL, Icarus |
| self-test logic routed, worst setup and hold slack, slow and fast, 5% derate | at least 0 ns | 0.086 ns, 0.119 ns, 0 violations | | | `flow` | OpenROAD, `sky130_fd_sc_hd` |

Each transistor bench runs the whole macro, with the core from its extracted layout and the other
blocks from their schematics, mismatch samples included.

### Rows not met

- **Trim range at ss_n40C_1v62**: 24.72% below and 24.27% above code 32, against 25%. The fixed part
  of each DAC sets the range and the step at once, and its ratio to the LSB is the same at every
  corner, so no fixed part meets both the range at ss and the step at ff. Open, with its attempts in
  the design notes.
- **Largest trim step at ff_85C_1v98**: 1.018% against 1%, the other side of the same trade-off.
- **Trim step under mismatch**: 2 of 30 samples exceed 1% where a thermometer segment switches in,
  worst 1.011%.
- **Lock range stretch rows**: 3.75% at ff_85C_1v98 and 4.5% at typical against the 5% stretch at
  -30 dBm, and 0.75% at ff_85C_1v98 against 1% at -40 dBm. Stretch rows gate nothing.
- **Lock time aim of 100 ns**: the 200 ns limit is met with 107.0, 159.5 and 119.4 ns, but not the
  100 ns that the design aimed at. The trim DAC's gate line is still settling when the core is
  released, so the LO starts up to 19% off frequency.
- **Supply ramp at the ss_n40C_1v62 crossing with typical R and C**: bias settles 81.3 ns after a
  1 us supply ramp (`make crossings`, tree of commit ae1a8a3, extracted core), against 50 ns; at the
  three sign-off corners the `startup` row is met. The same crossing run gives a trim range above
  code 32 of 24.71%.

## Model

`model/gamil_lo.sv` is a real-number SystemVerilog model of the macro at its pins for chip
simulation, and it contains the self-test RTL. REF enters as a clock that rises at each
positive-going zero crossing, with its amplitude as a real input (`reference_mv`, 20 mV peak EMF at
-30 dBm). The phase of the I output is integrated in steps of 20 ps with Adler's equation for the 2f
phase error, whose injection term scales with the amplitude and is gated off by TEST. The start is a
bias delay, a release on the first reference crossing after the synchroniser latency, a start phase,
and a frequency error that decays with a fast and a slow time constant.

The parameters are read from a text file (`gamil_lo.params`), which the `model` bench writes at its
corner from transistor runs of the macro. Each line holds a name and a value, and 64 lines
`f_free CODE HZ` give the free-running frequency of each trim code. A missing or unknown name stops
the simulation.

The `model` bench compares the model's lock time with the transistors' at 16 enable instants for
each sign of the 2% offset, at tt_25C_1v80. The largest difference is 16.8% against a limit of 20%
(CI run of commit bcb3ade, model against the extracted core). The model's lock range is
proportional to the REF amplitude, which reads higher than the transistors at -40 dBm (see the lock
range plot).

## Curves

Every plot but the last is drawn by `doc/plots.py` (`make plots`) from the run folders of the CI run
of commit bcb3ade, with the core simulated from its extracted layout and the other blocks from their
schematics. The lock-range plot adds a sweep of the real-number model by `model/lock_range.py`, and the
layout plot is drawn by `layout/render.py` from the drawn core.

![Free-running frequency against TRIM code at the three corners](plots/trim.png)

The free-running frequency from the `trim` bench is linear in the code at every corner. 200 MHz lies
nearest code 29 at typical, code 61 at ss_n40C_1v62 and code 7 at ff_85C_1v98.

![Unit bias current and core output after EN, typical](plots/startup.png)

The `startup` bench at tt_25C_1v80 raises EN at 20 ns. The unit bias current overshoots and settles
33.7 ns after EN while the core is held latched, and the core is released 35.1 ns after EN.

![Lock transient at the pins, typical, slowest enable instant](plots/lock_transient.png)

This is the slowest enable instant of the `lock_time` sweep at tt_25C_1v80, with the reference 2% below
twice the free-running frequency and at 90 degrees at EN. The core is released 32.7 ns after EN, and
the phase of the IP edges against half the reference enters the 5 degree band about its final value
at 107.0 ns. The crossings before release come from the output buffers waking up while the core is
held, and they play no part in the lock time.

![Lock time against the reference phase at EN, 2% above and below, three corners](plots/lock_time.png)

The plot gives the `lock_time` bench at the three corners, with the reference 2% above (solid) and 2%
below (dashed) twice the free-running frequency at the code nearest 200 MHz. The core is released on a
`ref_clk` edge, so above the free-running frequency the lock time moves little with the phase at EN
(87 to 94 ns at typical). Below it the drift of the DAC line after release spreads the time, from 68
to 107 ns at typical and from 87 to 160 ns at ss_n40C_1v62, whose worst case is a narrow peak near 67
degrees found by the refinement. The steps of about 5 ns are whole output periods.

![Signed I/Q phase error of 30 mismatch samples, typical](plots/iq_histogram.png)

The `iq_phase` bench runs 30 mismatch samples at tt_25C_1v80, every one at code 29, and all 30 lock.
The signed error has a sigma of 0.393 degrees about a mean of -0.071 degrees, and the largest error
is -1.02 degrees.

![Lock range against reference amplitude, model and transistors](plots/lock_range_amplitude.png)

The lines are the lock edges of the real-number model against the REF amplitude, from
`model/lock_range.py` with the parameters that the model bench measured at tt_25C_1v80 (edges of
+4.5625% and -4.625% at 20 mV), and the circles are the edges that the `lock_range` (20 mV, -30 dBm)
and `weak_lock` (6.325 mV, -40 dBm) benches found at each corner. Each model point is judged like the
bench, on the output edges from 300 to 500 ns, with both instants stretched below 20 mV in proportion
to Adler's time constant. The model's edges are proportional to the amplitude, from +0.57% and -0.58%
at 2.5 mV to +9.1% and -9.3% at 40 mV. At typical the transistor edges lie within the benches' 0.25%
search step of the model at both amplitudes. At ff_85C_1v98 the -40 dBm edges (+1.0% and -0.75%) fall
below a proportional scaling of the -30 dBm ones (3.75%), and the model carries typical parameters
only.

![Drawn core and injection pair](plots/layout.png)

The core is drawn from the kit's device generators: the I stage on the left and its mirror image,
the Q stage, on the right, with the injection pair and its tail on the axis and the four integrating
plates at the top.
