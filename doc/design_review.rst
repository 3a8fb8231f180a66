Design review
=============

The plan was reviewed against the specification before design work started (rows 1 to 9), and row 10
was met while building the self-test logic. The first whole circuit was then run at three corners and 30 mismatch samples, its waveforms and logic were read
side by side (rows 11 to 17), and the revised plan was worked by hand and with an Adler integration
(rows 18 to 22). Rows 23 onwards are cases met while building the revision. Each finding had a
concrete failing case. The table keeps the
case, its severity, the fix taken into the plan and the test or run that covers it. Where that test has
not run yet, the last column says so.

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
       sides) at every corner. Both rows miss at ss_n40C_1v62 on the schematic and stand in the
       pending list. The crossings are not run yet.
   * - 2
     - A start kick released with EN decays in about 1 ns, before the loop has gain, so the core starts
       from solver noise, 46 to 150 ns late and different with each tolerance.
     - Serious
     - The kick is about 3% of the I-stage tail and is held until bias-good fires, also from power-on
       with EN high, and gmL RL is at least 1.5 at the weakest corner.
     - The ``startup`` bench (EN edge and 1 us supply ramp) and the ``start_repeat`` row: the start
       instant must move by 1 ns or less at a tenfold tighter reltol.
   * - 3
     - The I/Q budget counted one buffer: 0.5 and 0.7 degrees give 1.11 degrees in total.
     - Serious
     - Core 0.4 and each buffer 0.45 degrees, injection pair at least 40 um2 per device, CML offset
       sigma at most 2 mV, and REF coupling that passes 85% of the 20 mV to the gate.
     - The ``iq_phase`` row, 30 fixed-seed samples at typical. It misses on the schematic and stands in
       the pending list. The 100-sample run is not run yet.
   * - 4
     - With the resistor's temperature coefficient and the MIM edge term, f(32) falls to about 0.75x at
       the high-R, high-C, 85 C crossing, so code 63 stops 4 to 5% short of 200 MHz. Moderate-inversion
       steps reach 1.04%.
     - Serious
     - Hard-switched stages with a frequency linear in the trim current, MIM plates of at least 20 um,
       and code 32 near 204 MHz at typical, so the crossings miss by about 2.7% at most.
     - The ``trim_down``, ``trim_up`` and ``trim_step`` rows at every corner. ``trim_step`` misses at
       ff_85C_1v98 on the schematic and stands in the pending list. The crossings are not run yet.
   * - 5
     - LOCK stays high through power-down, a TEST edge in mid-window corrupts the count by about 1%, and a
       lost reference freezes LOCK high.
     - Serious
     - EN and TEST are synchronised into both domains, EN low clears LOCK and the window at once, every
       TEST edge restarts the window, and an oscillator-side watchdog clears LOCK.
     - Built in the RTL. The logic bench that runs these sequences is not written yet.
   * - 6
     - A 256-cycle window resolves only 0.5% above 156 MHz, and osc_clk reaches 358 MHz against a 260 MHz
       constraint.
     - Minor
     - A 512-cycle window and LOCK on exactly 512; osc_clk constrained at 360 MHz.
     - The ``system_lock`` row uses the 512-cycle window. The flow's slack rows are not run yet.
   * - 7
     - Eight enable instants leave 33 to 66 ns of spread in the slowest lock, and plain bisection toward
       Adler's unstable point never converges.
     - Minor
     - Sixteen instants for each offset sign, then a local search around the slowest down to 1/128 of
       the reference period.
     - The ``lock_time`` bench. The model comparison is not built yet.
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
