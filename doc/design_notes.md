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
- **LOCK rose again on a stale flag after a reference loss.** The watchdog only masked LOCK. When
  the reference returned after a loss of 7 us in mid-window, the gate fell, the watchdog restarted
  and the mask dropped, while the lock flag from the window before the loss stood until the next read
  (129 ns of LOCK high in an Icarus run with the oscillator 1% slow). A scratch sweep of 55 loss
  instants over the window and losses of 6.1 and 7 us showed it in all 110 runs with the oscillator
  1% slow, and in 106 of 110 with it still at 2:1, where LOCK rose before any fresh window. The watchdog's expiry now passes through
  two flip-flops into the ref_div domain, where it clears the flag and marks the window in hand
  stale, so only a window started after it can set the flag again. The watchdog holds its expiry
  through any gate fall until the reference domain answers with a flip-flop raised on the same edge
  as the clear. LOCK is therefore masked until the flag is low, whatever the order of the gate's fall,
  the watchdog's reset and the synchroniser. The same sweep, widened to 6.1, 7 and 9 us and three
  oscillator offsets (495 runs), raised LOCK in none.
- **Logic unknown after power-up.** The two domains were reset by RST_N and EN alone. At power-up
  with both already high nothing resets the flip-flops, so Icarus holds every output unknown, and in
  silicon a random lock flag would raise LOCK for a whole window. Bias-good is now a third reset term
  (input `bias_good`, net `bgood`, now the last port of `gamil_lo`), because it is low after power-up
  until the bias settles and whenever EN is low. The `logic_reset` bench counts unknown output bits
  after reset in eight cases. Without the bias-good term, four of them gave 230352 unknown bits, and
  with it none do. Note that Icarus raises no event for a variable initialised in its declaration,
  so a testbench that holds RST_N or EN low from time zero never resets the logic. Both logic
  testbenches therefore start their inputs unknown.
- **Count freshness lost while the oscillator was stopped.** The counter toggled a tag at each gate
  rise it saw, and the reference side compared it with its own copy, toggled at each window start.
  While the oscillator stood still the two matched again at every second window, and a count of 512
  left from before the stop raised LOCK for a whole window each time. When it restarted after an odd
  number of windows they stayed apart for good, so every later count read as stale (COUNT 0, and LOCK
  never again until EN was cycled). The `logic` bench found both with `force` on the logic's
  oscillator clock. A count is now fresh only when the tag toggled exactly once, within 32 prescaled
  reference cycles of the gate's rise (`ANSWER_CYCLES`), so a stopped oscillator never answers and
  one that restarts later in the window answers late. A restart within those 32 cycles still gives a
  count short by up to 32, which the tag cannot tell apart. The oscillator-side watchdog stops with the
  oscillator, so it is this check that drops LOCK, at the first read after the stop.
- The unread second stage of the osc_div sample was removed.

### Logic benches

The `logic` bench runs `benches/logic_tb.sv` in Icarus around the real-number model. Its parameter
file is the typical one with the free-running table replaced by 78 MHz + 4 MHz per code, so the
slowest frequency of the 0.5% resolution and 198 MHz (1% under 200 MHz) are both codes. The model's
phase step is raised from 20 to 100 ps to keep the run near a minute and a half, which is ample for an
Adler term that turns at a few MHz. Every case starts from EN low.

| case | what must hold |
|---|---|
| locked at 2:1 (code 30, 20 mV) | LOCK low until a full first window, then high with COUNT 512 |
| 513 and 511 counts (no injection) | COUNT 513 or 511, LOCK never rises |
| EN low in mid-window, 100 ns and 5 ns | LOCK low at once, high again only after a full window |
| TEST falls and rises in mid-window | every COUNT is a whole window's, the first DONE after a full window, LOCK low within 100 ns |
| reference stopped for 7 us at 12 points of the window | LOCK low by the return, never high again without injection |
| the same with injection on return, and a 2 us loss | LOCK high again only after a fresh window |
| oscillator stopped in the gate and in the read delay, 2 and 3 windows | LOCK low after a window, high again only after a fresh one |
| test mode at 78, 98, 150, 198, 250 and 330 MHz | three DONE pulses, COUNT within 0.5% at each |

The `logic_reset` bench runs `benches/logic_reset_tb.sv` with eight copies of the logic: power-up with
RST_N and EN high, an RST_N pulse, an EN pulse, EN raised late, power-up without the reference,
without the oscillator, in test mode, and with a TEST edge. It samples LOCK, DONE and COUNT every
2.5 ns after each copy's reset.

Results, all from `signoff sim signoff/gamil.toml BENCH --corner tt_25C_1v80`:

| bench | tree | result |
|---|---|---|
| `logic` | 48825a5, Icarus and the model with its typical parameters | 188 checks, 0 failures, 2.1 minutes |
| `logic`, earlier logic with only the power-on reset added | scratch copy | 19 failures |
| `logic`, fault `lock_on_count_at_least_512` | patched copy of 6767afb | 2 failures, both in the 513-count case |
| `logic_reset` | 3d9ba04 | 38314 samples, 0 unknown bits |
| `system` | 3d9ba04, extracted core, other blocks schematic | LOCK high from 5.67 us, 0.073 ppm |
| `system_noref` | 3d9ba04, extracted core, other blocks schematic | LOCK high for 0 ns |
| `startup` | 8a47a9e, probes renamed to the new `bgood` port | 33.68 ns settling, release rows met |
| `flow` | the tree of 6767afb | setup slack 0.086 ns (slow), hold 0.119 ns (fast), 0 violations |

With the earlier logic every 7 us loss without injection raised LOCK after the return, and so did the
2 us loss, because the window that spans it outlasts the watchdog. The 7 us loss with injection
raised LOCK 2649 ns after the return, before any fresh window, and the oscillator stops gave the
freshness failures above. The logic did not change between 3d9ba04 and 48825a5.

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

### Frequency after release

The core must start at its running frequency, or its phase walks away from the aligned start before
the injection takes hold. Scratch decks of the whole macro show where it does not. They are built
from the cells of the `lock_time` folder of the CI run of ae1a8a3 (extracted core) with gamil_trim
replaced, run at the code `lock_time` picks (29, 61 and 7) with EN at 5 ns for 250 ns, and have TEST
high, so the core runs free while REF still clocks the release flip-flops. Settled values are
averages over the last 40 ns. The phase is the running sum of the period error in LO degrees from
the first IP-IN crossing after `run` rises.

| corner | vlsb at release | vbn at release | f, first cycle | f, fourth cycle | phase after 8 cycles |
|---|---|---|---|---|---|
| tt_25C_1v80 | +9.5 mV | +4.9 mV | +5.6% | +2.9% | -80 degrees |
| ss_n40C_1v62 | -35.2 mV | +2.1 mV | -19.0% | -5.0% | +208 degrees |
| ff_85C_1v98 | +34.2 mV | +7.9 mV | +13.1% | +4.4% | -132 degrees |

The frequency error follows the error of vlsb cycle by cycle, at about 1.1% per mV at ss and 0.6 to
0.9% per mV at tt, which is the LSB unit's gm/I acting on Itune. The bank returns vlsb with a time
constant of about 10 ns at ss and 12 ns at tt and ff, so the phase runs away for 6 to 8 cycles. The
other candidates are small in the same runs:

- The DAC nodes and tune nodes settle within 0.5 ns of the changeover, and vlsb moves by less than
  1 mV across it (ss, 0.2 ns steps).
- The core's amplitude is 9% above its settled value in the first cycle at ss and 2% at tt, and
  settles within two cycles.
- vinj is still 25 to 34 mV low at release at tt and ss and settles over about 50 ns, but at ss the
  frequency error is below 0.01% by the tenth cycle while vinj is still 18 mV low.

vlsb misses for two reasons. At ss the precharge starts late, because vbn itself is only up about
25 ns after EN, and the follower slows down about 80 mV short, so vlsb is still 35 mV short at
release. At tt and ff vlsb has followed the overshoot of vbn during the bias start-up, and vbn is
still 5 to 8 mV high at release. The injection tail follows vbn at once, but the DAC follows it only
with the line's time constant, so Itune over Ilevel is high until the line catches up.

Not fixed. A boost that holds vlsb on the bank's own value while held and for a while after release
cut the drift by half to two thirds but made `lock_time` worse at ff and slowed the bias start-up,
so it was not kept (see the failures below and the lock notes).

### Trim DAC

Every current in the DAC is a multiple of one LSB unit, an NMOS of W=1 um and L=4 um on the gate line
vlsb. Each of the two DACs has:

| part | units | switched by |
|---|---|---|
| fixed part | 98 | always on |
| bits 0 to 2 | 1, 2, 4 | TRIM0 to TRIM2 |
| segments 1 to 7 | 8 each | thermometer decode of TRIM5 to TRIM3 |

Because the fixed part is made of the same unit, the fixed-to-LSB ratio, and with it the trim step as a
share of f, does not depend on the value of vlsb. The step then varies with corner only through the
slope of f against the tune current, which is steeper at ff than at ss.

The unit has the area of the earlier W=2 um, L=2 um unit and runs at a higher overdrive, so the same
threshold mismatch moves its current less, and the step sigma under mismatch fell by about half
(below). vlsb is 0.825 V at tt against 0.687 V before (scratch runs below), and the DAC output still
sits 0.76 V above ground there, well clear of the units' saturation voltage. The longer unit also follows its drain voltage less. At ff
the old units carried 1.1% more than their bank diodes because the DAC output sat 0.19 V above vlsb,
and the new ones carry the bank's current to within 0.1% (scratch deck at ff_85C_1v98, code 32, DAC
current against the PMOS mirror current). With the new unit and 97 fixed units, f(32) at ff fell
from 273.63 to 263.09 MHz (3.9%) in the `trim` bench, although the ff deck shows only 1.4% less tune
current at code 32. The rest of the drop was not traced. The `supply` bench (`signoff sim
signoff/gamil.toml supply --corner tt_25C_1v80 -j 1`, extracted core) gives 2.904 mA, against
2.909 mA before.

The `trim_major` bench (`signoff sim signoff/gamil.toml trim_major --corner tt_25C_1v80 --samples 30
-j 2`, extracted core) gives the step at each segment transition over 30 mismatch samples, as a share
of f(32):

| transition | mean | sigma | three sigma | lowest, highest |
|---|---|---|---|---|
| 7 to 8 | 0.783% | 0.040% | 0.120% | 0.697%, 0.858% |
| 15 to 16 | 0.846% | 0.041% | 0.123% | 0.738%, 0.912% |
| 23 to 24 | 0.881% | 0.029% | 0.086% | 0.822%, 0.935% |
| 31 to 32 | 0.885% | 0.040% | 0.119% | 0.824%, 0.979% |
| 39 to 40 | 0.883% | 0.042% | 0.126% | 0.768%, 0.993% |
| 47 to 48 | 0.887% | 0.040% | 0.119% | 0.787%, 0.960% |
| 55 to 56 | 0.893% | 0.039% | 0.116% | 0.825%, 0.986% |

Every sample keeps its largest major step within 1% (worst 0.9928%, sample 16), against 3 of 30 above
1% with the earlier unit. The sigma fell from 0.054% to 0.094% to 0.029% to 0.042%, a factor of about
0.5, so three sigma is 0.086% to 0.126% of f(32) and still misses the 0.1% aimed for at six of the
seven transitions. The 7 to 8 step averages 0.78% here against 0.85% in the `trim` bench, which we
have not traced. Code 7 is held from EN, so a slow drift after start-up may lower it.

vlsb comes from a bank of 53 diode-connected units fed by 12 vbn units through a PMOS mirror, so an
LSB is 12/53 of a vbn unit (about 2.5 uA at typical). The feeders sit under an LVT cascode on vbn,
and the injection tail is 40 separate vbn units (see the failures below). These two keep Itune over
Ilevel close to its typical value across process, which is most of what narrowed the spread.

The bank alone cannot settle the gate line before release, since the line carries 375 units and only
53 of them are diodes. While `run` is low, an LVT follower pulls vlsb up. Its gate is a replica of
the bank made of eight small diodes (W=0.5 um, L=2 um) on two vbn units, which settles within a few
ns, and the follower (W=20 um, half of the replica's LVT diode) fades out near the final value. `go`
opens its drain at release. Scratch runs of the whole macro (extracted core, final value taken from
250 to 300 ns) give vlsb against its final value. Without REF (code 32) the release timer sets the
release, and with REF (400 MHz, code 59) the second flip-flop does.

| unit | corner | REF | bias-good, release after EN | at bias-good | bias-good + 5 ns | at release | release + 5 ns | release + 20 ns |
|---|---|---|---|---|---|---|---|---|
| W=2 um, L=2 um | tt_25C_1v80 | off | 34.6 ns, 63.0 ns | +5.4 mV | +10.0 mV | +10.0 mV | +4.4 mV | +0.3 mV |
| W=1 um, L=4 um | tt_25C_1v80 | off | 34.6 ns, 63.0 ns | +7.4 mV | +14.0 mV | +16.9 mV | +12.1 mV | +3.2 mV |
| W=2 um, L=2 um | ss_n40C_1v62 | on | 58.0 ns, 63.6 ns | +4.0 mV | +6.2 mV | +6.4 mV | +3.7 mV | +0.4 mV |
| W=1 um, L=4 um | ss_n40C_1v62 | on | 58.0 ns, 63.6 ns | -10.7 mV | -4.2 mV | -3.6 mV | -1.5 mV | -0.2 mV |

The new unit's current moves about half as much for the same step of vlsb, so in current the errors
at release are no larger than before. ff_85C_1v98 was not run with the final follower. The follower
keeps a few uA at the replica's value, so a long hold leaves vlsb high. The bank takes it back with a
time constant of 10 to 15 ns after release, against about 6 ns with the earlier unit, because the
new unit has half the transconductance on the same gate area. The same slow return shows after a
trim change that switches on several units at once, so the `trim` bench holds a code reached by a
jump for 100 ns.

### REF coupling

gamil_inject couples REF onto gate_i through two 22 um MIM plates (about 1 pF each) and holds gate_q
with two equal plates to VSSA, so both gates see the same load and settle together. Both gates take
vinj through 2 kOhm `res_high_po` resistors. In test mode the series switch XSR opens and the shunt
switch XSS grounds the plates' REF side, and the two gates are tied. The switches sit on the REF
side of the plates, at the pin's DC level.

The lock range follows the REF voltage across the two gates against the core's tail current. Scratch
runs of the whole macro at ff_85C_1v98 (extracted core, code 32, REF at 547.2 MHz, 20 mV behind
50 Ohm, fundamental over the last period of a 160 ns run) give:

| gamil_inject | REF pin | plate side | gate_i | gate_i - gate_q | share of the pin | pin admittance |
|---|---|---|---|---|---|---|
| before (XSR 4 um, 2 kOhm) | 19.63 mV | 18.79 mV | 16.43 mV | 15.80 mV | 80.5% | 0.31 mS + j 0.82 mS |
| now (XSR 16 um, 2 kOhm) | 19.67 mV | 19.46 mV | 17.00 mV | 16.36 mV | 83.2% | 0.27 mS + j 0.99 mS |

The series switch lost more than expected. The bias resistors draw a current in phase with the gate
voltage, and that current passes the switch in phase with its resistance, so the 4 um switch lost 4%
of the pin voltage at ff. At 16 um it loses 1.1%, and the share across the gates rose by 3.5%. The
pin's input capacitance is now 286 fF (239 fF before), which puts its pole with the 50 Ohm source at
11.1 GHz, and the pin keeps 98.4% of the source voltage at 547 MHz. The input was not measured at
400 MHz or at the other corners.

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

The spread table above was taken on the schematic with the earlier DAC unit. The `trim` bench
(extracted core) gives, before the change (the integration notes) and with the W=1 um, L=4 um unit
and 98 fixed units:

| corner | unit | f(32), MHz | down, up | largest step | code nearest 200 MHz |
|---|---|---|---|---|---|
| tt_25C_1v80 | before | 212.40 | 27.92%, 27.40% | 0.887% | 25 (199.32 MHz) |
| tt_25C_1v80 | now | 208.61 | 27.42%, 27.12% | 0.895% | 27 (199.60 MHz) |
| ss_n40C_1v62 | before | 165.00 | 24.97%, 24.03% | 0.789% | 60 (200.82 MHz) |
| ss_n40C_1v62 | now | 165.24 | 24.77%, 23.90% | 0.801% | 59 (199.65 MHz) |
| ff_85C_1v98 | before | 273.63 | 30.48%, 30.44% | 0.991% | 4 (200.42 MHz) |
| ff_85C_1v98 | now | 265.56 | 29.95%, 30.18% | 0.993% | 6 (200.55 MHz) |

The commands are `signoff sim signoff/gamil.toml trim --corner CORNER -j 1`. The ratio of the
highest to the lowest f(32) at the three corners falls from 1.66 to 1.61. Both trim ranges at ss_n40C_1v62
still miss 25%, and the 98th fixed unit took 0.2% and 0.1% more from them. The crossings were
not run again with the new unit. With the earlier unit the scratch runs above gave f(2) and f(61)
of 193.2 and 329.3 MHz (ff, 85 C, 1.62 V), 218.6 MHz at code 61 (ff, 85 C, 1.80 V, R and C high,
where f(32) is 173.1 MHz), 202.2 and 338.5 MHz (ss, -40 C, 1.80 V, R and C low), and 155.6 and
251.4 MHz (ss, -40 C, 1.62 V). There code 2 of the ss, -40 C, 1.80 V case was 2.2 MHz above 200 MHz,
just over one step. The lower f of the new unit should help that case, but this was not run.

### Lock range

The `core` row takes the lock range of the core alone at code 32, read at the core outputs, with the
blocks around it from their schematics (`signoff sim signoff/gamil_core.toml core --corner CORNER
-j 1`). At ff_85C_1v98 it was 2.75% in the CI run of commit 3628287 (code 32 at 273.6 MHz), and it is
now 3.0% (up 3.25%, down 3.0%) with the wider series switch and the new DAC unit (code 32 at
265.55 MHz). The bench brackets each edge in steps of 1% and bisects twice, so the figure is a locked
offset and the edge lies less than 0.25% beyond it. The margin is small: -3.25% does not lock. Part
of the gain may come from the lower f(32) of the new unit rather than from the 3.5% more REF across
the gates, and no run separates the two. The tt and ss rows (5.75% and about 5% before) were not run
again. With the new buffer, the CI run of commit ae1a8a3 gives 3.25% at ff_85C_1v98 (code 32 at
261.6 MHz), 4.5% at tt_25C_1v80 and 6% at ss_n40C_1v62, and `signoff run signoff/gamil_core.toml` passes.

`lock_time` at ss_n40C_1v62 (`signoff sim signoff/gamil.toml lock_time --corner ss_n40C_1v62 -j 1`,
extracted core, code 59) gives:

| gamil_trim | gamil_inject | worst lock time | spread over the enable instants |
|---|---|---|---|
| W=2 um, L=2 um units | XSR 16 um | 112.3 ns | 5.8 ns |
| W=1 um, L=4 um units, follower W=10 um | XSR 16 um | 124.4 ns | 35.9 ns |
| W=1 um, L=4 um units, follower W=20 um | XSR 16 um | 107.3 ns | 6.0 ns |

The first row was run from a copy of this tree with the earlier gamil_trim netlist. It matches the CI
run of commit 3628287 (112.3 ns), so the wider series switch alone does not move the lock time.
`lock_range` at ff_85C_1v98 (`signoff sim signoff/gamil.toml lock_range --corner ff_85C_1v98 -j 1`,
extracted core) now picks code 6 (200.53 MHz) and gives 3.75% on both sides, against 3.75% up and
3.5% down at code 4 in the CI run. `lock_time` at ff_85C_1v98 (same command, code 6) gives 120.1 ns
with a spread of 32.9 ns, against 51.0 ns and 7.8 ns at code 4 in the CI run. This is a regression of
the final design that we have not fixed. A scratch run as in the trim DAC table (ff_85C_1v98, REF on)
puts vlsb 34.2 mV high at release, 23.5 mV at 5 ns and 6.0 mV at 20 ns, against 18.1, 7.6 and
0.6 mV with the earlier unit (code 4). The overshoot is about as large in current, but the slower
bank keeps the tune current high for longer, which is the likely cause. A follower that fades out
lower at ff, or a faster bank, is the next step. The run from the copy with the earlier gamil_trim
was not made at ff. `lock_range` at tt and ss, `weak_lock`
at every corner (a run at ff was stopped unfinished), and `lock_time` at tt were not run again.

### Failures

- **Large DAC units cannot settle at enable.** A first DAC with 4 um2 units (W=1 um, L=4 um) and the
  fixed part built from the same unit puts about 340 units, 8 to 9 pF, on the LSB gate line. Fed by the
  20 uA LSB bias, that line reached only 0.69 V of its 0.75 V 190 ns after EN in a scratch run of the
  whole macro at typical (schematic). A plain diode bank cannot fix this within the supply budget,
  because each unit's gate charge over its own current is about 8 ns, so the line slews for at least
  that long times the ratio of all units to bank units. Fixed by the precharge follower described
  above, first with W=2 um, L=2 um units for a lower gate voltage and more follower headroom. The
  units went back to W=1 um, L=4 um for matching, with a follower twice as wide.
- **Precharge follower left vlsb high.** With the replica made of full LSB units, the replica itself
  slewed as slowly as the line, and vlsb was 19 mV short 5 ns after bias-good at typical. With small
  replica diodes and a follower half as wide as the replica diode, vlsb overshot its final value by
  11 mV at release (typical, scratch). The follower then became a quarter of the replica diode, with
  thirteen diodes. With the W=1 um, L=4 um units it is half of the replica diode again, with eight
  diodes of L=2 um (see below), which leaves the errors in the table above. Not fully fixed. A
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
  25% up range at ss and the 1% step at ff. We chose 97 fixed units, which met the step at every
  corner and left the up range at ss at 24.3%. The W=1 um, L=4 um unit needs 98 (see below). A
  smaller tail for a higher Itune over Ilevel (34 units) lowered the slope but widened the spread to
  1.76 and cut the range at ss to 22.8%.
- **Core spread wider than planned.** The plan put f(32) between 0.82x and 1.28x of typical. The
  first cut gave 0.72x at ss_n40C_1v62 and 1.38x at ff_85C_1v98 in the `trim` bench, a ratio of 1.91
  over corners and crossings, and code 63 stopped at 184.6 MHz at ss. The causes and the fix are in
  the spread table above.
- **Fixed-to-LSB ratio moved with corner.** With a fixed part of vbn units and a 1 um by 1 um LSB, the
  ratio drifted +7.6% at ss and -4.3% at ff from drain-voltage differences in the L=1 um mirrors, and
  the largest step at ff_85C_1v98 was 1.01%. The fixed part is now made of LSB units.
- **Trim steps under mismatch.** With 1 um by 1 um units and binary upper bits, the `trim_major` bench
  (schematic, 30 mismatch samples at typical) gave worst steps of 0.50% to 1.55%, and 15 samples
  exceeded 1%. With 4 um2 units (W=2 um, L=2 um) and thermometer segments, 3 of 30 samples exceeded
  1% (worst 1.033%) in the CI run of commit 3628287 (extracted core), and a stopped run of 20 samples
  gave a step sigma of 0.054% to 0.094% of f(32) at the seven transitions. The unit ran in moderate
  inversion. It is now W=1 um, L=4 um, at about twice the overdrive (see the trim DAC above).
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
  (9 mV between oip and oin). Bias-good now also waits for the boost copies to finish, and the
  `release_bias_ready` row holds vbn, vinj and vcml within 5% of final when `run` rises.
- **Trim bench measured code 0 during start-up.** Without REF the release timer lets the core go about
  100 ns after EN at ss_n40C_1v62, inside the first measuring window, which raised f(0) and cut the
  down range by about 1%. The `trim` bench now holds code 0 until 200 ns.
- **More coupling plates delayed bias-good.** Four plates on each gate with 2 kOhm resistors raised
  the REF share across the gates from 80.5% to 88.2% of the pin at ff, and so did three plates each
  with 3 kOhm (scratch runs like those of the table above). In a scratch run at ss_n40C_1v62
  (extracted core, REF on, code 32) they moved bias-good from 58.0 ns to 90.1 ns and 74.7 ns after EN,
  because the vinj boost is sized for about 4.5 pF of gates and plates. The plates stay at two.
- **Plate moved from gate_q to gate_i.** Three plates on gate_i and one on gate_q (7 kOhm on gate_q
  for the same settling) keep the vinj load, but gate_q then follows gate_i through the injection
  pair's common source (1.9 mV against 0.7 mV), and the share across the gates rose only from 80.5%
  to 81.9%. Dropped.
- **4 kOhm gate resistors upset the vinj boost.** With 4 kOhm the share rose to 84.6% and the core
  alone at ff locked over +3.0% and -3.0%, but not +3.25% (`core` bench, extracted core, code 32 at
  265.75 MHz, stopped before the last bisection of the lower edge). The `startup` bench then gave a
  bias error of 6.08% at release at ff_85C_1v98, against 5% allowed and 3.17% with 2 kOhm, because
  the boost sense sees vinj reach its target while the gates behind the larger resistors still draw
  charge. At ss the gates were still 22 mV low at release. The resistors are back at 2 kOhm.
- **1 kOhm gate resistors shunted the gate.** With four plates a side and 1 kOhm to keep the gates'
  settling time, the resistors drew about as much current as the gate capacitance, and the series
  switch lost 8.5% of the pin voltage. The gate amplitude rose only 2.8%.
- **Replica too low for the longer units.** With the replica diodes lengthened to L=2 um to track the
  new unit, thirteen of them sat 50 mV below vlsb at tt and the follower stopped early (vlsb 28 mV
  low 5 ns after bias-good). Six sat 52 mV above and left vlsb 21 mV high at release. Eight sit 10 mV
  above at tt.
- **Longer units steepened the top steps at ff.** With 97 fixed units the W=1 um, L=4 um unit gave a
  largest step of 1.0045% at ff_85C_1v98 (60 to 61) in the `trim` bench (extracted core), against
  0.991% with the old unit. The old steps were flat near 0.98% over the upper half of the codes,
  while the new ones rise from 0.92% to 1.0%, probably because the old units lost current as the DAC
  output fell at high codes (not checked). 98 fixed units bring the step to 0.993% and cost 0.2% of
  the down range and 0.1% of the up range at ss.
- **Trim bench read the step after a jump too early.** The first `trim_major` run with the new units
  gave major steps of 0.52% to 0.79%, well below the nominal 0.85%, in each of the six samples it
  finished. After the jump from code 8 to 15, seven units leave triode and hand their channel charge to vlsb, which the bank
  returns with a time constant of 10 to 15 ns, so f(15) was still about 0.3% high at the end of the
  50 ns hold. The bench now holds a code reached by a jump for 100 ns.
- **Precharge follower too weak for the longer units.** With the follower at W=10 um the new units
  left vlsb 12.8 mV low at release at ss_n40C_1v62 with REF (scratch run as in the table above), and
  `lock_time` at ss gave 124.4 ns against 112.3 ns in the CI run of commit 3628287, with a spread of
  35.9 ns over the enable instants. A follower of W=20 um leaves 3.6 mV, and `lock_time` at ss then
  gives 107.3 ns. With nine replica diodes as well it left 6.3 mV low at ss and 12.7 mV high after a
  long hold at tt, so the replica stays at eight.
- **LSB boost.** A copy of the LSB bias at three times its current (36 vbn units under an LVT
  cascode, a PMOS mirror of W=384 um, L=1 um, and 159 LSB units as diodes) hung on vlsb through an
  LVT switch while held and until a 100 kOhm, 0.45 pF timer on `go` ran out, 38 ns (ss), 27 ns (tt)
  and 21 ns (ff) after release. Its gates were cut from vbn before being grounded, and a half-size
  dummy switch took back the series switch's channel charge (a 3 mV dip in vlsb without it). In the
  scratch decks above it took the phase after eight cycles from -80, +208 and -132 degrees to -44,
  +106 and -42 degrees at tt, ss and ff, with the first-cycle error still +3.7%, -15.6% and +5.5%,
  because vlsb at release barely moved (+10.0, -50.4 and +28.7 mV). A mirror of L=0.5 um had left
  vlsb 1.6 mV low at ss while the boost was on, because its output ran at another drain voltage than
  its diode. `lock_time` improved at tt and ss but gave a narrow peak of 150.7 ns at ff (lock notes).
  Its gates on vbn (about 1.4 pF) while held slowed the bias start-up at ss, `startup` going from
  42.4 to 43.0 ns, with the EN pulse case from 30.5 to 43.0 ns and the supply ramp case from 16.5
  to 32.1 ns (`signoff sim signoff/gamil.toml startup
  --corner ss_n40C_1v62 -j 1`, against the CI run). `supply` at tt was unchanged at 2.911 mA. Not
  kept. With the drift this small, the start phase rather than the drift decided which enable
  instants slip, so a boost wants the release edge chosen again at every corner, and a lighter load
  on vbn.
- **Boost cut at release.** The first boost was switched off at release. With its supply cut by
  a PMOS switch, the gate charge of its feeders and cascode pulled vbn down by 15 to 23 mV at
  release. With its gates cut from vbn instead, the phase after eight cycles only fell from -80 to
  -62 degrees at tt and from -132 to -114 degrees at ff, and rose to +306 degrees at ss, where the
  extra 5.4 pF of diode gates slowed the slew and a W=96 um, L=1 um mirror ran out of headroom. The
  LSB boost above then stayed on for 20 to 40 ns after release.
- **Stronger follower with the boost.** A follower as wide as XRL (W=40 um) took the phase after
  eight cycles at ss from +118 to +104 degrees but worsened tt from -32 to -44 degrees and ff from
  -48 to -59 degrees (boost mirror at L=0.5 um), because it leaves vlsb higher at release there.
- **Stronger precharge follower.** Doubling the replica chain and the follower at the same density
  halved the drift at ss (+100 degrees after eight cycles, vlsb 23 mV low at release) but doubled it at
  tt (-175 degrees, vlsb 25 mV high), because the follower's residual current lifts vlsb further
  once it reaches the replica. Dropped. A replica follower cannot meet a few mV at every corner. A
  release that waited for vlsb to come within 5 mV of final would come 17 to 27 ns later (vlsb in the
  same decks), which leaves no room for the 100 ns aim.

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
| bgood | done latch and two vbn units above 80% of final | release cell, self-test logic reset |

Bias-good rises only when the done latch is set, which needs the minimum boost time and both
output senses, and when two vbn units carry 80% of their final current. Each sense device carries
three to five times its pull-up when its output is settled, so a sense node falls fast and clear of
mismatch, a few percent before its output reaches final. The minimum boost time (about 22 ns at ff
and 35 ns at ss) then lets the injection gates behind their resistors catch up with vinj. The
`startup` bench prints the worst error of vbn, vinj and vcml against their final values at the
instant `run` rises (`release_bias_error_pct`, at most 5%), after the EN edge and after a 5 ns EN
pulse.

| corner | settle_ns | release after EN, ns | bias error at release | vbn unit, uA |
|---|---|---|---|---|
| tt_25C_1v80 | 33.7 | 35.1 | 4.27% (vcml) | 11.07 |
| ss_n40C_1v62 | 42.4 | 48.6 | 3.62% (vinj) | 6.35 |
| ff_85C_1v98 | 27.7 | 27.1 | 4.00% (vcml) | 18.08 |

The first three columns come from `signoff sim signoff/gamil.toml startup --corner CORNER -j 1`
(extracted core, other cells from their schematics, no mismatch), the last from the bias alone in
a scratch deck. Before the sense and timer changes the release came 40.1, 63.6 and 32.1 ns after
EN. The worst error at tt and ff is vcml after the EN pulse, where `run` rose only 3.5 and 3.2 ns
after bias-good, within the vcml step at drop-out (see Failures). The margin there is about 1%.

The crossings (`signoff sim benches/crossings.toml startup --corner CORNER -j 1`, same cells) give:

| crossing | settle_ns | release after EN, ns | bias error at release |
|---|---|---|---|
| ff_85C_1v62 | 31.8 | 34.9 | 3.15% |
| ff_85C_1v80_rchigh | 36.4 | 42.6 | 3.35% |
| ss_n40C_1v80_rclow | 44.7 (ramp) | 32.6 | 3.53% |
| ss_n40C_1v62_rctyp | 81.3 (ramp), 37.6 after the EN edge | 45.8 | 2.26% |

The last crossing misses the 50 ns of the `startup` row on the supply ramp, where the same cells
before these changes gave 44.9 ns. A rerun on this tree gave the same 81.3 ns. A kick that
starts the loop during the ramp there also brings bias-good up early at tt and ff, and the
`startup` bench then prints no `release_held_on_ramp` figure at those corners (see Failures), so
this miss stays open. The crossings are not part of the CI run.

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
plain tree was not simulated. Because they stay, the `startup` bench also runs under 30 mismatch
samples at ss_n40C_1v62 and ff_85C_1v98 (row `startup_mismatch`, at most 50 ns). The table comes
from `signoff sim signoff/gamil.toml startup_mismatch --corner CORNER --samples 30 -j 2` (extracted
core, other cells from their schematics).

| corner | settle_ns, range | worst sample | release after EN, ns |
|---|---|---|---|
| ss_n40C_1v62 | 40.8 to 49.0 | 24 | 46.0 to 51.2 |
| ff_85C_1v98 | 26.6 to 29.9 | 24 | 27.0 to 29.6 |

At ss the margin is thin. In sample 24 the probe current overshoots by 30% after the kick, the
loop then settles slowly, and the current is still 11% high when the copies drop out 42 ns after
EN. It enters the 5% band 49.0 ns after EN. The same overshoot sets the nominal 42 ns.

Samples 9 and 18 of the CI run give 41.5 and 47.2 ns. The sizes changed but no device was added,
so every device draws the same offset in threshold sigmas as before.

The `supply` bench gives 2.916 mA at tt_25C_1v80 (`signoff sim`, extracted core), against 3 mA.
That is 7 uA above the 2.909 mA before the sense changes, from the doubled current sense of
bias-good, the only sense that runs after the boost. The `powerdown` bench at ff_85C_1v98 gives
0.037 uA (at most 2 uA) with idd_drift_ua of 0.0001 uA.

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

- **Start-up under mismatch at ss.** In the CI run of commit 3628287 the `startup_mismatch` bench (30
  samples each at ss_n40C_1v62 and ff_85C_1v98, EN edge and a 5 ns EN pulse) gave sample 9 at
  66.5 ns against 50 ns, and sample 18 whose core was never released within the 330 ns run.
  `signoff sim signoff/gamil.toml startup_mismatch --corner ss_n40C_1v62 --samples 30 -j 2`
  (extracted core, other cells from their schematics) gave the same two samples. Scratch copies of
  their decks, which also saved the bias nodes and printed every device's `delvto`, showed two
  causes.
  - Sample 18: `cml_sense` sat at 0.59 V, half on, for the whole run, so `settled` never rose.
    XSCN (W=2 um, L=0.5 um, 2.6 sigma) had its threshold 8.7 mV high and XSCP 2.4 mV low. The
    sense device carried only 1.5 times its pull-up, about 11 mV of margin at ss. XSCN is now
    W=4 um, three times its pull-up. The vinj sense (XSIN W=8 um against XSIP at 8.5 uA) and the
    current sense of bias-good (XGP and XGN at twice their size, same ratio) got the same treatment,
    which also makes each node fall within a few ns at ss.
  - Sample 9: the vbn copy hangs on `bias_p`, but the main vbn branch on `vbn_line`. XBP had its
    threshold 6.3 mV low (3 sigma) and XBN1 4.9 mV low, so the copy held the probe current 4.3% low,
    and its drop-out 66 ns after EN added 1.2%. The copies now drop out about 43 ns after EN at ss
    (see the release time below), before the 50 ns limit, and the main branch then pulls vbn back
    within a few ns. The copy error itself remains, and it now only decides how the band is entered.
- **Late start on a supply ramp at a crossing.** After the sense and timer changes the `startup`
  bench at the ss_n40C_1v62_rctyp crossing (`signoff sim benches/crossings.toml startup`) gave
  ramp_settle_ns of 81.3 ns against 44.9 ns before. On the 1 us ramp with EN following the supply,
  the loop did not start during the ramp in either design. The kick node sat at about 0.69 V, near
  the threshold of XKICK, and the loop crept up only after the ramp ended, 48 ns later instead of
  12 ns. The smaller timer capacitor on `en_buf` turned XKPRE off earlier on the ramp and left the
  kick 15 to 25 mV lower. XKCAP at 0.13 pF instead of 30 fF started the loop at 1.3 V during the
  ramp (scratch copy of the ramp), but then the kick held on after EN. The `startup` bench at
  ss_n40C_1v62 gave 67.2 ns after the EN edge, and after the EN pulse the bias never started again,
  so XKCAP stays at 30 fF. The two attempts below failed as well, and the crossing still misses
  on the ramp.
- **Separate ramp kick.** In commit cafd740 a second kick device (XRKICK, W=4 um, L=1 um, through
  XKSW) had its gate on its own node, armed by a 0.1 pF MIM capacitor from VDDA. That node was
  emptied by en_b while EN was low and cleared by gate_n like kick, so it held no charge when EN
  rose, and the EN edge and the EN pulse did not move (settle_ns of 33.7, 42.3 and 27.7 ns at tt,
  ss and ff). On the ramp the node rose to 90% of VDDA and the loop started as soon as en_buf rose,
  so ramp_settle_ns was 0 at the three sign-off corners and at all four crossings. But bias-good
  then rose early in the ramp at tt and ff as well, at 1.31 V (73% of the final supply) at
  tt_25C_1v80 and 1.24 V (62%) at ff_85C_1v98. The `startup` bench judges `run` on the ramp only
  above 75% of the final supply, so it printed no ramp_held_run_pct, and `release_held_on_ramp` was
  not measured at tt, ff, ff_85C_1v62 and ff_85C_1v80_rchigh. In the saved waveforms `run` stayed
  below 0.003% of the supply from half supply until bias-good. The release timer also ran at a
  lower supply, and `release_timer` at ss rose from 40.0 to 46.5 ns (at most 50). The same version
  gave 0.0315 uA in `powerdown` at ff_85C_1v98 and 2.911 mA in `supply` at tt. All these figures
  come from `signoff sim` of the named benches (extracted core, other cells from their schematics).
  With 30 mismatch samples (`--samples 30 -j 2`) `startup_mismatch` gave 39.1 to 48.2 ns at
  ss_n40C_1v62 and 26.6 to 29.3 ns at ff_85C_1v98, sample 24 the worst at both. The ramp kick was
  taken out.
- **Wider kick precharge.** XKPRE at W=4 um instead of 1 um lifted kick on the ramp at ss by only
  10 mV (0.636 V at 700 ns), because XKPRE sits near its own threshold while en_buf lags. In
  scratch copies of the ramp part of the `startup` deck the probe current entered the 5% band about
  56 ns after the ramp at ss_n40C_1v62_rctyp, and bias-good at ff_85C_1v98 came 30 ns earlier, at
  768 ns, only 18 ns after the supply passed 75% of its final value.

  Every change we tried moves the start at ff about as much as at ss. With the present kick the loop
  creeps up about 280 ns after en_buf rises at both corners (en_buf rises at 750 ns at
  ss_n40C_1v62_rctyp and at 480 ns at ff_85C_1v98, scratch copies of the ramp deck), and at
  ff_85C_1v98 bias-good rises 48 ns after the supply passes 75%. A threshold or a coupling ratio
  cannot start the loop earlier at ss and not at ff, because every threshold is lower at ff. Nor can
  the bias state gate bias-good, because at ff_85C_1v98 the loop passes through the state it holds
  at ss and 1.62 V when the supply is at 1.48 V (gate_p at 0.375 V against 0.367 V).
- **Stronger kick clear.** XKCLR at W=2 um clears the kick earlier, so `gate_n` no longer overshoots
  (0.91 V against 0.94 V), but `bias_p` and the boost gates then charged much more slowly. In a
  scratch copy of the mismatch deck at ss (no mismatch) vinj was at 0.15 V 24 ns after EN against
  0.80 V, and the probe current entered the 5% band 43.7 ns after EN against 42.7 ns. The overshoot
  is what charges the boost gate line fast, so XKCLR stays at W=0.42 um.
- **Shorter boost timer at ff.** With the timer capacitor at 0.29 pF and the old matched timer
  inverter, the `startup` bench at ff_85C_1v98 released the core 24.5 ns after EN with vinj 9.28%
  low. The copies dropped out 19 ns after EN while the injection gates behind their resistors
  still lagged vinj, and vinj fell 0.2 V to their level. In a scratch copy of the deck (EN edge
  only) with 0.45 pF the copies dropped out 26 ns after EN and vinj was 1.16% high at release.
  The timer inverter now has a PMOS five times its NMOS, which lifts the threshold more at ff (low
  thresholds) than at ss, so 0.34 pF gives about 22 ns at ff and 35 ns at ss.
- **vinj sense too early.** XSIN at W=12 um (seven times its pull-up) released the core 46.0 ns after
  EN at ss, but with vinj 4.46% low (scratch copy of the `startup` deck, EN edge only). At W=8 um
  the release is 48.6 ns with vinj 3.62% low, and at W=6 um 51.1 ns with 2.71%. vinj still charges
  its loads near the end of the boost, and the release moves in steps of one `ref_clk` period. We
  kept W=8 um.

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

The `startup` runs of the first table in this section print the figures below. The release at
ss comes 48.6 ns after EN, against the 45 ns we aimed for. The 15 ns gained at ss should take
lock_time at ss from 112 ns to about 97 ns, but the `lock_time` bench was not rerun.


| figure | tt_25C_1v80 | ss_n40C_1v62 | ff_85C_1v98 | row |
|---|---|---|---|---|
| release after EN, ns | 35.1 | 48.6 | 27.1 | |
| bgood to run, ns | 5.91 | 5.72 | 3.22 | |
| run rise 10-90%, ps | 66.7 | 86.3 | 76.2 | `release_edge`, at most 100 |
| release to first core transition, ns | 1.67 | 2.59 | 1.29 | |
| release after the 5 ns EN pulse, ns | 32.5 | 45.9 | 26.9 | |
| flip-flops and timer at the pulse end, % of VDDA | 0.029 | 0.029 | 0.030 | `release_clear`, at most 10 |
| run on the 1 us ramp before bgood, % of VDDA | 0.0006 | 0.0004 | 0.0006 | `release_held_on_ramp`, at most 10 |
| bgood to run with no reference (timer), ns | 30.5 | 40.0 | 24.1 | `release_timer`, 20 to 50 |

On the ramp, run is judged once the supply passes 75% of its final value. Below about 60% at ss no
gate switches and every node sits at a leakage divider, and run read up to 29% of the supply there.

- **Core start read from the held state.** The held core sits latched with IP high, so the bench's
  first rise of the differential output through half swing came before release. The bench now
  times the first fall after `run` rises.

## Buffers

Each buffer is a CML pair whose outputs are AC-coupled (390 fF) into self-biased inverters, one per
side. A `res_high_po` feedback resistor (77 kOhm, in series with a transmission gate) from each
inverter's output to its input holds the input near that inverter's own trip point at every corner,
so the CML swing only has to clear that point. A second inverter drives the 50 fF pin, and `clk` is
a third, small inverter on `outn`. The self-biased inverters and the pin drivers pair a regular NMOS
with a low-threshold PMOS (`pfet_01v8_lvt`), so they stay out of deep weak inversion at
ss_n40C_1v62. The input coupling (250 fF, 14.7 kOhm to vcml) is the same as in
the first cut, and the pair keeps its 7 um2 of gate area, so the core sees about the same load.

| device | size (um) | reason |
|---|---|---|
| CML pair | 28/0.25, nf=2 | same gate area and offset as 14/0.5, more gain at ss, -40 C |
| CML loads | `res_high_po` 1.41/28, 6.65 kOhm | keeps the pair out of triode at ff, 85 C, 1.62 V |
| CML tail | 21 units of 2/1, 210 uA at tt | unchanged |
| self-biased NMOS | 3/1 | 3 um2 for I/Q matching |
| self-biased PMOS | `pfet_01v8_lvt` 8/1.5, nf=2 | drive at ss, trip point near mid-supply, 12 um2 against its larger mismatch |
| feedback | `res_high_po` 0.69/161 (77 kOhm), gate 2/0.5 and 4/0.5 | light load on the inverter output |
| driver NMOS | 2/0.15 | falling pin edge |
| driver PMOS | `pfet_01v8_lvt` 5.6/0.5, nf=2 | overdrive at ss for the rising pin edge, 2.8 um2 against its offset |

| state | self-biased inputs | pins IP, IN, QP, QN | osc_clk |
|---|---|---|---|
| EN high | trip point, CML swing around it | toggle | toggles |
| EN low | VDDA, feedback open | VDDA | VSSA |

Note that the pins sit high in power-down, where the first cut held them low.

### Cold corner

At ss_n40C_1v62 the threshold voltages of the two inverter devices add up to nearly VDDA, so at its
trip point the inverter is in weak inversion and draws about 0.2 uA. Its output then moves only by
the charge that the peaks of the input swing deliver in each half period. Before this change the
`buffer` bench at ss (extracted core, code 32, 165 MHz) showed the mechanism in a copy of its deck
that also saves the inverter outputs. The pins toggle from 50 to 125 ns, while the feedback is still
settling and the input is off its trip point. Once the input sits at the trip point (0.597 V) it
swings from 0.36 to 0.82 V, but the inverter output only from 0.43 to 0.82 V around the same mean,
because no DC current flows in the feedback resistor. The driver (2/0.15 and 4/0.15) trips at
0.724 V, so it sees only the tips of the output swing, and the pins stay between 1.14 and 1.62 V. The
margin row cannot see this, because it is measured at the inverter input, so the `buffer_edges` row
now counts the pin edges as well.

That fix raised all three terms. The L=0.25 pair gave more CML swing at ss, where the pair is not
fully switched. Shorter, folded inverter devices (4/0.5 and 16/0.5) and the 77 kOhm resistor put less
load on the inverter output, so the same charge moved it further. An equal-width driver (2/0.15)
tripped at 0.717 V at ss, about 100 mV above the inverter's trip point (0.618 V). The pins then
toggled, but the inverters stayed in weak inversion, which later set the I/Q error at ss (see
Failures). The smaller CML loads cost some of the swing at ss, but they keep the
pair out of triode at ff_85C_1v62 (see Failures).

### Results

The margin is the swing at the self-biased inputs beyond the trip point of a replica inverter, the
smaller side of the four inputs, from 300 to 400 ns of the `buffer` bench (whole macro, extracted
core, code 32, reference on). The edge count is the smallest number of rising mid-supply crossings
among the four pins in the same window. Each row is one `signoff sim` run of that bench at that
corner, the three sign-off corners from `signoff/gamil.toml` and the crossings from
`benches/crossings.toml`.

| corner | margin (mV) | trip point (V) | edges_min in 100 ns |
|---|---|---|---|
| tt_25C_1v80 | 370.7 | 0.871 | 20 |
| ss_n40C_1v62 | 223.2 | 0.763 | 16 |
| ff_85C_1v98 | 319.9 | 0.987 | 26 |
| ff_85C_1v62 (crossing) | 213.4 | 0.835 | 25 |
| ff_85C_1v80_rchigh (crossing) | 368.5 | 0.909 | 17 |
| ss_n40C_1v80_rclow (crossing) | 309.9 | 0.834 | 26 |
| ss_n40C_1v62_rctyp (crossing) | 245.3 | 0.763 | 20 |

With the regular-threshold inverters (4/0.5 and 16/0.5) and the 2/0.15 drivers the same runs gave
301.1, 249.7 and 244.7 mV at tt, ss and ff, and 180.9, 315.0, 283.3 and 275.2 mV at the crossings.
The larger inverter gate takes more of the CML swing at ss, and the margin falls there by 27 mV.

In scratch copies of the `iq_phase` deck without mismatch (each corner at its code, 29, 61 and 7,
outputs from 350 to 450 ns) every pin swings from rail to rail within 10 mV, and the pin duty cycle
is 49.5 to 50.5% at tt, 52.4 to 52.9% at ss and 47.2 to 48.6% at ff. The regular-threshold
inverters gave 51.0 to 51.2%, 43.5 to 44.6% and 49.7 to 49.9%.

Before the self-biased inverters, the threshold-crossing buffer on the same extracted core gave
197.1 mV at ff_85C_1v98 and 130.0 mV at ff_85C_1v62 (copies of those two bench decks with the old
subcircuit and replica), and 220.1 mV with no pin edges at ss.

A low bias current was checked with the regular-threshold inverters in copies of the `buffer` deck
at ss_n40C_1v62 (extracted core). A 7% longer beta-multiplier resistor lowers every bias current by
about 9%, three times the sigma of the present bias. A 26% longer one lowers it by about 29%, but
then the core stops (see Failures), so the low case is run on the buffer alone, with its tail device
narrowed from 42 um to 30.66 um and the core and the rest of the bias at nominal. The tail current
is the mean from 80 to 400 ns of the `xbufi` tail, and the core swing is the range of `oip` from 300
to 400 ns. The nominal row comes from the same copy of the deck with nothing changed.

| case | CML tail (uA) | core oip (V) | margin (mV) | edges_min | pins (V) |
|---|---|---|---|---|---|
| nominal | 118.8 | 1.413 to 1.524 | 249.7 | 16 | -0.005 to 1.628 |
| bias resistor 7% longer | 107.3 (-9.7%) | 1.439 to 1.525 | 179.3 | 16 | -0.002 to 1.618 |
| buffer tail 27% narrower | 80.5 (-32.3%) | 1.414 to 1.524 | 176.1 | 16 | -0.001 to 1.618 |
| bias resistor 26% longer | 84.2 (-29.1%) | 1.509 to 1.513 | 0.2 | 0 | 1.614 (core stopped) |

The narrowed tail loses more current than its width, because its drain sits lower, so that case is
32% low rather than 27%. At tt_25C_1v80 the core keeps running with the 26% longer resistor, and the
same change in a copy of the tt bench deck gives a tail of 145.4 uA, a core swing of 1.569 to
1.682 V, 177.1 mV of margin and 20 edges, with every pin from -0.001 to 1.805 V. The nominal tail at
tt was not measured in this tree.

With the present inverters the narrowed-tail case was run again in a scratch copy of the `iq_phase`
deck at ss_n40C_1v62 without mismatch (15 tail units, 30 um, code 61). The inputs swing 167.7 mV
beyond the replica's trip point on the smaller side, against 211.8 mV at the nominal tail in the
same deck, every pin swings from rail to rail, and the outputs lock. The bias-resistor cases were not
run again.

The `supply` bench (tt_25C_1v80, extracted core, one `signoff sim` run) gives the figures below.
`inverter_ma` is the mean NMOS drain current of the four self-biased inverters, which equals the mean
PMOS current and includes the charge moved into the driver gates and the feedback current,
`inverter_source_ma` is the mean PMOS current as a check, and `crowbar_ma` is the mean of the smaller
of the two at each instant.

| inverters | idd_ma | inverter_ma | inverter_source_ma | crowbar_ma |
|---|---|---|---|---|
| present (low-threshold PMOS) | 2.954 | 0.1110 | 0.1110 | 0.0189 |
| regular-threshold, 4/0.5 and 16/0.5 | 2.907 | 0.0789 | 0.0788 | 0.0035 |

The four inverters now draw 11 uA more than their 0.1 mA budget line, and the supply current stays
46 uA under the specification's 3 mA. In a scratch copy of the deck that reads each device of the
`xbufi` p side, each self-biased inverter draws 27.8 uA and each driver 22.6 uA in its NMOS and
24.7 uA in its PMOS, against 19.6, 19.9 and 19.7 uA with the regular-threshold devices. The driver
current is mostly the 50 fF pin load, about 18 uA at 200 MHz. The `supply` bench was not run at ss
or ff.

The CML stage did not change, so the core sees the same load and the free-running frequencies do not
move. The trim and lock benches were not run for this change outside the CI run.

The `powerdown` bench (one `signoff sim` run at each corner named) gives 0.058 uA at ff_85C_1v98,
with a drift of 0.0003 uA between its second and third us, and 0.0015 uA at ss_n40C_1v62. The
regular-threshold inverters gave 0.031 uA at ff in CI. With EN low the inverter inputs sit at VDDA,
so the low-threshold PMOS of each inverter is off with its source and gate at VDDA. The pin levels
in power-down were not simulated again.

The `iq_phase` row with the present buffer, `signoff sim signoff/gamil.toml iq_phase --corner C
--samples 30` at each corner (extracted core, every sample locked), gives:

| corner | code | sigma (deg) | mean (deg) | samples from, to (deg) |
|---|---|---|---|---|
| tt_25C_1v80 | 29 | 0.300 | -0.127 | -0.81, 0.35 |
| ss_n40C_1v62 | 61 | 0.634 | -0.227 | -1.58, 1.14 |
| ff_85C_1v98 | 7 | 0.283 | -0.177 | -0.81, 0.31 |

### Failures

- **Inverter NMOS mismatch (first cut).** The falling-edge skew of the first cut's threshold-crossing
  buffer was 0.52 degree sigma with a W=1 um, L=0.15 um inverter NMOS. It went to W=2 um, L=0.3 um.
- **Power-down leakage.** The L=0.15 um inverter PMOS leaked about 57 nA/um at ff, 85 C, and the
  buffer drew 719 nA powered down. At L=0.18 um it draws 3 nA.
- **Coupling capacitor.** The input coupling capacitor is 250 fF, about 3.4 times the pair's gate
  load rather than ten times, because vcml must charge it at enable. A larger one (400 fF) gave no
  better matching in the buffer's own 30-sample run.
- **Threshold margin lost at ss.** The threshold-crossing buffer of the first cut had a margin of
  -1.6 mV at ss_n40C_1v62 (365 mV at typical, 243 mV at ff) in the `buffer` bench. The constant-gm
  bias holds the CML swing I R near constant, but a CMOS threshold moves with both thresholds and the
  supply. Three attempts failed: 10 kOhm loads collapsed the swing at ff (-342 mV), a 25% lower vcml
  left the ss low level at 0.74 V, and a larger tail (26 and 31 fingers) fixed ss but gave 99 mV and
  -206 mV at ff, because ss wants more tail current and ff less. The threshold-crossing buffer was
  therefore replaced by the AC-coupled, self-biased inverter.
- **Trip point below mid-supply.** At the trip point both inverter devices are near weak inversion,
  so the trip point barely follows the width ratio (a PMOS twelve times the NMOS instead of four
  raised it by 37 mV at typical). The feedback holds the mean of the output, so the input settles
  above the trip point by an amount that grows with the distance of the trip point from mid-supply
  and shrinks with the swing. That costs margin on the low side, most at ff.
- **Self-biased inverter offset set the I/Q error.** The feedback holds the mean of the output, not
  the trip point, so a threshold offset changes the duty cycle at the pin, and the bench times rising
  edges. With the first inverter (NMOS 1/0.5, PMOS 4/0.5, 100 fF coupling, 150 kOhm) the inverter
  NMOS alone gave 0.55 degree of the 0.74 degree total. The inverters went to 3/0.7 and 12/0.7 with
  the coupling capacitor and resistor scaled to keep the swing and the time constant. A 2/1 and 8/1
  pair with 290 fF gave 0.21 degree for the NMOS group and 356 mV at typical, against 0.18 degree and
  314 mV for 3/0.7 and 12/0.7.
- **Feedback gate mismatch.** With a 38.5 kOhm resistor the transmission gate was a larger part of
  the feedback path, and its PMOS carries the current while the output is high and its NMOS while it
  is low, so their mismatch also moves the duty cycle. The narrow gate (0.42/0.5 and 0.84/0.5) gave
  0.21 degree for the PMOS group. Wider gates (2/0.5 and 4/0.5) brought the gate to 0.05 degree.
- **Settling after enable.** In copies of the `buffer` deck at typical (schematic, 200 ns), the inputs
  sit at VDDA until EN, are pulled below the trip point when the CML tail turns on, and come back to
  it before the core starts (about 55 ns after EN in that tree). The delay from a core zero crossing
  to the next IP edge settled to within 10 ps of its final value by the tenth cycle with the 3/0.7
  and 12/0.7 inverters. With the regular-threshold 4/0.5 and 16/0.5 inverters and 77 kOhm the
  `buffer` bench showed the inputs back at the trip point about 30 ns after EN at tt and 40 ns at ss,
  before the core starts, and at tt one IP edge (44 ns) came before the core started, while the input
  crossed the trip point on its way back. With the present inverters a scratch copy of the `iq_phase`
  deck at ss without mismatch shows the same: the inputs settle by about 40 ns after EN, and one full
  IP pulse (28 to 37 ns after EN) comes before the core starts near 50 ns, where the regular-threshold
  inverters gave a partial dip to 1.05 V. No pin is held until release. The edge delay after settling
  was not measured again.
- **No pin edges at ss in the buffer bench.** In the CI run of commit 3628287 (extracted core) the
  `buffer` bench at ss_n40C_1v62 printed a margin of 220 mV but no pin crossed mid-supply after
  300 ns, and the `system` bench at ss saw no IP edges in its last 1000 ns. The cause is in the
  cold-corner paragraph above. A 27% low bias had stopped every output at ss (margin 161 mV) in an
  earlier tree for the same reason.
- **Partial fixes at ss.** We tried the following in a scratch deck with the bias block, both
  buffers and ideal sine sources for the core outputs (2 kOhm source, 55 mV amplitude at 165 MHz, the
  amplitude of the extracted core at ss), with the bias resistor 26% longer as the hard case. L=0.5
  inverters alone toggled at the nominal bias, not at the low bias with a 45 mV core amplitude. A 1/0.15 and 2/0.15 driver
  left the pins 0.6 V above ground at the low bias, because it trips 130 mV above the inverter. A
  second inverter stage (1/0.5 and 4/0.5) between the self-biased inverter and the driver gave no
  gain at ss, because it sits in weak inversion too. Four more tail units (25) toggled the low-bias
  case rail to rail, but cost 80 uA at typical and put the pair in triode at ff_85C_1v62.
- **CML loads at ff_85C_1v62.** 10 kOhm loads (l=42 um) toggled every case at ss but collapsed the
  CML swing at ff_85C_1v98 to 20 mV in the scratch deck, with the pair in triode. With the 7.6 kOhm
  loads (and the feedback gate at the input end) the `buffer` bench at the ff_85C_1v62 crossing gave
  104 mV: vcml is 1.30 V there, the CML drains sit at 0.6 V and the pair is in triode. The old buffer
  on the same core gave 130 mV there. The 6.65 kOhm loads give 181 mV.
- **Feedback gate at the input end.** Moved to the input end, the gate sees the input level instead
  of a rail, and its resistance then varies with the input swing. In the scratch deck at
  ff_85C_1v62 the input mean sat 14 mV above the output mean, against 30 mV below with the gate at
  the output end, and the low-side margin fell by about 30 mV. The gate stays at the output end.
- **I/Q error at ss from the inverters.** With the `iq_phase` row run at every corner (30 samples
  at each corner's code, extracted core), the regular-threshold inverters (4/0.5 and 16/0.5) and the
  2/0.15 drivers gave 3.02 degrees sigma at ss_n40C_1v62, with samples from -5.97 to +5.94 degrees,
  against 0.31 at ff_85C_1v98 and 0.39 at tt in the CI run of bcb3ade. At ss both inverter devices sit
  in weak inversion at the trip point (0.3 uA in a DC replica), so sb_out swings only part of the
  rail (0.24 to 1.32 V without mismatch, 0.43 to 0.98 V in the worst sample) on slow edges. Each pin
  then rises while its driver PMOS, with little overdrive, turns on as sb_out crawls through the
  driver's Miller plateau. Moving one device's gate by 10 mV in a scratch copy without mismatch moves
  the IP edge by about 8 ps per mV for either inverter device and 2 ps per mV for the driver PMOS.
  Read differentially at the AC-coupled inverter inputs, ten of the samples gave about
  0.7 degree sigma, so most of the error was added after the inputs. The attempts, each in scratch
  copies of the bench at ss with the 30 seeds of the row unless named:
  - A low-threshold PMOS (2/1) in the inverters alone gave 1.10 degrees. The PMOS could not lift
    sb_out above 1.37 V against the feedback current, and the driver PMOS still set the error.
  - Cross-coupled inverters of half the inverter size between the two inverter outputs latched, and
    the pins ran at 28 to 67 MHz (runs without mismatch). Cross-coupled inverters between the pins
    gave 1.23 degrees at a quarter of the driver size. At the driver size and one and a half times it
    they drew 0.12 to 0.19 mA more at tt (code 29) without lowering the inverters' sensitivity.
  - A regular NMOS 8/1 with a low-threshold PMOS 6/3 in the inverters and a low-threshold driver
    (2/0.15, 8/0.35) gave 0.51 degree, but 3.005 mA of supply current at tt (code 32) and a pin duty
    cycle of 62 to 65%, because the inverter trips about 180 mV below mid-supply and the driver near
    mid-supply.
  - Low-threshold inverters (2.25/1.5 and 6/1) with a low-threshold 5.6/0.5 driver PMOS gave 0.73
    degree and 2.955 mA.

  The inverters and drivers now keep a regular NMOS (3/1 and 2/0.15) with a low-threshold PMOS
  (8/1.5 and 5.6/0.5). Both trip near mid-supply at every corner (the inverter replica at 0.871,
  0.763 and 0.987 V at tt, ss and ff), and the sizes come from the buffer sensitivities at ss in the
  I/Q budget. The row now gives 0.300, 0.634 and 0.283 degrees at tt, ss and ff (Results).
- **Low-bias core at ss.** With the beta multiplier's resistor 26% longer (a bias current 27% low)
  the extracted core at code 32 does not keep oscillating at ss_n40C_1v62. In the copy with the old
  buffer `run` rises at about 125 ns and the core outputs settle to a DC level by 200 ns, and with
  the present buffer they stay between 1.509 and 1.513 V from 300 to 400 ns. The buffer cannot be
  judged in that case, so the 27% case lowers the buffer tail alone. The core is not part of this
  block and this is not fixed here.

## I/Q budget

The `iq_phase` row takes the sigma of the signed I/Q error over 30 mismatch samples, and the
project's `iq_phase_every_corner` row runs those samples at each sign-off corner, every sample of a
corner at that corner's code nearest 200 MHz. The table below was
taken when the row ran at typical alone, with every sample at code 27. We split it into device groups with scratch copies of the `iq_phase` deck
(schematic, tt_25C_1v80, code 27, no mismatch, same run length and window). In each copy one device
of a group is moved by a known multiple of its one-sigma mismatch: a DC source in series with its gate
for a MOSFET, a longer L for a resistor and a wider W for a MIM capacitor. The change of the bench's
signed error (the mean of IP against QP and IN against QN) over that multiple gives the error for a
one-sigma shift of one device. A device that sits in one output chain only moves one of the two
polarities, so it counts half. The group's share is that figure times the square root of the number
of devices that vary independently, and the shares add in quadrature.

The one-sigma values come from the kit's matching constants in its combined model set:

- MOSFET threshold: `sw_mm_vth0` over sqrt(WL), 3.356 mV um for nfet_01v8 and 5.856 mV um for
  pfet_01v8. The nfet_01v8 model also scales its mismatch with geometry (a factor of 1.03 at 40/1,
  1.38 at 60/0.15, 1.51 at 1/0.5 and 1.83 at 2/0.15), and the values below include it.
- res_high_po: 2.06% um over sqrt(WL) on the body (`sw_mm_sky130_fd_pr__res_high_po`) and 6.3% um^0.5
  over sqrt(W) on the head resistance, 345.8 Ohm um over W + 0.156 um
  (`sw_mm_sky130_fd_pr__res_generic_po_head`). For RL the head dominates.
- MIM: 0.47% um over sqrt(WL) (`sw_mm_cmim`).

Sizes are W/L in um. The error is signed, in degrees, for a one-sigma shift of one device in the
direction named (gate voltage raised, resistance or capacitance raised), and the shares are for the
design as committed.

| group | block | W/L (first buffer) | one sigma | error per sigma (deg) | devices | share, first buffer (deg) | share, now (deg) |
|---|---|---|---|---|---|---|---|
| RL | core | 1.41/3.3 res_high_po | 1.36% | -0.181 | 4 | 0.362 | 0.362 |
| integrating plates | core | 20.6 x 20.6 MIM | 0.023% | -0.0024 | 4 | 0.005 | 0.005 |
| cross pairs | core | 60/0.15 | 1.55 mV | +0.0020 | 4 | 0.004 | 0.004 |
| input pairs | core | 40/0.15 | 1.90 mV | 0.0000 | 4 | 0.000 | 0.000 |
| injection pair | core | 40/1 | 0.54 mV | -0.137 | 2 | 0.193 | 0.193 |
| trim DAC fixed units | core | 2/1, 21 a DAC | 2.80 mV | +0.027 | 42 | 0.173 | 0.173 |
| trim DAC LSB units | core | 1/1, 27 on a DAC at code 27 | 4.52 mV | +0.013 | 54 | 0.095 | 0.095 |
| CML pair | buffer | 14/0.5 | 1.41 mV | -0.0026 | 4 | 0.005 | 0.005 |
| CML tail | buffer | 42/1 | 0.53 mV | +0.021 | 2 | 0.029 | 0.030 |
| CML loads | buffer | 1.41/32 res_high_po | 0.34% | +0.0010 | 4 | 0.002 | 0.002 |
| input coupling, bias resistors | buffer | 0.69/30 res_high_po | 0.49% | -0.026 | 4 | 0.050 | 0.053 |
| input coupling, capacitors | buffer | 11 x 11 MIM | 0.043% | -0.0023 | 4 | 0.004 | 0.005 |
| output coupling capacitors | buffer | 14 x 14 MIM (7 x 7) | 0.034% | -0.0007 | 4 | 0.004 | 0.001 |
| feedback resistors | buffer | 0.69/80.5 res_high_po (0.35/145) | 0.28% | -0.031 | 4 | 0.040 | 0.063 |
| feedback gate NMOS | buffer | 2/0.5 (0.42/0.5) | 4.31 mV | -0.022 | 4 | not run | 0.044 |
| feedback gate PMOS | buffer | 4/0.5 (0.84/0.5) | 4.14 mV | +0.009 | 4 | not run | 0.019 |
| self-biased inverter NMOS | buffer | 3/0.7 (1/0.5) | 2.69 mV | +0.103 | 4 | 0.545 | 0.205 |
| self-biased inverter PMOS | buffer | 12/0.7 (4/0.5) | 2.02 mV | -0.014 | 4 | 0.088 | 0.028 |
| driver NMOS | buffer | 2/0.15 | 11.2 mV | -0.019 | 4 | 0.035 | 0.038 |
| driver PMOS | buffer | 4/0.15 | 7.56 mV | -0.108 | 4 | 0.175 | 0.216 |

| sum in quadrature | first buffer (deg) | now (deg) |
|---|---|---|
| core | 0.455 | 0.455 |
| buffers | 0.584 | 0.318 |
| total | 0.741 | 0.555 |
| `iq_phase`, 30 samples, signed sigma of the locked samples | 0.758 (26 locked) | 0.399 (27 locked) |

The `iq_phase` figures come from `signoff sim signoff/gamil.toml iq_phase --corner tt_25C_1v80
--samples 30` (schematic, one job; the job count does not change the seeds). With the first buffer
the table's total and the run agree within 3%. With the resized buffer the run gives 0.40 degree
against 0.56 from the table. The samples carry the same draws in both runs (the errors of the 26
samples that lock in both correlate at 0.87), and 27 samples hold the sigma only to about 15%, so
we take the table as the conservative figure. Both meet the 0.7 degree budget.

Samples 10 and 28 do not lock in either run (about 192 MHz, free running outside the lock range).
Sample 6 ran at 197.2 MHz in the first run and at 199.968 MHz (160 ppm, against the bench's 100 ppm)
in the second, and sample 27 at 199.980 MHz in the first, so four and three of the 30 samples give
no figure. They are a matter of the core's frequency spread and lock range, not of the buffers.

The 100-sample run of the row was not complete at this point; its result with the later circuit is
at the end of this section. Its samples carry the same seeds, so its first 30 are the row's.

The per-sigma errors of the core groups and of the CML pair and loads were taken with the first
buffer (the CML stage is unchanged), the rest with the buffer as committed. The input coupling
capacitor row is scaled from the bias resistor row, since both set the same time constant.

### Recommended core resizing

The core's share is 0.455 degree, dominated by RL, the injection pair and the trim DAC's fixed
units. The total meets the budget without core changes, so the following are recommendations for
margin, each with its expected share from the sensitivities above (scaled with the one-sigma value,
which assumes the same operating point).

| device | now | recommended | one sigma | expected share (deg) |
|---|---|---|---|---|
| RL (XRL*) | W=1.41, L=3.3 | W=2.85, L=7.9 (same 1.04 kOhm) | 1.36% to 0.57% | 0.362 to 0.15 |
| injection pair (XMJI, XMJQ) | W=40, L=1 | W=80, L=1, nf=8 | 0.54 to 0.38 mV | 0.193 to 0.14 |
| trim DAC fixed units (XFI*, XFQ*) | W=2, L=1 | W=4, L=2 | 2.80 to 1.25 mV | 0.173 to 0.08 |

With all three the core's share falls to about 0.24 degree and the total to about 0.40. The wider
RL mostly removes its head resistance, which carries 6.3% um^0.5 over sqrt(W) and dominates at
W=1.41 um. The wider injection pair doubles the gate load on gate_i and gate_q, so the REF coupling
plates would have to double to keep 85% of REF at the gate. The larger DAC units add about 2 pF of
gate to vbn, which the start-up row has to carry. A thermometer DAC whose fixed part is built
from LSB units of four times the area would give about the same fixed-part share.

### After the core was centred on its extraction

RL is now W=2.85 um, L=7.85 um, the first of the recommendations above, and the core is the extracted
layout with 19.4 um plates. The CI run of commit 3628287 (`iq_phase`, 30 samples at tt_25C_1v80,
code 25) gives a signed sigma of 0.39 degree (0.385 over the samples, mean -0.05 degree, from -0.87
to +0.88 degree), and every sample locks within 35 ppm of 200 MHz. The contribution table was not
taken again for the new RL and the extracted core.

With the new buffer (self-biased inverters of 4/0.5 and 16/0.5, CML pair of 28/0.25) and the
W=1 um, L=4 um DAC unit, `signoff sim signoff/gamil.toml iq_phase --corner tt_25C_1v80 --samples 30`
(code 29, extracted core) gives a signed sigma of 0.393 degree with all 30 samples locked. The
contribution table above still uses the earlier inverter and DAC unit sizes.

`make mismatch100` (the same bench over 100 samples, run as `signoff sim signoff/gamil.toml iq_phase
--corner tt_25C_1v80 --samples 100 -j 8` on the tree of commit bc535f7, extracted core) gives a
signed sigma of 0.375 degree, a mean of -0.10 degree and errors from -1.02 to +0.90 degree, with all
100 samples locked within 0.01 MHz of 200 MHz.

### Buffer at ss_n40C_1v62

The buffer's single-ended devices set the error at ss, so their sensitivities were taken again there
for the present buffer, in scratch copies of the `iq_phase` deck (extracted core, code 61, no
mismatch) with the device moved in the `xbufi` p side only: 10 mV on the gate of a MOSFET, 1% on the
length of a resistor. The one-sigma values are the kit's constants over sqrt(WL), 5.456 mV um for
nfet_01v8_lvt and 10.89 mV um for pfet_01v8_lvt, and leave out the nfet_01v8 geometry factor, so the
regular NMOS rows read low. The last column is the error for a one-sigma shift of that one device.

| device | size (um) | error per unit (deg) | one sigma | error per sigma (deg) |
|---|---|---|---|---|
| inverter NMOS | 3/1 | +0.0483 per mV | 1.94 mV | +0.094 |
| inverter PMOS | lvt 8/1.5 | -0.0152 per mV | 3.14 mV | -0.048 |
| driver NMOS | 2/0.15 | -0.0013 per mV | 6.13 mV | -0.008 |
| driver PMOS | lvt 5.6/0.5 | -0.0372 per mV | 6.51 mV | -0.242 |
| feedback gate NMOS | 2/0.5 | -0.0139 per mV | 3.36 mV | -0.047 |
| feedback gate PMOS | 4/0.5 | +0.0035 per mV | 4.14 mV | +0.014 |
| feedback resistor | 0.69/161 | -0.111 per % | 0.20% | -0.022 |
| CML pair | 28/0.25 | -0.0092 per mV | 1.27 mV | -0.012 |
| CML load | 1.41/28 | -0.006 per % | 0.33% | -0.002 |
| input bias resistor | 0.69/30 | -0.036 per % | 0.46% | -0.016 |

Each device appears once in each of the four output chains, so the buffers' share is twice the sum
in quadrature, 0.54 degree, against 0.634 degree from the row's 30 samples at ss. The driver PMOS
leads. At 4/0.35 it loads sb_out less (0.0326 degree per mV), but its sigma of 9.20 mV gives
0.300 degree for one device, and the 5.6/0.5 device costs 7.7 uA more at typical (2.954 against
2.947 mA at code 32, in scratch decks that average the supply current as the `supply` bench does).
The regular-threshold inverters of 4/0.5 and 16/0.5 gave +0.294, -0.305 and -0.071 degree per mV
for the inverter NMOS, inverter PMOS and driver PMOS in the same deck.

### Not covered

The table leaves out devices that carry no signal current while the core runs (the hold kicks, the
enable inverters), devices common to I and Q (the vbn and LSB mirrors, the injection tail, the
reference slicer), the DAC switches and the core steering switches, the REF coupling plates and the
injection gate resistors, and the clock tap. The DAC LSB count is for code 27, and the core's
sensitivities were taken at typical only.

## Integration

The macro's benches simulate the drawn core from its extraction, so the core is centred on it.

- **Extracted wiring lowered f by about 9%.** With the core's schematic sizes (20.6 um plates) the
  `trim` bench gave f(32) of 212.35 MHz on the schematic and 194.0 MHz with the extracted core at
  tt_25C_1v80, after the plate fix in the layout notes. The extraction adds about 100 fF to each
  output, most of it from the pair routing. The plates are now 19.4 um. The same change widened RL
  to W=2.85 um, L=7.85 um (same 1.04 kOhm at typical), as the I/Q budget below recommends.
- **Supply current over 3 mA.** With the matched bias and the new DAC the `supply` bench (extracted
  core) gave 3.115 mA at tt_25C_1v80. A scratch copy with a 0 V source in each block's supply gave,
  over 350 to 500 ns, 0.680 mA for the bias, 0.465 mA for gamil_trim, 0.922 mA for the core, 0.292 mA
  for each buffer and 0.444 mA for the slicer. Most of gamil_trim's share was the LSB bank, whose
  feeders and PMOS mirror carried 240 uA each. The bank is now 53 units fed by 12 vbn units, the
  same 12/53 ratio, on a PMOS mirror of W=96 um, L=2 um, which keeps the mirror's mismatch share of
  the tune current below that of the old 48 um2 pair. `supply` then gives 2.909 mA.
- **Separate DAC units slowed every bench about fivefold.** The 4 um2 units made gamil_trim 560
  instances, and a 500 ns lock run took about 2 minutes. Units that always switch together (the fixed
  part, each bit and segment, the bank, the feeders) are now one instance each with `m` and `mult`
  set to the count. A DC deck at tt, ss and ff gave the same current as the separate units to within
  the print precision, and 200 instances of each kind in one run with mismatch gave a current sigma
  10.2 times smaller than one unit's, against the square root of 97 (9.85). A single wide device, or `nf`, is not the same in
  this kit: at ss a W=194 um, nf=97 device carries 2.3% more than 97 units, because the corner shifts
  follow the drawn width.
- **Free-running count started before the ss release.** Without REF the release timer frees the core
  about 100 ns after EN at ss_n40C_1v62, and the buffers miss edges while their inputs settle. The
  code search of the lock and system benches now counts from 200 to 280 ns.

With these changes the `trim` bench (extracted core) gives:

| corner | f(32), MHz | down, up | largest step | code nearest 200 MHz |
|---|---|---|---|---|
| tt_25C_1v80 | 212.40 | 27.92%, 27.40% | 0.887% | 25 (199.32 MHz) |
| ss_n40C_1v62 | 165.00 | 24.97%, 24.03% | 0.789% | 60 (200.82 MHz) |
| ff_85C_1v98 | 273.63 | 30.48%, 30.44% | 0.991% | 4 (200.42 MHz) |

The ratio of the highest to the lowest f(32) at the three corners is 1.66. Both trim ranges at
ss_n40C_1v62 miss 25%, for the reason given under the trim DAC failures, and stand in the pending list.

## Lock with the phase-aligned start

The CI run of commit 3628287 (`.ci/run`, extracted core) gives, from `lock_time` (64 enable
instants over one reference period for each offset sign, none needing refinement) and `lock_range`:

| corner | code | EN to release | release to first output crossing | worst lock time | spread over the sweep | lock range, up and down |
|---|---|---|---|---|---|---|
| tt_25C_1v80 | 25 | 39.4 ns | 4.82 ns | 85.2 ns | 11.5 ns | 4.25%, 4.25% |
| ss_n40C_1v62 | 59 | 59.9 ns | 11.38 ns | 112.3 ns | 5.8 ns | 5.0%, 5.0% |
| ff_85C_1v98 | 4 | 31.3 ns | 4.11 ns | 51.0 ns | 7.8 ns | 3.75%, 3.5% |

The spread over enable instants fell from 39.5 ns with the release driven before the bias had
settled (a scratch `lock_time` run at typical, extracted core) to 5.8 to 11.5 ns, because the core now
starts from the same state at the same reference phase. Lock within 100 ns of EN is met at typical
and ff but not at ss_n40C_1v62, where the bias alone takes 60 ns to release the core.

The rising `ref_clk` edge releases the core. We ran `lock_time` with the falling edge (a scratch copy
with `xedge` fed from `ref_clk`, extracted core, KLU solver), which moves the start by 180 degrees of
2f phase:

| corner | edge | EN to release | release to first output crossing | worst lock time | spread |
|---|---|---|---|---|---|
| tt_25C_1v80 | rising (CI run above) | 39.4 ns | 4.82 ns | 85.2 ns | 11.5 ns |
| tt_25C_1v80 | falling | 38.2 ns | 4.71 ns | 85.7 ns | 8.9 ns |
| ss_n40C_1v62 | rising (CI run above) | 59.9 ns | 11.38 ns | 112.3 ns | 5.8 ns |
| ss_n40C_1v62 | falling | 61.2 ns | 12.06 ns | 113.5 ns | 8.3 ns |

Both edges give the same worst lock time to within 1.2 ns, and the time from release to lock (about
46 ns at tt and 52 ns at ss) does not move with the start phase. Both starts therefore lie inside the
window that the lock range allows, and the rising edge stays. The lock times step by one output
period (5 ns) across the sweep, because the settled phase is read once a cycle.

### With the longer DAC unit and the new buffer

The CI run of commit ae1a8a3 (`.ci/run` on a clean clone, extracted core) has the W=1 um, L=4 um DAC
unit, the buffers with the 28/0.25 CML pair and the bias that releases the core earlier at ss. The
buffer pair loads the core more, so f(32) falls to 205.3 MHz at tt_25C_1v80, 162.4 MHz at
ss_n40C_1v62 and 261.6 MHz at ff_85C_1v98, and the code nearest 200 MHz moves up by two to three
codes:

| corner | code | EN to release | release to first output crossing | worst lock time | spread over the sweep | lock range, up and down |
|---|---|---|---|---|---|---|
| tt_25C_1v80 | 29 | 34.4 ns | 5.09 ns | 107.0 ns | 38.8 ns | 4.5%, 4.5% |
| ss_n40C_1v62 | 61 | 47.7 ns | 8.08 ns | 159.5 ns | 72.1 ns | 5.25%, 5.25% |
| ff_85C_1v98 | 7 | 29.0 ns | 4.23 ns | 119.4 ns | 35.2 ns | 3.75%, 3.75% |

The release now comes 5 to 12 ns earlier, but the time from release to lock more than doubled and
the spread over enable instants is back to 35 to 72 ns (13 refined instants at tt and 38 at ss). With the
longer unit the DAC line is still settling when the core is released (the trim DAC notes give
vlsb against final), so the core starts at a tune current that drifts through the first 10 to 30 ns
and the aligned start no longer lands at a fixed phase. Every corner still meets the specification's
200 ns, but the 100 ns aim is missed at every corner. The waveforms of this run show the release at
the same reference phase to about 10 ps at every enable instant, and the first output edge a fixed
5.1 ns (tt), 8.1 ns (ss) and 4.2 ns (ff) after it. Over the first 6 to 8 cycles the phase then moves
by 100 to 200 LO degrees, slow at ss and fast at tt and ff, and at some enable instants this carries
it near the unstable point of the injection, where it either falls back or slips a cycle. The drift
is the vlsb error at release (see the frequency after release in the core notes).

- **Fixed I/Q code left behind.** `iq_phase` runs every sample at one code, and the deck still named
  code 25 after the core moved. At 193 to 197 MHz there, 6 of the 30 samples of the CI run of
  ae1a8a3 did not lock. The deck now runs code 29, and `signoff sim signoff/gamil.toml iq_phase
  --corner tt_25C_1v80 --samples 30` gives a signed sigma of 0.393 degree with every sample locked.
- **Trim step at ff over 1%.** The same CI run gives a largest step of 1.018% at ff_85C_1v98 (0.914%
  at typical, 0.819% at ss) and 2 of 30 `trim_major` samples above 1% (worst 1.011%), against
  0.993% and 0.9928% with the earlier buffer. The heavier core load steepened f against the tune
  current. A copy of that run's ff deck with a largest time step of 25 ps instead of 50 ps gives
  1.0159%, so the miss is not a solver effect. Both rows stand in the pending list, with the range
  trade-off of the trim DAC.

### Trial with an LSB boost

`signoff sim signoff/gamil.toml lock_time --corner CORNER -j 2` on a tree with the LSB boost of the
core failures (extracted core, not kept) gave, against the CI run of ae1a8a3:

| corner | code | EN to release | release to first output crossing | worst lock time, reference above and below | spread over the sweep | worst before, above and below |
|---|---|---|---|---|---|---|
| tt_25C_1v80 | 29 | 34.4 ns | 5.13 ns | 79.6 ns, 101.6 ns | 24.3 ns | 94.3 ns, 107.0 ns |
| ss_n40C_1v62 | 61 | 47.7 ns | 7.81 ns | 121.8 ns, 95.0 ns | 40.4 ns | 111.2 ns, 159.5 ns |
| ff_85C_1v98 | 7 | 29.0 ns | 4.43 ns | 150.7 ns, 53.0 ns | 100.2 ns | 86.6 ns, 119.4 ns |

Most enable instants lock sooner (at ff 101 of the 106 instants with the reference above lock
within 100 ns, and the slowest below takes 53.0 ns), but a few narrow peaks remain where the start
lies near the unstable point. At ss with the reference above, the phase still moves by about 50 LO
degrees in the first cycle after release, and the instants at the boundary between the two stable
points (ref_phase 39 to 51 degrees) are the slowest. At ff two isolated instants (ref_phase 275.6
and 315.0 degrees) take 150.7 and 116.2 ns. The release edge was not revisited with the boost.

## Model

The real-number model `model/gamil_lo.sv` integrates the phase of the I output in steps of 20 ps,
with Adler's equation for the 2f phase error and a start transient, and contains the self-test RTL.
The `model` bench takes every parameter from transistor runs of the macro at its own corner, writes
them to `gamil_lo.params` in its run folder and compares the model's lock time with the transistors'
at 16 enable instants for each offset sign. Both times come from the same edge-phase measurement.

| parameter | transistor run |
|---|---|
| f_free for the 64 codes | one trim sweep, injection off, and the settled run at the code nearest 200 MHz |
| lock_up, lock_down | lock edges at 20 mV, four bisections (0.06%) |
| lock_phase, lock_harmonic | stable 2f phase locked at -3, -1, +1 and +3% |
| bias_delay, sync_latency, release_delay | test-mode starts at four reference phases, bias-good and release |
| start_phase, fast and slow error | the same starts, fitted edge by edge from the third rising edge to 120 ns after release |
| timer_delay | a start with no reference |

- **Plain Adler with one start exponential missed by 30%.** The first bench (`signoff sim` of the
  `model` bench at tt_25C_1v80, extracted core, run mb1) gave 29.7%, with the worst at 2% below.
  Two causes showed in the waveforms. The start transient has a slow part besides the fast one
  (26% over 8 ns and 2.7% over 29 ns at typical), and one exponential left 3 to 4 degrees of phase
  error, as large as the lock band. The stable phase also swings 61 degrees of 2f between -2% and
  +2%, where a sine characteristic with the measured lock edges gives 52. The start is now fitted with
  two exponentials (0.2 degrees rms), and the characteristic gets a second harmonic fitted from the
  stable phases at four offsets other than the compared ones (-0.075 at typical). The same bench then
  gave 16.8% (run mb2, commit fb2847f).
- **Remaining error.** The lock time is the first edge after which the phase stays within 5 degrees,
  so it moves in whole LO periods (about 5 ns). Most instants agree to 0.1 ns or differ by one period.
  The worst ones (-12 to -17% at 2% below, reference phase 22.5 to 90 degrees at EN) are those with
  the shortest wait from bias-good to release. There the transistors approach the stable phase more
  slowly than the model, so the age dependence fitted from the test-mode starts (3.9 to 5.8 ns) is
  too weak for them.
- **Start fit taken over by the buffers' settling.** With the low-threshold buffers a clean-clone
  `.ci/run` of the change, before the I/Q row ran at every corner (extracted core), gave 36.99%, at
  2% below with the reference at 90 to 135 degrees at EN, where the transistors take 68.5 ns and the
  model 94 ns. The buffers' pin delay is 1.10 ns settled against 0.74 ns before, and after release
  it falls from 1.51 ns at the first edge to 1.20 ns at the second and 1.10 ns at the third (0.33 ns
  of excess at the first edge before), while the inverter inputs recover from the core's first
  swing. The start fit read that excess as oscillator phase and frequency error. The transistors'
  lock times at the pins trail those at the core outputs by the settled delay alone (1.07 to 1.09 ns
  at 0, 22.5 and 90 degrees), so the oscillator itself is not slower. The worst error also moves
  steeply with the start phase: with the other parameters of that run, start_phase -0.35, -0.33 and -0.313
  cycles give 11.2%, 36.8% and 37.0%. Five fits were tried on the run's own transistor lock times
  (scratch copies, Icarus only). The core outputs instead of the pins, carried to the pins by the
  settled delay, gave 35.0%, and the pins from the second, third, fourth and fifth edge on gave
  22.0%, 11.2%, 14.9% and 19.9%. The fit now starts at the third edge, the first one after the
  buffers settle, and leaves 0.05 to 0.07 degree rms against 0.24 to 0.27 before. `signoff sim` of
  the `model` bench at tt_25C_1v80 (extracted core) then gives 11.18%.
- **Lock range at other amplitudes.** The model scales both edges with the amplitude. The
  `weak_lock` bench reads 1.25% at -40 dBm at typical against 1.44% from that scaling, and 0.75 to
  1.0% at ff_85C_1v98 against 1.19% (CI run of 1698028, extracted core), so the model is optimistic
  at low amplitude.

- **REF coupling fault.** The planted fault draws the two REF coupling plates at 7 um instead of
  22 um, a tenth of the capacitance. The `inject` bench then reads 39 to 51% of the source EMF across
  the injection gates instead of 83 to 87%, and `lock_range` at tt_25C_1v80 on the patched netlist
  reads 2.25% on both sides instead of 4.5% (`signoff sim`, extracted core), so the model's lock edges
  would halve with it. The fault is aimed at the 15 s `inject` bench rather than at `lock_range`.

## Crossings

`make crossings` runs each block's shortest bench at the four crossings of `benches/crossings.toml`
(extracted core, other blocks from their schematics, the tree of commit ae1a8a3 with the I/Q code
change). Two cases miss:

| bench | ff_85C_1v62 | ff_85C_1v80_rchigh | ss_n40C_1v80_rclow | ss_n40C_1v62_rctyp |
|---|---|---|---|---|
| `startup`, settle_ns | 31.7 ns | 36.5 ns | 44.8 ns | 81.3 ns (missed) |
| `buffer`, margin and edges | 182.3 mV, 25 | 321.4 mV, 16 | 286.2 mV, 26 | 276.8 mV, 20 |
| `trim`, down and up | 28.50%, 28.36% | 28.45%, 28.78% | 26.75%, 26.15% | 25.26%, 24.71% (missed) |
| `trim`, largest step | 0.932% | 0.962% | 0.860% | 0.816% |
| `trim`, code nearest 200 MHz | 7 (199.86 MHz) | 53 (200.40 MHz) | 4 (199.01 MHz) | |
| `system`, code and frequency error | 7, 0.014 ppm | 53, 0.0001 ppm | 4, 0.030 ppm | 32, 0.002 ppm |

Every crossing locks with its logic, and every one has a code near 200 MHz with at least two codes
to spare at each end. The start-up miss at ss_n40C_1v62_rctyp is the supply ramp case, where the
bias loop starts 48 ns after the ramp ends (see the bias failures). The up range there misses 25%
for the same reason as at ss_n40C_1v62. Both stand in the pending list.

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

## CI time

A clean-clone `.ci/run` took 93 minutes on 8 cores for commit ae1a8a3 and 86 minutes for commit
2953e29, against the 30 minutes aimed for. The `spec` check of the CI run of commit ae1a8a3 took 79
minutes, and its run folders give the wall time of each bench and corner. The machine ran about 17 ngspice processes on 8 cores for most of it,
because `lock_time` starts four sessions at each corner.

| bench | runs | wall minutes, each | simulated time, each |
|---|---|---|---|
| `lock_time` | 3 corners, 4 sessions of 16 to 32 instants | 26 to 29 | 195 ns an instant |
| `system`, `system_noref` | 3 corners each | 14 to 28 | 5.9 us with the logic |
| `lock_range`, `weak_lock` | 3 corners each | 14 to 25 | 500 ns, 8 to 12 runs |
| `trim_major` | 30 samples | about 2 | 1.2 us |
| `trim` | 3 corners | 5 to 6 | 3.4 us |
| `iq_phase` | 30 samples | 1 to 3 | 450 ns |
| `startup_mismatch` | 60 samples | 0.5 to 1 | 330 ns |
| the rest | | under 7 | |

Scratch runs on a quiet machine (the `system` deck of that run at tt_25C_1v80, cut to 1.5 us, and the
`trim` deck at ff_85C_1v98) give about 3 CPU minutes a simulated microsecond with the logic and 1.7
without it. The whole specification then costs roughly 400 to 450 CPU minutes, so 8 cores need
about 50 minutes at best. Three ways to cut it were tried:

- **KLU solver.** Adopted. The same edges to within 1 ps, in about two thirds of the time.
- **Larger time step.** A largest step of 100 ps instead of 50 ps cuts a lock run by 26% and a
  co-simulated run by only 5%, because the logic's bridges add a time point at each clock edge
  (48195 points in 1.5 us with the logic against 31048 without). It moves the free-running frequency,
  which the `trim` rows read to 0.01%: at ff_85C_1v98 the largest step reads 1.0337% with 100 ps,
  1.0182% with 50 ps and 1.0159% with 25 ps, and single frequencies move by up to 0.19%. Only
  `lock_time` keeps 100 ps, where the settle instant moved by under 0.01 ns. Not adopted elsewhere.
- **Looser reltol.** reltol=2e-3 saves 12% on a lock run and moves the locked edges by up to 3.6 ps.
  Not adopted, because the `start_repeat` row and the I/Q figures rest on the default tolerance.

In that run `signoff` started the benches in the order of their rows, and `system_noref`, whose row
came last, ran its three 5.9 us corners alone for the last 20 minutes on three of the eight cores.
Its row now comes first among the project's own rows, so the short mismatch runs fill the end. The
CI run of commit c12ecd6, the first with that order and the same circuits, took 65 minutes, of which
54 minutes for the `spec` check of the macro.

The CI run of commit bcb3ade took 79 minutes, of which 68 for the `spec` check of the macro, 4 for
its faults and 7 for the drawn core's configuration. It adds the `model` bench (14 minutes at
typical, about 31 CPU minutes), the three `inject` runs, and the Icarus and OpenROAD benches of the
logic (under 3 minutes each). `signoff` starts the benches of the locked rows before the project's
own, so `system_noref` now started only at 44 minutes, and its run at ff_85C_1v98 (50 to 66 minutes)
and the mismatch samples ended the check. The run folders' times give the start of each bench. With
these benches the specification costs roughly 450 to 500 CPU minutes, an estimate from the wall time
and the machine's load (a load average of 8 to 17 in the samples taken during the check), not a measurement.

The I/Q row at every corner adds 60 mismatch samples of about one CPU minute each. A clean-clone
`.ci/run` of the buffer change, before that row was added, ran `lock_time` at all three corners,
`system` at typical and `lock_range` at ss_n40C_1v62 past their 40 minutes, while other simulations
shared the machine for its first half hour. `lock_time` at typical had finished its sweeps after
38 minutes and was refining. The searches and co-simulations now get 80 minutes.

The row stays open. Reaching 30 minutes means fewer or shorter runs than the specification's rows
call for (64 enable instants for each offset sign at three corners, one 5.9 us co-simulation for each
corner and case, 30 samples for three rows).

## Benches

- **Signed I/Q error held to a maximum.** The first `iq_phase` bench printed the signed error, so a
  sample whose Q output lagged by less than 90 degrees met the 1 degree row however far off it was.
  It then printed the magnitude, whose sigma reads about 0.6 of the signed one. The row is now a
  sigma over samples, so the bench prints the signed error as `error_deg`, and a sample that is not
  locked fails.
- **Start-up fault read as no value.** With the start-up kick's arming capacitor on VSSA (the planted
  fault) the bias never starts on the supply ramp, and the `startup` post stopped with an error when
  it found no release, so every corner gave no value instead of a failing row. The post now prints
  the settling figures first and leaves out only the release figures it cannot time. A
  `signoff run signoff/gamil.toml --only faults` with the patch applied gives `startup` at 400 ns
  (the whole ramp run) at all three corners, against 50 ns.

## Logic flow

The self-test logic is taken from RTL to a routed block by the stock OpenROAD flow on sky130hd.
`flow/run.sh OUT` runs it in a folder outside the tree (`make flow` uses /tmp/gamil_flow), with the
configuration, the SDC and one floorplan hook in `flow/`. The `flow` bench runs the script in its own
run folder, then times the routed `6_final.odb` with the flow's extracted SPEF in one openroad session
for each corner, with a 5% derate early and late. It adds the detailed router's DRC count, checked
against the route log, to the nets that a fresh `check_antennas` on the routed block finds.

The flow repairs at two corners at once (CORNERS = slow fast). The kit has no cell views at the
specification's 1.62 V and 1.98 V, so the slow corner is ss_n40C_1v60 and the fast one ff_n40C_1v95,
which left 18 ps less hold slack than ff_100C_1v95 on the same layout. The flow's extraction uses the
platform's single nominal rule set, so both corners are timed with the same parasitics. The seed is
fixed (OR_SEED = 7), and three runs of the same configuration gave the same slacks to the 0.1 ps
printed.

Results of `signoff sim signoff/gamil.toml flow --corner tt_25C_1v80` on commit db65d00 (run
folder sim2, routed layout, two cores):

| Figure | Value |
|---|---|
| Cells, without fill and taps | 330, of which 74 registers |
| Design area | 3900 um2 on a 103.8 um square die |
| Setup slack, slow / fast | 0.107 ns / 1.736 ns |
| Hold slack, slow / fast | 0.210 ns / 0.109 ns |
| Routing DRC and antenna violations | 0 and 0 |
| Run time | 1.8 minutes for the flow, 112 s for the whole `signoff sim` |

The clocks are ref_clk at 2.5 ns (400 MHz) and osc_clk at 2.78 ns (360 MHz). The
divided clocks (ref_div, osc_div) are generated clocks, and osc_div times both of its edges. The two
sides form asynchronous clock groups, because they cross only through synchronisers and through
osc_count, which is read while it is static. The inputs en, test, rst_n and bias_good are false
paths, since each passes through a synchroniser first. The outputs are timed against ref_div with 2 ns kept for
the outside. Clock uncertainty is 0.1 ns for setup and 0.05 ns for hold. The SDC carries the 5%
derate too, so the flow repairs against the figure that the bench reports.

We did not run KLayout's DRC or an LVS of the flow's GDS, nor a gate-level simulation of the routed
netlist, and the block is not yet placed in the macro.

### Failures

- **Divided clocks got no tree.** A generated clock on a divider's own output stops the tree builder
  (signoff's help page "closing", section "Every kit"). The hook `flow/divided_clocks.tcl` therefore
  puts a buffer between each divider and its registers' clock pins after floorplanning, and the SDC
  creates the generated clock on the buffer's output. With a clkbuf_2 there, the tree builder
  skipped both nets (CTS-0105, a net already driven by a clock buffer), and insert_buffer had added
  a suffix to the name, so the SDC found no buffer and the flow's buffer removal later deleted it.
  The buffer is now a buf_4, renamed and marked don't-touch. Both divided clocks get a tree (36 and
  28 sinks).
- **Removal misses at the divided reset synchronisers.** ref_reset_div_sync and osc_reset_div_sync
  are cleared from the undivided domain's reset and release it on the divided clock, whose latency
  runs through the divider. The slow corner showed -0.73 ns of removal slack there. These flip-flops
  are the synchronisers themselves. A late release can leave the first stage metastable, while the
  second still sees the reset value at its input, so their reset pins are false paths.
- **Hold miss from osc_after_gate to sample_on_fall.** The routed timing gave -0.66 ns at the slow
  corner and -0.27 ns at the fast one. The flow saw -1.42 ns and could not repair it. That is near
  what fast data (0.47 ns) against the slow corner's ref_div latency (2.2 ns) would give, so we take
  it to be the mixing of corners in one session that the same help page describes. The RTL loads
  osc_after_gate one ref_clk cycle before ref_div rises and changes it three cycles after that rise,
  so the SDC takes its hold check three ref_clk cycles later (set_multicycle_path -hold -start).
  Hold then reads 0.109 ns at the fast corner.
- **Setup miss at the prescaler's zero decode.** osc_after_gate's enable decodes ref_prescale == 0
  within one 2.5 ns ref_clk cycle. With the platform's adder map the decode shared the increment's
  half adder. With SYNTH_ARGS = -noabc it missed by 31 ps at the slow corner, and still by 6 ps once
  the SDC carried the derate. ABC with the adder map left 1 ps. Without the adder map ABC maps the
  decode as plain gates, and setup reads 0.107 ns. The counters run on the divided clocks, whose
  paths keep at least 0.73 ns of setup slack at the slow corner, so the advice of -noabc in the Tool
  notes (section "Layout and flow") is not followed here.
