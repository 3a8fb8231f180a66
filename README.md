# Gamil

Gamil is a 200 MHz quadrature LO hard macro on SKY130 for a duty-cycled IoT radio. A two-integrator
RC core runs free near 200 MHz and is injection-locked to a 400 MHz reference at its second harmonic,
which is injected into the tail nodes of the two cross-coupled pairs. The I and Q tails swing at 2f in
antiphase, so one plain differential pair drives both. The macro locks within 200 ns of enable, so the
radio can wake, lock and transmit within a few hundred nanoseconds. Every circuit is hand-written SPICE
on the kit's 1.8 V devices, `res_high_po` resistors and `cap_mim_m3_1` capacitors, and the self-test
logic is SystemVerilog.

```
 REF 400 MHz, -30 dBm, 50 ohm
   |
   +------------------------------+
   |                              |
   v                              v
 +------------------------+   +-----------------+  ref_clk
 | gamil_core             |   | gamil_refslicer |----------+
 |  inj pair -> tail_i    |   +-----------------+          |
 |           -> tail_q    |                                v
 |  I stage  <->  Q stage |--I--> gamil_buf --> IP IN   +----------------+
 |  trim DAC tails        |--Q--> gamil_buf --> QP QN   | gamil_selftest |--> LOCK
 +------------------------+       (osc_clk from I,      | (SystemVerilog)|--> COUNT[9:0], DONE
   ^ TRIM[5:0]  ^ TEST             dummy tap on Q) ---->+----------------+
   |            |
 gamil_bias (constant-gm reference, replicas, bias-good, start kick) <-- EN
```

## Results

RESULTS_TABLE

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDDA, VSSA | supply | 1.62 to 1.98 V | analog blocks and output buffers |
| VDDD, VSSD | supply | equal to VDDA | self-test logic |
| EN | in | CMOS | high runs the LO, low powers down every analog block |
| TEST | in | CMOS | high gates injection off for the frequency count |
| TRIM[5:0] | in | CMOS | frequency trim, binary, 32 is untrimmed |
| REF | in | analog | 400 MHz reference, -30 dBm from 50 ohm, AC-coupled inside, unterminated |
| IP, IN, QP, QN | out | CMOS | 200 MHz quadrature outputs, QP lags IP by 90 degrees, 50 fF each |
| RST_N | in | CMOS | self-test logic reset, active low |
| LOCK, DONE | out | CMOS | lock flag, count valid |
| COUNT[9:0] | out | CMOS | oscillator count over the last window, saturating at 1023 |

## Layout of the tree

| folder | contents |
|---|---|
| `circuits/` | one subcircuit a block, and the macro netlist `gamil.spice` with its wire estimates |
| `rtl/` | the self-test logic |
| `benches/` | ngspice decks, the search benches in Python, and the shared measurement code |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | measurement and logic tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design notes and the design review table |

## Tools

The project needs ngspice with XSPICE and `d_cosim`, Icarus Verilog built with `libvvp`, Python 3 and
pytest, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. The last line
that `signoff run` prints is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every failing item is in `signoff/pending`.

On a fresh machine with these tools:

```
bash .ci/run      # installs the rest, builds, runs signoff on every configuration and the tests
make check        # the tests alone
```

`make lock` runs the whole macro with its logic locking at typical and prints LOCK and the output
frequency. `make trim CORNER=ss_n40C_1v62` (or any other bench name) runs one bench at one corner.

CI_TIME
