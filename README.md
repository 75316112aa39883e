# ginstrobe

ginstrobe is the output-timing DLL of a DDR3-800 to DDR3-1200 DRAM on IHP SG13G2 (sg13_lv devices,
1.2 V ±5 %, junction −40 to 125 °C). It delays the received CK (400 to 600 MHz) so that, after the
data-output clock tree and the output driver, DQ edges line up with CK at the pins. A replica of the
tree and driver closes the loop: a bang-bang detector compares the received CK with the same clock
sent through the delay line, the replica and a copy of the receiver, and the control logic moves a
digital phase code until the two rising edges coincide.

The delay line has 16 current-starved NAND cells with a 2-bit load trim (the band), and a phase
interpolator makes eight fine steps between adjacent taps. Lock is found in one shot: eight
sense-amplifier flops sample every second tap on the reference edge, and a priority encoder sets
the coarse code to within two steps of lock. Bang-bang tracking in SystemVerilog, clocked at CK/4,
holds it. Standby keeps every code for a fast relock on power-down exit.

DQ also leaves on CK's falling edge, and the line's rise-fall skew changes sign across the corners,
so a second detector compares the complementary outputs of the input receiver and the receiver copy,
and the logic moves a 5-bit falling-edge delay (duty_adj, after the interpolator) by the same
bang-bang rule. Rising edges pass duty_adj without a code-dependent delay.

## Block diagram

```
                     ┌─ ck_buf ─► 8 × sa_flop clocks, dll_ctrl ck        (ck_buf dummy on the copy)
 ck_p/ck_n ─► ck_rx ─┼──────────────────────────────── ref ─────────────────────► bbpd ─► dec ─┐
                     │                                                             ▲ fb          │
                     ├► line_src ─► coarse line ──► fine_interp ─┬─► duty_adj ─┬─► out_mux ─► dll_clk (tree)
                     │  (clk_mux)   16 coarse_cell   tap select  │   falling    └─► rep_src ─► replica ═► ck_rx copy
                     │              starved, trimmed  + mixer    │   edge delay     (clk_mux)  tree+OCD  padp/padn
                     │                 │ taps 2,4..16            └─► ck_out (code retiming)
                     │                 ▼
 bias_gen ─► nbias/pbias         8 × sa_flop ─► q[7:0] ─► dll_ctrl (SystemVerilog, CK/4) ◄─ dec
```

## Results

Figures at 600 MHz unless a row says otherwise. "Schematic" means the transistor netlists of blocks/
with junction areas and estimated wire loads; nothing is extracted yet. Every figure below comes from
the clean-clone CI run of commit 0ac4abc (`.ci/run`, `signoff run signoff/ginstrobe.toml`, one run
a bench, corner and frequency, the detector bench over 30 mismatch samples a corner). That run ended
SIGNOFF FAIL: at slow the model fit's interpolator run found the falling delay still moving after its
warm-up, which stopped the model bench and the loop bench's model comparison there (after the loop's
own figures, which are shown). The fit now warms up for four cycles (commit eba5d15), and the slow
model rows marked † come from `signoff sim` runs of the model and loop benches at slow on that commit.
Rows marked ‡ come from `signoff sim` runs after the gear was sized by the fine step: the model bench
at typical and fast on d74d3d9 and the loop bench at slow and fast on 0be8e40 and at typical on
65153f6. The slow sweep (§) is the loop model of d74d3d9 around the model bench's slow fit, run
outside the bench.
Model rows come from the loop model (the logic RTL around a plant whose tables were fitted from
transistor runs of the blocks at that corner in the same run). Rows not met, and parts not built,
stand in signoff/pending.

| Row | Limit | Typical | Slow | Fast | Run | Source |
|---|---|---|---|---|---|---|
| Loop locked on transistors | 1 | 1 | 1 | 1 | loop bench | schematic |
| Relock from the start error | ≤ 48 cycles | 42 cycles (start -108 ps) | 28 cycles (start -100 ps) | 42 cycles (start -107 ps) | loop bench | schematic |
| Static phase error | ≤ 25 ps | 5.9 ps | 7.8 ps | 3.0 ps | loop bench | schematic |
| Deterministic jitter | ≤ 40 ps pp | 17.9 ps pp | 20.4 ps pp | 15.5 ps pp | loop bench | schematic |
| Falling edges, static error | ≤ 25 ps | 36.5 ps | 2.6 ps | 12.9 ps | loop bench | schematic |
| Model against transistors | ≤ 20 % | 13.5 % | 1.6 % † | 15.7 % | loop bench | model and schematic |
| dll_clk shortest pulse in tracking |  | 723 ps | 751 ps | 797 ps | loop bench | schematic |
| Analog supply current in lock |  | 2.89 mA | 2.75 mA | 3.19 mA | loop bench | schematic |
| Cold lock, 400 / 600 MHz, worst start | ≤ 200 cycles | 96 / 80 ‡ | 88 / 104 † | 136 / 88 ‡ | model bench | model fitted to the schematic |
| Relock sweep, worst of every fine code and both signs |  | 37 cycles ‡ | 37 cycles § | 53 cycles ‡ | model bench | model fitted to the schematic |
| Relock after standby with 40 °C of drift (stretch) | ≤ 64 cycles | 64 cycles | 64 cycles † | 64 cycles | model bench | model fitted to the schematic |
| Random jitter, estimate (stretch) | ≤ 2 ps rms | 0.26 ps | 0.42 ps † | 0.32 ps | model bench | estimate from the schematic |
| Delay range, margin at 400 MHz | ≥ 0 ps | 1294 ps | 841 ps | 802 ps | coarse bench | schematic |
| Delay range, margin at 600 MHz | ≥ 0 ps | 735 ps | 1603 ps | 828 ps | coarse bench | schematic |
| Band overlap | ≥ 2 steps | 13.0 | 13.1 | 12.8 | coarse bench | schematic |
| Band accepted by band search, 400 / 600 MHz | 1 / 1 | band 0 / band 0 | band 0 / band 1 | band 3 / band 0 | coarse bench | schematic |
| Coarse step, bands 0 to 3 |  | 123/140/147/179 ps | 156/176/184/220 ps | 103/118/123/153 ps | coarse bench | schematic |
| Fine step, smallest over mean | ≥ 0.5 | 0.732 | 0.812 | 0.660 | fine bench | schematic |
| Fine step, largest over mean | ≤ 1.5 | 1.205 | 1.110 | 1.290 | fine bench | schematic |
| Mean fine step, band 0 | ≤ 25 ps at slow | 15.24 ps | 19.69 ps | 12.35 ps | fine bench | schematic |
| Supply-induced jitter, 400 / 600 MHz | ≤ 45 ps pp | 64.8 / 46.2 ps | 78.7 / 104.4 ps | 45.9 / 33.0 ps | supply bench | schematic |
| bias_gen start-up to 1 % | ≤ 53 ns | 37.8 ns | 33.0 ns | 37.0 ns | bias bench | schematic |
| Detector offset, mean ± 3 sigma | ±10 ps | -7.3 to +5.7 ps (30 samples) | -8.8 to +6.8 ps (30 samples) | -5.9 to +4.5 ps (30 samples) | pd bench | schematic |

The loop run starts about 100 ps short of lock (the start code is read back in a held-code run of its
own) and covers relock, lock detection and 32 locked cycles. The falling-edge aligner starts each run
at its mid-code, so the falling static error averages the last steps of its approach where the run
ends before the code settles. The model comparison fits the loop model in the lock band, calibrates
its line and forward delay on the loop bench's own open-loop band run, and runs it from the same start
code. The supply bench also prints each block's delay t and normalised supply coefficient k:

| Corner | receiver | line_src | line | interpolator | duty aligner | rep_src | replica | S |
|---|---|---|---|---|---|---|---|---|
| typical, 400 MHz | 114 ps at -0.96 | 95 ps at -1.66 | 1354 ps at -1.23 | 268 ps at -2.10 | 98 ps at -2.11 | 87 ps at -1.83 | 507 ps at -1.76 | -3754 ps |
| typical, 600 MHz | 114 ps at -1.29 | 94 ps at -1.71 | 487 ps at -1.23 | 299 ps at -1.90 | 98 ps at -1.86 | 87 ps at -2.14 | 506 ps at -1.86 | -2786 ps |
| slow, 400 MHz | 155 ps at -1.25 | 133 ps at -1.58 | 778 ps at -1.59 | 440 ps at -2.03 | 135 ps at -1.91 | 123 ps at -2.10 | 746 ps at -1.94 | -4503 ps |
| slow, 600 MHz | 155 ps at -1.52 | 132 ps at -1.51 | 1555 ps at -1.63 | 499 ps at -1.96 | 133 ps at -2.02 | 121 ps at -2.56 | 746 ps at -1.91 | -5955 ps |
| fast, 400 MHz | 84 ps at 0.43 | 69 ps at -1.38 | 1608 ps at -0.91 | 274 ps at -1.48 | 75 ps at -2.00 | 65 ps at -1.50 | 353 ps at -1.89 | -2838 ps |
| fast, 600 MHz | 84 ps at -0.54 | 68 ps at -1.95 | 821 ps at -0.80 | 237 ps at -1.59 | 73 ps at -1.62 | 64 ps at -1.77 | 352 ps at -1.83 | -2083 ps |

The replica, which copies the real clock tree and output driver, keeps its share; the rest belongs to
the IP's own blocks, for which a regulated supply is the next step (design notes, supply sensitivity
of the line).

The coarse delay table at typical is in doc/plots/coarse_delay.png, the fine steps at slow in
doc/plots/fine_steps.png and the relock transient of the loop run in doc/plots/lock_transient.png.

Each bench's ngspice CPU time per corner on this 8-core machine, from the same run, which took
53 minutes (3168 s) from start to end, with nothing else running; the loop run at slow took over its
25-minute aim.

| Bench | Typical | Slow | Fast |
|---|---|---|---|
| coarse | 354 s | 318 s | 347 s |
| fine | 358 s | 356 s | 361 s |
| model | 631 s (935 s ‡) | 538 s † | 738 s (1117 s ‡) |
| loop | 1365 s | 1609 s | 1473 s |
| supply, 400 / 600 MHz | 539 / 614 s | 495 / 599 s | 589 / 640 s |

## Set-up and runs

Two commands do all the set-up on a fresh machine with the kit, ngspice, Verilator, Icarus, Yosys and
OpenROAD installed:

| Command | What it does |
|---|---|
| `make loop` | installs the Python packages, builds the logic for d_cosim, runs the transistor loop at typical and writes doc/plots/lock_transient.png |
| `make ci` | runs `.ci/run` as CI does: build, `signoff run` on every configuration, the tests, and the pending list |

The project's tests run with `make test` (pytest over tests/). Other targets: `make build` (the d_cosim
libraries), `make signoff`, `make -f rtl/Makefile.inc logic-lint` and `logic-synth`, and
`PYTHONPATH=. python3 model/loop_model.py model/plant_typical.mem` for the behavioural loop around the
fitted typical plant. Two runs are kept outside CI:
`make crossings` runs the block benches at the crossings of the specification's ranges (figures in
doc/crossings.rst), and `make wake CORNER=typical` puts the transistor loop into standby in lock and
wakes it (about 35 minutes of CPU a corner).

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`).
`signoff run signoff/ginstrobe.toml` runs every bench at the typical, slow and fast corners and holds
each figure to the specification's rows in signoff/ginstrobe.limits.toml, a copy of the locked limits
(refresh it with `rsync -rl --exclude pending ../shared/lock/ .` from the project's root, where the
locked files are kept beside the project). Only a run whose last line is SIGNOFF PASS is signed off.
A run that ends SIGNOFF OPEN has failures that all stand in signoff/pending, each with its reason;
that file also lists every part of the specification not built yet.

## Registers

The control logic has an 8-bit register port with a 3-bit address, synchronous to the logic clock
(CK/4). Writes take effect at the next rising edge of clk_div4, and reads are combinational from the
address. Addresses 4 to 7 are paged: with the page bit of the control register at 0 they hold the
measure offsets, and with it at 1 the lock-detect settings. The settings reset to three settled
updates in eight and a loss after eight moves of one sign, which is the lock rule the loop figures
above were made with. A setting is stored within its range (a window of 12 reads back as 8), so a
read always shows what the lock detector uses.

| Address | Page | Field | Bits | Width | Reset | Access | Meaning |
|---|---|---|---|---|---|---|---|
| 0 | any | restart | 0 | 1 | 0 | write, self-clearing | back to reset: lock, cal_fail and codes_valid cleared, bands searched again |
| 0 | any | resume | 1 | 1 | 0 | write, self-clearing | fine tracking from the code in addresses 2 and 3, ignored in calibration failure |
| 0 | any | override_enable | 2 | 1 | 0 | read/write | band search measures only the override band, and cal_fail is raised if it fails |
| 0 | any | override_band | 4:3 | 2 | 0 | read/write | band measured under the override |
| 0 | any | page | 5 | 1 | 0 | read/write | what addresses 4 to 7 hold: 0 measure offsets, 1 lock-detect settings |
| 1 | any | state | 3:0 | 4 | 0 | read | sequencer state, coded as in the testbench notes (sequencer states) |
| 1 | any | lock | 4 | 1 | 0 | read | lock flag |
| 1 | any | cal_fail | 5 | 1 | 0 | read | calibration failure |
| 1 | any | codes_valid | 6 | 1 | 0 | read | codes held from a lock, so a wake relocks without band search |
| 2 | any | coarse | 3:0 | 4 | 0 | read/write | reads the phase code's coarse code c; a write sets c for the next resume |
| 3 | any | fine | 3:0 | 4 | 0 | read/write | reads the fine code f (0 to 8); a write sets f for the next resume, above 8 taken as 8 |
| 3 | any | band | 5:4 | 2 | 0 | read/write | reads the band; a write sets the band for the next resume |
| 4 to 7 | 0 | offset_band0 to 3 | 7:0 | 8 | OFFSET_BAND0 to 3 of dll_ctrl | read/write | signed, in coarse steps: subtracted from the measured code of each band in band search |
| 4 | 1 | lock_window | 3:0 | 4 | 8 | read/write | updates counted by the lock rule, this one included (1 to 8) |
| 5 | 1 | lock_threshold | 3:0 | 4 | 3 | read/write | updates in the window that reverse the last move or tie, needed to declare lock (1 to 8) |
| 6 | 1 | loss_run | 3:0 | 4 | 8 | read/write | moves of one sign that lose lock, and that send a loop not yet locked back to band search (1 to 15) |
| 7 | 1 | | | | 0 | read | reads 0, and writes are ignored |

Bits not listed read as 0. A threshold above the window never declares lock. The register reads and
writes, the clamping of the settings and lock with other settings are cases of the logic bench.

## Layout of the repository

| Folder | Contents |
|---|---|
| blocks/ | one SPICE subcircuit a block, and the levels coarse_line and dll_core |
| benches/ | command benches (coarse, fine, duty, bias, pd, supply, model, loop), the wake run and the front-end characterisation bench |
| rtl/, tb/ | control logic, its testbenches and the d_cosim wrappers |
| model/ | behavioural loop for d_cosim, its plant, and the fitted typical table of the logic bench |
| flow/ | OpenROAD flow of the logic |
| ginstrobe/ | deck running and measurement code shared by the benches |
| signoff/ | sign-off configuration, locked limits copy, pending list |
| crossings/ | configuration of the crossings of the specification's ranges, run outside CI |
| doc/ | design review, design notes, crossings table, plots |
| tests/ | tests of the project's own measurement code and logic benches |
