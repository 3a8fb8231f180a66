# Gamil datasheet

Gamil is a 200 MHz quadrature LO for a duty-cycled IoT radio on SKY130. A two-integrator RC core is
injection-locked at its second harmonic to a 400 MHz reference of -30 dBm from 50 ohm, and it locks
within 200 ns of enable. This sheet describes the first cut of the macro. Every figure is from a
schematic simulation and names its bench, and the corners are those of the sign-off configuration
(tt_25C_1v80, ss_n40C_1v62 with R and C high, ff_85C_1v98 with R and C low). Nothing is drawn or
extracted yet.

## Operation

- EN high starts the constant-gm bias. The bias-good detector fires at 80% of the final tail current,
  which releases the start kick, so the core always starts from the same phase.
- The reference reaches one gate of the injection pair through an on-chip MIM capacitor. The pair's
  drains are the cross-coupled pairs' common sources, so the 2f drive modulates both stages' tails in
  antiphase and pulls the core's 2f component into step with the reference.
- The frequency follows f = Itune / (2 C RL Ilevel). Itune comes from two matched trim DACs (a fixed
  part and a 6-bit binary part) and Ilevel from the injection pair's tail, both mirrored from vbn, so
  the frequency is set by RL and C. Code 32 is untrimmed.
- The self-test logic counts oscillator cycles against 512 prescaled reference cycles. With TEST low,
  LOCK rises after a window that counts exactly 512. With TEST high the injection is gated off and
  COUNT is meant to give the free-running frequency, f = COUNT x 390.625 kHz, from which the trim code
  nearest 200 MHz is found in production. The test-mode count, DONE and the watchdog are written in
  the logic but are not yet checked by a logic bench, so this cut does not claim them; the `system`
  bench instead searches the trim code with the free-running core.
- EN low pulls vbn to VSSA, opens every resistor path and parks the inverter inputs at a rail.

## Use

1. Power up with EN low. Release RST_N.
2. Choose the TRIM code whose free-running frequency is nearest 200 MHz. The intended production
   step reads COUNT with TEST high (two counts suffice, since the trim law is linear); until the
   logic bench checks that path, the code comes from the `trim` bench's law at the part's corner.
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
