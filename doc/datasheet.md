# Gamil datasheet

Gamil is a 200 MHz quadrature LO for a duty-cycled IoT radio on SKY130. A two-integrator RC core is
injection-locked at its second harmonic to a 400 MHz reference of -30 dBm from 50 ohm, and it locks
within 200 ns of enable. The core and its injection pair are drawn, and every figure below that
involves the core comes from its extracted layout, with the other blocks from their schematics.
The corners are those of the sign-off configuration (tt_25C_1v80, ss_n40C_1v62 with R and C high,
ff_85C_1v98 with R and C low).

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
  by RL and C. Each DAC has a fixed part of 97 LSB units, three binary bits and seven thermometer
  segments of eight units. Code 32 is untrimmed.
- Each output buffer is a CML pair AC-coupled into self-biased inverters, which sit at their own trip
  point at every corner, followed by the pin drivers.
- The reference slicer gives `ref_clk` to the logic and the release cell. An amplitude squelch holds
  `ref_clk` low when no reference is present.
- The self-test logic counts oscillator cycles against 512 prescaled reference cycles. With TEST low,
  LOCK rises after a window that counts exactly 512. With TEST high the injection is gated off and
  COUNT gives the free-running frequency, f = COUNT x 390.625 kHz. The test-mode count, DONE and the
  watchdog are not yet checked by a logic bench, so this sheet does not claim them.
- EN low turns every bias off, parks the self-biased inverter inputs at VDDA with their feedback open,
  and leaves IP, IN, QP and QN high.

## Use

1. Power up with EN low. Release RST_N.
2. Choose the TRIM code whose free-running frequency is nearest 200 MHz. The intended production
   step reads COUNT with TEST high. Until the logic bench checks that path, the code comes from the
   `trim` bench's law at the part's corner (code 25 at typical).
3. Set TEST low and EN high. The outputs lock within 200 ns of EN, and LOCK rises after the next full
   window.

## Performance

Schematic figures from the CI run of commit e4d1e02 on 2026-12-24 (`.ci/run`), with both buffers
loaded by 50 fF on each output and the reference at -30 dBm behind 50 ohm. Rows marked open stand in the pending list of the sign-off configuration.

| parameter | limit | tt_25C_1v80 | ss_n40C_1v62 | ff_85C_1v98 | bench |
|---|---|---|---|---|---|
| free-running frequency at code 32 | | 204.3 MHz | 147.1 MHz | 281.3 MHz | `trim` |
| trim range below code 32 | at least 25% | 28.39% | 25.65% | 30.47% | `trim` |
| trim range above code 32 | at least 25% | 28.63% | 25.51% | 31.17% | `trim` |
| largest trim step | at most 1% | 0.936% | 0.837% | 1.022% (open) | `trim` |
| lock range at -30 dBm, smaller side | at least 3% | 4.25% | 5.5% | 3.5% | `lock_range` |
| lock time, EN to within 5 degrees | at most 200 ns | 131.7 ns | 140.4 ns | 136.0 ns | `lock_time` |
| bias settled after EN or a supply ramp | at most 50 ns | 22.4 ns | 44.4 ns | 17.2 ns | `startup` |
| frequency error, locked, with the self-test logic | at most 50 ppm | 0.014 ppm | no output (open) | 0.015 ppm | `system` |
| LOCK raised | raised | yes | | | `system` |
| VDDA current, locked | at most 3 mA | 2.095 mA | | | `supply` |
| VDDA current, EN low | at most 2 uA | 0.197 uA | 0.034 uA | 0.015 uA | `powerdown` |
| buffer level beyond the inverter threshold | at least 150 mV | 366 mV | -1.6 mV (open) | 243 mV | `buffer` |
| I/Q phase error, 30 mismatch samples | at most 1 degree | 4.02 degrees worst, 1.16 sigma, 29 of 30 samples start (open) | | | `iq_phase` |

The I/Q row and the step under DAC mismatch (`trim_major`, worst 1.55%, open) are the largest gaps.
At ss_n40C_1v62 the outputs do not toggle, because the CML low level sits at the inverter threshold,
and code 63 reaches only 184.7 MHz there. The design notes record the causes and the fixes planned.

## Curves

![Free-running frequency against TRIM code at the three corners](plots/trim.png)

The trim law is linear in the code at every corner, with f(32) at 204.3 MHz at typical.

![Lock time against the reference phase at EN, 2% above and below, typical](plots/lock_time.png)

The plot shows the coarse sweep of sixteen EN instants for each offset sign. The bench then searches
around the slowest instant, which gives the 131.7 ns of the table.

![Unit bias current and core output after EN, typical](plots/startup.png)

The bias current settles within 5% about 22 ns after EN, and the start kick, held until bias-good,
starts the core about 42 ns after EN.
