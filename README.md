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

The ginstrobe datasheet in doc/ gives ports, sequences, registers, timing and generated figure tables.

Figures at 600 MHz unless a row says otherwise. "Schematic" means the transistor netlists of blocks/
with junction areas and estimated wire loads. The drawn interpolator (its own section below) is not
yet simulated by the benches of signoff/ginstrobe.toml. Every figure below comes from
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
| bias_gen start-up to 1 % ‡ | ≤ 53 ns | 36.8 ns | 27.2 ns | 37.1 ns | bias bench | schematic |
| bias_gen standby current ‡ | ≤ 1 µA | 0.11 µA | 0.14 µA | 0.18 µA | bias bench | schematic |
| vdll's wake to 1 % ‡ | ≤ 53 ns | 21.3 ns | 48.0 ns | 26.8 ns | ldo bench | schematic |
| Detector offset, mean ± 3 sigma | ±10 ps | -7.3 to +5.7 ps (30 samples) | -8.8 to +6.8 ps (30 samples) | -5.9 to +4.5 ps (30 samples) | pd bench | schematic |

Rows marked ‡ come from `signoff sim` runs of one bench at a time on later commits: the bias bench
on 9105960 (after bias_gen's core current was halved and its kill devices widened) and the ldo bench
on 8651755. After the bias change the coarse bench at typical (934abfb) gives range margins of
1294 / 663 ps at 400 / 600 MHz (735 ps at 600 MHz before), 13.0 steps of band overlap, band 0 accepted
at both frequencies and coarse steps of 121/137/144/174 ps. The ldo bench drives rail_ldo with a copy
of the vdll blocks' draw from their own transistor run at 600 MHz and also prints:

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| vdll at full load | 0.991 V | 0.948 V | 1.027 V |
| vdll blocks' draw, lock / measure mode | 1.193 / 1.192 mA | 1.125 / 1.126 mA | 1.260 / 1.259 mA |
| Rejection of 20 mV pp at 10 MHz on vdd (aim 26 dB) | 32.0 dB | 27.3 dB | 39.8 dB |
| Lowest vdll in the wake, against its final level | −9.5 mV | −14.7 mV | −11.2 mV |
| vdll's shift and settling, lock to measure mode | 1.0 mV, 0 ns | 1.7 mV, 27.2 ns | 0.8 mV, 0 ns |
| Overshoot of a 10 % load step, light / full load | 0.28 / 0.40 | 0.11 / 0.28 | 0.41 / 0.45 |
| Supply at which vdll leaves regulation, full load | 0.726 V | 0.785 V | 0.635 V |
| rail_ldo's own power, full bias / sleep current | 0.055 mW / 8.3 µA | 0.048 mW / 6.3 µA | 0.075 mW / 13.8 µA |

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

Each bench's ngspice CPU for one run (a detector sample, or a supply run at one frequency) on this
8-core machine is below. The typical columns come from `signoff sim` runs before the cuts (supply, logic,
reset and flow on commit e62a301, the other benches on a16a177, which moved the fine and duty
benches' helpers only) and after them (supply on ad24960, detector on a5cf2ff), made with other work
on the machine, which costs about a fifth more CPU than an idle one: the supply runs at typical took
646 and 748 s there against 539 and 614 s in the idle clean-clone CI of commit 0ac4abc. Figures
marked ‡ come from that CI run, the others from `signoff sim` after the cuts.

| Bench | Runs in CI | Typical, before | Typical, after | Slow | Fast |
|---|---|---|---|---|---|
| coarse | 3 | 371 s | no cut | 318 s ‡ | 347 s ‡ |
| fine | 3 | 332 s | no cut | 356 s ‡ | 361 s ‡ |
| pd, a mismatch sample | 90 | 57 s | 49 s | 62 s | 60 s |
| supply, 400 / 600 MHz | 6 | 646 / 748 s | 437 / 528 s | 384 / 536 s | 669 / 573 s |
| bias | 3 | 15 s | no cut | 21 s | 21 s |
| ldo | 3 | 229 s | new | 202 s | 248 s |
| model | 3 | 631 s ‡ | not run | 538 s † | 738 s ‡ |
| loop | 3 | 1365 s ‡ | not run | 1609 s ‡ | 1473 s ‡ |
| logic, reset, flow | 1 each | 37 s, 1.5 s, 583 s (user time) | no cut | | |

Around `signoff run`, CI builds the d_cosim libraries (53 s) and runs `make test` (91 and 155 s for 445
tests in two runs). The duty bench (252 s at typical) has no row, so `signoff run` leaves it out.

`signoff run` starts eight runs at a time in the order of the specification's rows, so the three loop
runs, the longest, start only once every coarse, fine, detector and supply run has been handed out.
Replaying that queue with the CI run's CPU times (and this machine's figures scaled to an idle one)
gives 47 minutes for `signoff run` before the cuts and 43 after them, or 50 and 47 minutes of CI with
the build and the tests. The replay reads 3 minutes below the 53 that CI took, so we expect CI to take
about 50 minutes after the cuts, still over the 45-minute bound. The last loop run (fast) stays on the
critical path: it starts about 19 minutes in and runs for 25. With the loop runs under their 25-minute
aim (20, 25 and 22.5 minutes at typical, slow and fast) the replay gives 45 minutes, or about 48 by the
same correction, far from the 30-minute aim and before the rail, the power bench, the extracted
interpolator and the faults are added. Reaching 30 minutes needs the loop runs to be handed out first,
or the 90 detector samples (about 4000 s together) to shrink.

## Drawn interpolator

fine_interp, with its tap select, is the one drawn block. `make layout` (part of `make build`) runs
layout/fine_interp.py, which places the kit's PCells and wires them, and writes
build/layout/fine_interp.gds. Each group of three selects with its keeper, and each of the eight mixer
units, takes a row with a channel of tracks above its devices. The even group nodes run down spines
on the left and the odd ones on the right, each spanning every row of its side, so the six group
nets are 672 to 678 um long and the seventeen tap wires 14.6 um each. doc/plots/fine_interp_layout.png
shows it turned a quarter (made by layout/plot_fine_interp.py). A configuration of kind analog,
signoff/fine_interp.toml, signed the block off alone on commit 9dd62b9 (DRC, LVS, extraction and the
fine bench on the extracted netlist at three corners). It passed DRC and LVS, but the extracted block is
too slow at slow, so the configuration and the layout key of signoff/ginstrobe.toml wait until the
units are packed closer (signoff/pending, fine_interp_layout); the layout script still runs in
`make build`.

The block measures 15394 um² (signoff's fine_interp.area_um2, run of commit 9dd62b9). Its
extraction carries 75 to 84 fF on each group node and 49 fF on out, where the schematic estimated
1.5 and 4 fF, so the tap-to-output delay is 2.5 times the schematic's at typical.

| Figure, band 0 at 600 MHz | Schematic, typical | Extracted, typical | Extracted, slow | Extracted, fast |
|---|---|---|---|---|
| Tap to output | 276 ps | 703 ps | about 880 ps | 541 ps |
| Fine step, smallest over mean, every band | 0.732 | 0.877 | no figure | 0.928 |
| Fine step, largest over mean, every band | 1.205 | 1.093 | no figure | 1.047 |
| Mean fine step, band 0 | 15.24 ps | 15.00 ps | no figure | 11.27 ps |

The extracted figures come from the fine bench of `signoff run signoff/fine_interp.toml` on commit
9dd62b9 (532 and 506 s of ngspice CPU at typical and fast); the same bench in signoff/ginstrobe.toml at typical gave the same figures. The schematic
column is the fine bench of signoff/ginstrobe.toml at typical on commit e62a301, the last with the wire
load estimates in the schematic, and its fine steps equal those of the CI run in Results. At slow, out's first edge
is a 0.26 V runt, so the bench pairs 21 CK edges with 20 output edges and gives no figure; the
later edges come 1.02 to 1.22 ns after CK over the weights.

The transistor loop with the extracted block (`signoff sim signoff/ginstrobe.toml loop --corner
typical`, commit 7baaf95, 2201 s of ngspice CPU) locked from −108.8 ps in 40 cycles with a static
error of 10.7 ps and 26.8 ps pp of deterministic jitter, but at phase code 110.3, coarse code 13 of 16,
because the slower interpolator costs another period of line. The falling edge missed by 442 ps and
dll_clk's shortest high pulse fell to 359 ps. The bench then stopped at its model comparison, whose
plant fit found the interpolator's falling delay still moving by 2.81 ps after its warm-up.

The whole IP's area below is an estimate. The interpolator is the drawn figure; every other block is
its transistor count at the drawn block's 40.4 um² a device (15394 um² over 381 devices), plus its
MIM capacitors and resistors with 0.6 and 0.5 um of margin a side. The routed logic is left out,
because its area comes from the flow run, and so is the regulator, which is not built yet.

| Block | Copies | Devices each | Area, estimate |
|---|---|---|---|
| coarse_cell | 17 | 14, three MIM | 10150 um² |
| sa_flop and its dummy | 8 + 8 | 23 and 15 | 12280 um² |
| bbpd | 2 | 84 | 6790 um² |
| clk_mux | 7 | 16 | 4530 um² |
| ck_rx | 2 | 22, MIM and rppd | 2180 um² |
| ck_buf and its dummies | 1 + 3 | 4 | 650 um² |
| bias_gen | 1 | 34, two 10 um MIM, resistors | 2020 um² |
| duty_adj | 1 | 39, MIM | 1930 um² |
| replica | 1 | 32, MIM and rppd | 1470 um² |
| fine_interp (drawn) | 1 | 381, three MIM | 15394 um² |
| Total, logic and regulator aside | | | about 57400 um² |

### Power

The power bench holds the analog core at its lock code at 600 MHz (band 0, phase code 33, line cells
1 to 7 enabled, both detectors running, the samplers' clock gated) and reads each block's current from
its own supply source, and reads standby from a settled point with every code held and every latch
decided. It adds the routed logic's power from OpenSTA with the routed netlist's parasitics and the
logic bench's activity in lock and in standby. These are its figures at typical (`signoff sim
signoff/ginstrobe.toml power --corner typical`, commit 8f3d0e9, schematic with the routed logic),
every item its current times 1.2 V:

| Block | Lock | Share | Standby |
|---|---|---|---|
| Receivers (input and copy) | 0.451 mW | 2.7 % | 0.00383 µW |
| Receivers' dummy loads | 0.045 mW | 0.3 % | 0.00575 µW |
| ck_buf | 0.113 mW | 0.7 % | 0.000792 µW |
| line_src, rep_src, out_mux | 0.175 mW | 1.0 % | 0.00381 µW |
| bias_gen | 0.369 mW | 2.2 % | 0.0553 µW |
| Coarse line | 0.397 mW | 2.4 % | 0.0307 µW |
| fine_interp | 0.126 mW | 0.8 % | 0.00246 µW |
| duty_adj | 0.163 mW | 1.0 % | 0.000589 µW |
| replica | 0.464 mW | 2.8 % | 0.00314 µW |
| Detectors (rising and falling) | 0.195 mW | 1.2 % | 0.00252 µW |
| Samplers and their clock gate | 0.026 mW | 0.2 % | 0.00446 µW |
| Logic (routed, OpenSTA) | 14.250 mW | 85.0 % | 53.7 µW |
| Total | 16.77 mW | | 53.9 µW |

Lock is over its 3 mW limit because of the routed logic (14.25 mW), whose clock trees on CK and
ck_out at 600 MHz alone take 6.2 mW; the analog core gives 2.52 mW. Standby meets its 60 µW limit
at 53.85 µW, of which 0.71 µW is the logic's leakage and 53.0 µW the power that OpenSTA gives the
logic's pins the activity file leaves unset, with every clock stopped (design notes, Power). The
bench used 1409 s of CPU, 766 s of it the flow that routes the logic, and it runs at typical only.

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
