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
