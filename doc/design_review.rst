Design review
=============

The plan was reviewed against the specification before design work started (rows 1 to 9), and row 10
was met while building the self-test logic. The first whole circuit was then run at three corners and
30 mismatch samples and its waveforms and logic were read side by side (rows 11 to 17), and the
revised plan was worked by hand and with an Adler integration (rows 18 to 22). Rows 23 onwards are
cases met while building the revision. Each finding had a concrete failing case. The table keeps the
case, its severity, the fix and the test or run that covers it. Where that test has not run yet, or
still fails, the last column says so, and the row stands in the pending list of the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A CML pair driven directly from core outputs near VDDA - 0.15 V has its low level at gate - Vth,
       0.99 to 1.13 V at ff_85C_1v98, above the inverter threshold, so no output toggles.
     - Serious
     - Core outputs are AC-coupled into CML gates biased from a replica, with the common source near
       0.3 V and a coupling time constant of 5 ns or less.
     - ``system_frequency`` at every corner and the ``buffer_margin`` row (at least 150 mV on both
       sides) at every corner. The threshold crossing still failed at ss, which row 12 fixed with a
       self-biased inverter.
   * - 2
     - A start kick released with EN decays in about 1 ns, before the loop has gain, so the core starts
       from solver noise, 46 to 150 ns late and different with each tolerance.
     - Serious
     - The kick is about 3% of the I-stage tail and is held until bias-good fires, also from power-on
       with EN high, and gmL RL is at least 1.5 at the weakest corner.
     - The ``startup`` bench (EN edge, 5 ns EN pulse and 1 us supply ramp) and the ``start_repeat``
       row: the start instant must move by 1 ns or less at a tenfold tighter reltol. The held core and
       its release (row 11) replaced the released kick.
   * - 3
     - The I/Q budget counted one buffer: 0.5 and 0.7 degrees give 1.11 degrees in total.
     - Serious
     - Core 0.4 and each buffer 0.45 degrees, injection pair at least 40 um2 per device, CML offset
       sigma at most 2 mV, and REF coupling that passes 85% of the 20 mV to the gate.
     - The ``iq_phase`` row, 30 fixed-seed samples at every corner, signed (row 13), and the
       contribution table in the design notes. ``make mismatch100`` on the tree of commit bc535f7 (extracted core)
       gives 0.375 degree sigma over 100 samples, all locked.
   * - 4
     - With the resistor's temperature coefficient and the MIM edge term, f(32) falls to about 0.75x at
       the high-R, high-C, 85 C crossing, so code 63 stops 4 to 5% short of 200 MHz. Moderate-inversion
       steps reach 1.04%.
     - Serious
     - Hard-switched stages with a frequency linear in the trim current, MIM plates of at least 20 um,
       and code 32 near 204 MHz at typical, so the crossings miss by about 2.7% at most.
     - The ``trim_down``, ``trim_up`` and ``trim_step`` rows at every corner, and rows 14 and 21. Both
       trim ranges miss 25% by under 1% at ss_n40C_1v62 and stand in the pending list.
   * - 5
     - LOCK stays high through power-down, a TEST edge in mid-window corrupts the count by about 1%, and a
       lost reference freezes LOCK high.
     - Serious
     - EN and TEST are synchronised into both domains, EN low clears LOCK and the window at once, every
       TEST edge restarts the window, and an oscillator-side watchdog clears LOCK.
     - The ``logic`` bench runs each sequence in Icarus around the real-number model (``logic_bench``
       and ``logic_checks`` rows).
   * - 6
     - A 256-cycle window resolves only 0.5% above 156 MHz, and osc_clk reaches 358 MHz against a 260 MHz
       constraint.
     - Minor
     - A 512-cycle window and LOCK on exactly 512; osc_clk constrained at 360 MHz.
     - The ``system_lock`` row uses the 512-cycle window, and the ``flow`` bench times osc_clk at
       360 MHz after routing (setup slack 0.086 ns, hold slack 0.119 ns at the slow and fast corners
       with a 5% derate, CI run of commit bcb3ade).
   * - 7
     - Eight enable instants leave 33 to 66 ns of spread in the slowest lock, and plain bisection toward
       Adler's unstable point never converges.
     - Minor
     - Sixteen instants for each offset sign, then a local search around the slowest down to 1/128 of
       the reference period.
     - The ``lock_time`` bench, and the ``model`` bench, which compares the model with the
       transistors at the same 16 instants for each sign (row 35).
   * - 8
     - The buffers' input capacitance moves the frequency by 2 to 6%, and the trim and lock benches left
       it out.
     - Minor
     - Trim and lock benches run the whole macro with bias and both buffers.
     - The ``trim``, ``lock_range`` and ``lock_time`` benches.
   * - 9
     - The CPU estimate left out faults and the build, and edge searches restarted from scratch.
     - Minor
     - Searches run in one ngspice session where they can, edges are bracketed from 4% in fixed steps,
       and faults aim at short benches.
     - CI's own time, recorded in the README.
   * - 10
     - When the locked core puts the window's edges at the gate synchroniser's sampling edge, jitter
       makes the gate 1023, 1024 or 1025 oscillator cycles long, so the count reads 511 or 513 and LOCK
       drops although the ratio is exactly 2:1. Noiseless transients with ideal clocks never show it.
     - Serious
     - Between windows the logic samples osc_div a quarter period after a gate transition, and the
       next window's gate is captured on the osc_div edge that lies at least a quarter period away.
     - ``tests/rtl/window_phase_tb.sv`` in ``make check``: locked clocks with 15 ps of edge jitter at 32
       relative phases and 8 enable instants must count exactly 512 in every window. Capturing on one
       fixed edge fails 1 or 13 of the 256 runs.
   * - 11
     - With a free start the core's phase at the end of start-up is set by the kick, not by the
       reference. At typical the grid gave 131.7 ns and a phase 0.35 degrees away gave 182.9 ns, so the
       worst lock time had no bound.
     - Serious
     - Phase-aligned start. The held core (a kick on each stage, DAC currents steered into a dummy
       drain) is released by the second of two transistor flip-flops that sample bias-good on
       ``ref_clk``, with a timer when no reference is present.
     - ``lock_time`` at every corner: 64 enable instants uniformly over one reference period for each
       offset sign, every interval whose neighbours differ by more than 10 ns refined, worst and spread
       printed. The lock rows simulate the drawn core's extraction.
   * - 12
     - At ss the CML output missed the inverter threshold (margin -1.6 mV), and a 1-in-30 bias sample
       stopped every output at typical.
     - Serious
     - The CML output is AC-coupled into a self-biased inverter, and every current-setting bias device
       is sized for a 3% current sigma.
     - ``buffer_margin`` and ``system_frequency`` at every corner, ``iq_phase`` (every sample must
       toggle), the buffer at the four crossings (design notes). A 27% low bias at ss still stops the
       outputs (design notes), which is three times the old bias sigma.
   * - 13
     - ``error_deg`` was a magnitude, so its sigma read about 0.6 of the signed one, and two samples
       ran unlocked at code 32.
     - Serious
     - Signed error, one fixed code nearest 200 MHz at typical, and an unlocked sample fails.
     - ``iq_phase`` and ``tests/test_benches.py`` (sign kept, unlocked and missing samples fail).
   * - 14
     - f(32) spanned 0.72x to 1.38x across the corners, so code 63 stopped at 184.7 MHz at ss.
     - Serious
     - The spread was split into its causes. The injection tail is built from vbn units and the LSB
       feeders sit under a cascode, so the tune-to-level current ratio moves by under 1% with process.
     - The ``trim`` rows and ``system_frequency`` at every corner, the crossings in the design notes.
       The trim range at ss_n40C_1v62 still misses 25% by under 1% and is pending.
   * - 15
     - ``lock_range`` and ``lock_time`` printed figures at ss while no output toggled, because they
       read the core.
     - Serious
     - Phase is tracked at IP and IN, and a bench fails when the nearest code lies more than one step
       from 200 MHz.
     - The lock benches, and ``tests/test_measure.py`` for the nearest-code rule.
   * - 16
     - 15 of 30 samples exceeded 1% at the binary major transitions, worst 1.55%.
     - Serious
     - Thermometer upper bits of seven segments of eight units, four times the unit area, the fixed
       part built from the same unit.
     - ``trim_step_mismatch`` (``trim_major``, every segment transition, 30 samples). Still open, see
       the pending list.
   * - 17
     - After a reference loss of several microseconds LOCK rises again for about 120 ns on a stale
       flag while the oscillator is 1% off.
     - Serious
     - The watchdog's expiry is synchronised into the reference domain, where it clears the lock flag
       and marks the window in hand stale. The watchdog holds the expiry until that domain answers,
       so LOCK cannot rise between the reference's return and the first fresh window.
     - The ``logic`` bench stops the reference for 7 us at 12 points of the window and returns it
       without injection (1% off) and with it, and ``tests/rtl/lock_cases_tb.sv`` in ``make check``.
   * - 18
     - A 45-degree start window was impossible and the wrong test, because the stable phase moves by
       about 30 degrees with the offset sign.
     - Serious
     - The window is the distance from Adler's unstable points that still locks in time, and the bench
       prints the release delay and the delay to the first output crossing.
     - ``lock_time`` prints ``release_ns`` and ``first_edge_ns`` with the sweep.
   * - 19
     - DAC gate lines turned on at release cost about 144 degrees of 2f phase and dip vbn.
     - Serious
     - The DAC currents run into a dummy drain while held, and a precharge follower brings the LSB
       gate line up before release.
     - ``lock_time`` and the settling table of the LSB line in the design notes.
   * - 20
     - One release flip-flop can go metastable when bias-good meets a ``ref_clk`` edge, and a
       noiseless simulation holds it there.
     - Serious
     - Two flip-flops in series, both cleared by EN low or bias-good low.
     - ``lock_time`` refinement, and the ``release_clear`` and ``release_held_on_ramp`` rows of
       ``startup``.
   * - 21
     - With f(32) at 148 MHz at ss the nearest code was 4.4 steps short of 200 MHz.
     - Serious
     - f(32) between 0.785 and 1.41 times 200 MHz at every corner, 200 MHz near code 27 at typical,
       ``iq_phase`` at one fixed code.
     - ``trim`` and ``system_frequency`` at every corner. The code nearest 200 MHz is 25 at
       tt_25C_1v80, 60 at ss_n40C_1v62 and 4 at ff_85C_1v98 (extracted core).
   * - 22
     - Self-biased inverters at L = 0.15 um draw 60 to 150 uA each.
     - Minor
     - L of 0.7 um and a 0.1 mA budget line.
     - ``supply`` prints ``inverter_ma`` and ``crowbar_ma``.
   * - 23
     - Without a reference the slicer could clock itself from 2f coupled out of the core.
     - Minor
     - An amplitude squelch gates ``ref_clk``.
     - ``no_reference_lock`` (``system_noref``): LOCK must stay low with REF undriven.
   * - 24
     - Short EN pulses and power-up with EN high could leave the release state set.
     - Minor
     - EN low or bias-good low clears both flip-flops and the timer at once.
     - ``startup`` with a 5 ns EN pulse and a supply ramp, rows ``release_clear`` and
       ``release_held_on_ramp``.
   * - 25
     - ``powerdown`` read 0.197 uA at typical and 0.015 uA at ff, 85 C, because floating slicer and
       DAC nodes were still charging after the supply ramp.
     - Minor
     - The transient starts at the powered-down operating point.
     - ``powerdown_settled``: the current in two windows differs by under 0.1 uA at every corner.
   * - 26
     - Magic's extraction put the metal 4 over each plate as 38 fF to the bottom plate, which the plate
       shields and the device model already holds.
     - Minor
     - The top-plate via array covers a fifth of the plate.
     - ``signoff extract`` of the core, figures in the design notes.
   * - 27
     - At ss_n40C_1v62 the self-biased inverter sits in weak inversion at its 0.60 V trip point and
       its output swings only 0.43 to 0.82 V, while the driver trips at 0.72 V. The pins toggled for
       about 75 ns after enable and then stopped, and LOCK stayed low in ``system``. The margin row,
       taken at the inverter input, read 220 mV.
     - Serious
     - Self-biased inverters at L = 0.5 um (4/0.5 and 16/0.5) with a 77 kOhm feedback resistor, an
       equal-width driver that trips near the inverter's own point, and a CML pair of 28/0.25 on
       6.65 kOhm loads for more swing.
     - New row ``buffer_edges`` (pin crossings in the ``buffer`` window, every corner) and
       ``system_frequency`` at ss_n40C_1v62.
   * - 28
     - Under mismatch at ss_n40C_1v62 one sample's CML sense node sat half on for the whole run, so
       the done latch never set and the core was never released, and another sample's vbn boost copy
       held the unit current 4.3% low until it dropped out 66 ns after EN.
     - Serious
     - Every sense device at several times its pull-up current, and a shorter minimum boost time, so
       the copies drop out about 43 ns after EN at ss.
     - ``startup_mismatch`` (30 samples at ss_n40C_1v62 and ff_85C_1v98).
   * - 29
     - The planted start-up fault made the ``startup`` post stop with an error, so the row gave no
       value instead of failing.
     - Minor
     - The post prints the settling figures before it times the release.
     - The ``startup_kick_on_wrong_node`` fault: ``startup`` reads 400 ns at every corner.
   * - 30
     - With W=2 um, L=2 um units in moderate inversion, 3 of 30 mismatch samples at typical had a
       segment step above 1% (worst 1.033%).
     - Serious
     - Units of W=1 um, L=4 um (same area, about twice the overdrive) and 98 fixed units. The step
       sigma fell by about half, to 0.029% to 0.042% of f(32), still above the 0.1% three-sigma aim.
     - ``trim_step_mismatch`` (``trim_major``, 30 samples), with every code reached by a jump held for
       100 ns because vlsb returns more slowly with the longer unit.
   * - 31
     - The core alone locked over 2.75% at code 32 at ff_85C_1v98. The 4 um series switch of the REF
       path lost 4% of the pin voltage there, because the gate bias current passes it in phase.
     - Serious
     - A 16 um series switch, which raises the REF share across the injection gates from 80.5% to
       83.2%. More plates or larger gate resistors delayed the injection bias at enable.
     - ``core_lock_range`` on the core alone at every corner.
   * - 32
     - With the longer DAC unit the precharged vlsb sits 34 mV high at release at ff_85C_1v98 and the
       bank takes 10 to 15 ns to pull it back, so the worst lock time there rose from 51.0 ns to
       120.1 ns, and the spread over enable instants from 7.8 ns to 32.9 ns. The CI run of ae1a8a3
       gives 107.0, 159.5 and 119.4 ns at tt, ss and ff.
     - Moderate
     - Not fixed. The frequency error after release follows the vlsb error cycle by cycle (+13.1%
       in the first cycle at ff, -19.0% at ss), and the phase drifts by 80 to 210 LO degrees over
       eight cycles. A stronger follower, a boost of the LSB bank and a release that waits for vlsb
       were tried (design notes). The boost helped at tt and ss but left a 150.7 ns peak at ff.
     - ``lock_time`` at every corner (limit 200 ns, met). The 100 ns aim stands in the pending list.
   * - 33
     - ``iq_phase`` named code 25 after the DAC and buffer changes moved the code nearest 200 MHz at
       typical to 29, and 6 of 30 samples did not lock.
     - Serious
     - The bench runs each corner at its own code nearest 200 MHz, from a table that follows the core.
     - ``iq_phase`` (30 samples at every corner): a sample that is not locked fails.
   * - 34
     - At ss_n40C_1v62_rctyp the bias loop does not start during a 1 us supply ramp with EN high. The
       kick node sits near the kick device's threshold, and the bias settles 81.3 ns after the ramp
       ends, against 50 ns.
     - Moderate
     - Not fixed. A kick armed on the ramp starts the loop there, but it also raises bias-good below
       75% of the supply at tt and ff, where the ramp row has no window left to judge the release.
       Four attempts are in the design notes.
     - ``startup`` at the crossing in ``make crossings``. The miss stands in the pending list.
   * - 35
     - The first real-number model, with a sine injection characteristic, the stable phase taken at
       zero offset and one exponential for the start transient, missed the transistors' lock time by
       up to 29.7% at typical (2% below, 112.5 degrees at EN), against 20%.
     - Serious
     - The start transient is fitted with a fast and a slow exponential (26% over 8 ns and 2.7% over
       29 ns at typical), and the characteristic gets a second harmonic fitted from the stable phases
       at -3, -1, +1 and +3%. The largest difference fell to 16.8%.
     - ``model_lock_time`` (``model`` bench at typical, 16 instants for each offset sign).
   * - 36
     - A REF coupling capacitor drawn at a tenth of its size leaves about 40% of the source EMF across
       the injection gates and roughly halves the lock range, which no short bench would show.
     - Moderate
     - The ``inject`` bench reads the 400 MHz drive across the injection gates (85.6%, 83.2% and
       86.7% at tt, ff and ss), and the planted fault with 7 um plates reads 39 to 51%.
     - ``ref_coupling`` at every corner, and its planted fault.
   * - 37
     - At ss_n40C_1v62 the self-biased inverters sit in weak inversion, so driver offsets set the pin
       edges and the I/Q sigma reaches 3.02 degrees.
     - Serious
     - Low-threshold PMOS in the self-biased inverters and drivers.
     - ``iq_phase``, 30 samples at every corner.
