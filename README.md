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
bang-bang rule, two steps a move until its first move back in lock. Rising edges pass duty_adj
without a code-dependent delay.

Each coarse cell has its own enable: every cell runs in band search and fast lock, and only cells
1 to c + 3 in tracking and lock (c the coarse code), which cut the line from 0.95 to 0.40 mW in lock
at 600 MHz typical (power bench). In standby the replica's pads pull low, so its divider carries no current.
rail_ldo, the regulator that will put the code-dependent delay on its own rail (vdll), is built and
benched on its own; dll_core still runs every block on vdd.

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
 bias_gen ─► nbias/pbias         8 × sa_flop ─► q[7:0] ─► dll_ctrl (SystemVerilog, CK/4) ◄─ dec, dec_fall
                                                           └─► line_en[15:0], codes, modes
```

## Results

The datasheet (doc/datasheet.rst) gives ports, sequences, registers, timing and tables generated from a
sign-off run.

Figures at 600 MHz unless a row says otherwise. "Schematic" means the transistor netlists of blocks/
with junction areas and estimated wire loads; the drawn interpolator (below) is not yet simulated by
these benches. Every figure comes from the clean-clone CI run of commit 74935bb (`.ci/run`, `signoff
run signoff/ginstrobe.toml`, one run a bench, corner and frequency, the detector bench over 30
mismatch samples a corner), except the supply figure at fast and 600 MHz (†), whose bench found no
operating point in that run and comes from `signoff sim` of the supply bench on commit 29fc1ef,
which mends that. Model rows come from the loop model (the logic RTL around a plant whose tables
were fitted from transistor runs of the blocks at that corner in the same run). Rows not met, and
parts not built, stand in signoff/pending. The loop figures are for CK legs of ±0.25 V about half
the supply from 50 Ω sources with 40 ps (20 to 80 %) edges and no pin capacitance, with the phase
error read against the sources' crossing. Slower CK edges delay the input receiver against its copy
and move the lock point late, so the static phase error row holds only for CK edges this fast.

| Row | Limit | Typical | Slow | Fast | Run | Source |
|---|---|---|---|---|---|---|
| Loop locked on transistors | 1 | 1 | 1 | 1 | loop bench | schematic |
| Relock from the start error | ≤ 48 cycles | 42 cycles (start −106.7 ps) | 20 cycles (start −116.5 ps) | 42 cycles (start −105.3 ps) | loop bench | schematic |
| Static phase error | ≤ 25 ps | 5.0 ps | 6.8 ps | 4.8 ps | loop bench | schematic |
| Deterministic jitter | ≤ 40 ps pp | 17.4 ps pp | 19.1 ps pp | 15.4 ps pp | loop bench | schematic |
| Falling edges, static error | ≤ 25 ps | 6.7 ps | 3.5 ps | 0.1 ps | loop bench | schematic |
| Model against transistors | ≤ 20 % | 8.5 % | 0.8 % | 10.6 % | loop bench | model and schematic |
| DQ's own error (dll_clk plus the replica's delay) |  | 16.3 ps | 12.8 ps | 11.6 ps | loop bench | schematic |
| dll_clk shortest pulse in tracking / after a resume |  | 728 / 372 ps | 719 / 616 ps | 790 / 88 ps | loop bench | schematic |
| Cold lock, 400 / 600 MHz, worst start | ≤ 200 cycles | 84 / 92 | 88 / 112 | 140 / 104 | model bench | model fitted to the schematic |
| Relock sweep, worst of every fine code and both signs |  | 52 cycles | 41 cycles | 53 cycles | model bench | model fitted to the schematic |
| Relock after standby with 40 °C of drift (stretch) | ≤ 64 cycles | 64 cycles | 56 cycles | 68 cycles | model bench | model fitted to the schematic |
| Random jitter, estimate (stretch) | ≤ 2 ps rms | 0.25 ps | 0.41 ps | 0.30 ps | model bench | estimate from the schematic |
| Delay range, margin at 400 MHz | ≥ 0 ps | 1287 ps | 829 ps | 790 ps | coarse bench | schematic |
| Delay range, margin at 600 MHz | ≥ 0 ps | 669 ps | 1592 ps | 822 ps | coarse bench | schematic |
| Band overlap | ≥ 2 steps | 13.0 | 13.1 | 12.8 | coarse bench | schematic |
| Band accepted by band search, 400 / 600 MHz | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | coarse bench | schematic |
| Coarse step, bands 0 to 3 |  | 121/137/144/174 ps | 154/173/181/216 ps | 102/117/123/151 ps | coarse bench | schematic |
| Fine step, smallest over mean | ≥ 0.5 | 0.742 | 0.819 | 0.664 | fine bench | schematic |
| Fine step, largest over mean | ≤ 1.5 | 1.189 | 1.103 | 1.285 | fine bench | schematic |
| Mean fine step, band 0 | ≤ 25 ps at slow | 15.01 ps | 19.43 ps | 12.28 ps | fine bench | schematic |
| Supply-induced jitter, 400 / 600 MHz | ≤ 45 ps pp | 62.0 / 47.0 ps | 79.6 / 104.7 ps | 40.4 / 32.3 ps † | supply bench | schematic |
| Detector offset, mean ± 3 sigma | ±10 ps | −7.3 to +5.7 ps | −8.8 to +6.8 ps | −5.9 to +4.5 ps | pd bench | schematic |
| bias_gen start-up to 1 % | ≤ 53 ns | 36.8 ns | 27.2 ns | 37.1 ns | bias bench | schematic |
| bias_gen standby current | ≤ 1 µA | 0.11 µA | 0.14 µA | 0.18 µA | bias bench | schematic |
| vdll within 1 % after a wake from sleep | ≤ 53 ns | 21.9 ns | 45.1 ns | 30.7 ns | ldo bench | schematic |
| Power in lock, typical | ≤ 3 mW | 17.98 mW (analog 2.44 mW) | | | power bench | schematic and routed logic |
| Power in standby, typical | ≤ 60 µW | 50.74 µW | | | power bench | schematic and routed logic |
| Logic bench failures / cases | 0 / ≥ 6 | 0 / 47 | | | logic bench | RTL |
| Unknown outputs after reset | 0 | 0 | | | reset test | RTL |
| Routed logic: setup / hold slack, slow and fast | ≥ 0 ns | −1.11 / +0.10 ns | | | flow | routed netlist |
| Routing violations | 0 | 0 | | | flow | routed netlist |

The loop run starts about 100 ps short of lock (the start code is read back in a held-code run of
its own) and covers relock, lock detection and 32 locked cycles. The model
comparison fits the loop model in the lock band, calibrates its line and forward delay on the loop
bench's own open-loop band run, and runs it from the same start code. The supply bench's blocks and
their supply coefficients are drawn by doc/datasheet_plots.py. The replica, which copies the real
clock tree and output driver, keeps its share of the supply row on vdd; the rest belongs to the
IP's own blocks, which the regulator below will take off vdd.

### Regulator

rail_ldo regulates vdll from vdd: a pmos pass device, a five-transistor amplifier, 220 pF of MOS
decoupling, and a reference of 5/8 of vdd behind a 50 kHz filter, so vdll is 5/6 of vdd at DC. In
sleep only the amplifier's main tail is cut. The ldo bench first runs the seven vdll blocks on their
own source from standby through lock mode (line cells 1 to 7) into measure mode (every cell) at
600 MHz and plays that draw back into the regulator. It is not yet in dll_core. Figures from the same
CI run (schematic):

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| vdll at full load | 0.994 V | 0.952 V | 1.030 V |
| vdll blocks' draw, lock / measure mode | 0.82 / 1.19 mA | 0.77 / 1.13 mA | 0.85 / 1.26 mA |
| Rejection of 20 mV pp at 10 MHz on vdd (aim 26 dB) | 32.7 dB | 27.7 dB | 40.7 dB |
| Lowest vdll in the wake, against its final level | −8.3 mV | −10.0 mV | −10.7 mV |
| vdll's step and settling, lock to measure mode | −2.1 mV, 46 ns | −3.2 mV, 57 ns | −1.7 mV, 39 ns |
| Overshoot of a 10 % load step, light / full load | 0.17 / 0.37 | 0.03 / 0.24 | 0.28 / 0.41 |
| Supply at which vdll leaves regulation, full load | 0.670 V | 0.708 V | 0.593 V |
| rail_ldo's own power, full bias / sleep current | 0.055 mW / 8.3 µA | 0.048 mW / 6.3 µA | 0.075 mW / 13.8 µA |

### Power

The power bench holds the core at its lock code at 600 MHz typical (band 0, phase code 34, line cells
1 to 7, both detectors running, the samplers' clock gated), reads each block's current from its own
supply source, and reads standby from a settled point with every code held and every sampler latch
decided. It adds the routed logic's power from OpenSTA with the routed netlist's parasitics and the
logic bench's activity in lock and in standby. Every item is its current times 1.2 V (CI run of
74935bb, schematic with the routed logic):

| Block | Lock | Standby |
|---|---|---|
| Receivers (input and copy) | 0.451 mW | 0.004 µW |
| Receivers' dummy loads | 0.045 mW | 0.006 µW |
| ck_buf | 0.113 mW | 0.001 µW |
| line_src, rep_src, out_mux | 0.175 mW | 0.004 µW |
| bias_gen | 0.290 mW | 0.054 µW |
| Coarse line (7 cells) | 0.397 mW | 0.031 µW |
| fine_interp | 0.127 mW | 0.002 µW |
| duty_adj | 0.162 mW | 0.001 µW |
| replica | 0.464 mW | 0.003 µW |
| Detectors (rising and falling) | 0.194 mW | 0.003 µW |
| Samplers and their clock gate | 0.026 mW | 0.004 µW |
| Logic (routed, OpenSTA) | 15.54 mW | 50.63 µW |
| Total | 17.98 mW | 50.74 µW |

Lock misses its 3 mW limit because of the routed logic. Its clock trees on CK and ck_out at 600 MHz,
built from the flow's largest buffers, and the clock pins of the 43 flip-flops on the undivided CK
take most of it (design notes, Power). The analog core draws 2.44 mW. In standby, 0.71 µW of the
logic's figure is leakage and the rest is what OpenSTA gives the pins that the activity file leaves
unset with every clock stopped, so the standby figure is an estimate.

### CPU and CI time

Each bench's ngspice CPU for one run in the same CI run (a detector sample, or a supply run at one
frequency); sixteen runs shared the eight cores, which costs more CPU than an idle machine.

| Bench | Runs in CI | Typical | Slow | Fast |
|---|---|---|---|---|
| coarse | 3 | 260 s | 256 s | 236 s |
| fine | 3 | 270 s | 256 s | 258 s |
| supply, 400 / 600 MHz | 6 | 321 / 373 s | 263 / 324 s | 486 s / no value (467 s on 29fc1ef) |
| model | 3 | 562 s | 1223 s | 595 s |
| loop, to the end of the closed loop | 3 | 1166 s | 1387 s | 1358 s |
| power (with its own flow run) | 1 | 934 s | | |

The CI run took 3525 s (59 minutes) from start to end, against the 45-minute bound and the 30-minute
aim. It ended SIGNOFF OPEN with 26 of 29 spec items met and both faults caught, and 571 tests passed.
The loop runs, the longest, started about 20 minutes in, and the slow loop run's model comparison,
whose plant fit at slow costs as much as the model bench's (1223 s), was the last to end.

## Drawn interpolator

fine_interp, with its tap select, is the one drawn block. `make layout` (part of `make build`) runs
layout/fine_interp.py, which draws the block and writes build/layout/fine_interp.gds. The eight
mixer units sit in slots stacked up an array, and each half's stacks lie on one diffusion strip per
slot, so every group's gates are poly columns that run through all eight units. Above the array,
each group's three selects stand in a column of their own, with the keeper's three devices spread
over the column, and each group's node runs down to a Metal1 track that joins its poly columns. The
band decode and the loads lie in a row under the array, and out reaches the loads on Metal5. Every
group net is drawn alike, and every tap enters on the same Metal1 line in its select (design notes,
Drawn interpolator).
doc/plots/fine_interp_layout.png shows the block (made by layout/plot_fine_interp.py).

signoff/fine_interp.toml signs the block off alone: DRC, LVS, the extraction, the fine bench on the
extracted netlist at three corners, and a layout fault (the odd selects landed one tap high), which
LVS catches. Its run on commit 0b36c90 ended SIGNOFF PASS. The block measures 2848.5 um²
(signoff's fine_interp.area_um2, same run), against 10604 um² for the row floor plan before it
(commit 3ff2dcd). Its extraction carries 12.4 to 12.9 fF on each group node and 11.9 fF on out,
against 40 to 43 and 30 fF in the row floor plan.

| Figure, band 0 at 600 MHz | Typical, schematic | Typical, extracted | Slow, schematic | Slow, extracted | Fast, schematic | Fast, extracted |
|---|---|---|---|---|---|---|
| Tap to output | 263 ps | 312.6 ps | 371 ps | 448.4 ps | 193 ps | 224.9 ps |
| Fine step, smallest over mean, every band | 0.723 | 0.803 | 0.800 | 0.880 | 0.645 | 0.721 |
| Fine step, largest over mean, every band | 1.222 | 1.119 | 1.124 | 1.058 | 1.329 | 1.206 |
| Mean fine step, band 0 | 15.01 ps | 14.99 ps | 19.43 ps | 19.42 ps | 12.29 ps | 12.25 ps |

The extracted columns come from the fine bench of `signoff run signoff/fine_interp.toml` on commit
0b36c90 (265, 258 and 277 s of ngspice CPU at typical, slow and fast). The schematic columns are the
fine bench of `signoff sim signoff/ginstrobe.toml fine` at each corner on commit bba7ae8, whose
interpolator schematic is that of 0b36c90 (217, 238 and 242 s). That schematic no longer holds the
wire estimates of 1.5 and 4 fF, because LVS refuses ideal capacitors. With them, the same bench gave
276 ps from tap to output at typical (commit e62a301), the first layout 703 ps (commit 9dd62b9) and
the row floor plan 509 ps (commit 3ff2dcd).

Tap to output on the extraction is 1.19, 1.21 and 1.17 times the schematic's at typical, slow and
fast. The first layout, 2.5 times slower, made the transistor loop lock a period of line later
(`signoff sim signoff/ginstrobe.toml loop --corner typical`, commit 7baaf95: from −108.8 ps in 40
cycles, but at coarse code 13 of 16 with the falling edge 442 ps off). So signoff/ginstrobe.toml
keeps simulating the schematic until the extracted block comes within about 15 % of it
(signoff/pending, fine_interp_layout). The present schematic can carry only about 6 fF of wiring on
each group node and 8 fF on out for that (design notes, Drawn interpolator).

The whole IP's area below is an estimate. The interpolator is the drawn figure; every other block is
its transistor count at the drawn block's 7.48 um² a device (2848.5 um² over 381 devices), plus its
MIM capacitors and resistors with 0.6 and 0.5 um of margin a side. The routed logic is left out,
because its area comes from the flow run, and so is rail_ldo, which is not yet in dll_core.

| Block | Copies | Devices each | Area, estimate |
|---|---|---|---|
| coarse_cell | 17 | 14, three MIM | 2320 um² |
| sa_flop and its dummy | 8 + 8 | 23 and 15 | 2270 um² |
| bbpd | 2 | 84 | 1260 um² |
| clk_mux | 7 | 16 | 840 um² |
| ck_rx | 2 | 22, MIM and rppd | 730 um² |
| ck_buf and its dummies | 1 + 3 | 4 | 120 um² |
| bias_gen | 1 | 34, two 10 um MIM, resistors | 900 um² |
| duty_adj | 1 | 39, MIM | 650 um² |
| replica | 1 | 32, MIM and rppd | 420 um² |
| fine_interp (drawn) | 1 | 381, three MIM | 2848.5 um² |
| Total, logic and regulator aside | | | about 12400 um² |

## Set-up and runs

Two commands do all the set-up on a fresh machine with the kit, ngspice, Verilator, Icarus, Yosys and
OpenROAD installed:

| Command | What it does |
|---|---|
| `make loop` | installs the Python packages, builds the logic for d_cosim, runs the transistor loop at typical and writes doc/plots/lock_transient.png |
| `make ci` | runs `.ci/run` as CI does: build, `signoff run` on every configuration, the tests, and the pending list |

The project's tests run with `make test` (pytest over tests/). Other targets: `make build` (the d_cosim
libraries and the interpolator's GDS, which `make layout` writes alone), `make signoff`, `make -f rtl/Makefile.inc logic-lint` and `logic-synth`, and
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
that file also lists every part of the specification not built yet. signoff/fine_interp.toml signs
off the drawn interpolator alone (DRC, LVS, its extraction and the fine-step rows on it). .ci/run
starts `signoff run` on both configurations with 8 runs at a time each and runs the tests beside
them, and prints each log whole once all have ended. The three loop runs are its longest path, so
every other bench of signoff/ginstrobe.toml runs at nice 5, and the drawn block's configuration and
the tests at nice 10. Four planted faults, each a patch that signoff
applies to a copy, must turn a passing check into a failing one: a register field read from the wrong
bits (logic bench), bias_gen's share switch gated by the wrong enable (bias bench, standby row),
clk_mux's b-side pull-up drawn a tenth of its width (model bench, cold lock, which fails at slow)
and the interpolator's odd selects landed one tap high (LVS of the drawn block).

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
| layout/ | the drawn interpolator's layout script and its picture's script |
| benches/ | command benches (coarse, fine, duty, bias, pd, supply, model, loop, power, ldo), the wake run and the front-end characterisation bench |
| rtl/, tb/ | control logic, its testbenches and the d_cosim wrappers |
| model/ | behavioural loop for d_cosim, its plant, and the fitted typical table of the logic bench |
| flow/ | OpenROAD flow of the logic |
| ginstrobe/ | deck running and measurement code shared by the benches |
| signoff/ | sign-off configuration, locked limits copy, pending list |
| crossings/ | configuration of the crossings of the specification's ranges, run outside CI |
| doc/ | design review, design notes, crossings table, plots |
| tests/ | tests of the project's own measurement code and logic benches |
