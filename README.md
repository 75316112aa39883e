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

## Block diagram

```
                     ┌─ ck_buf ─► 8 × sa_flop clocks, dll_ctrl ck        (ck_buf dummy on the copy)
 ck_p/ck_n ─► ck_rx ─┼──────────────────────────────── ref ─────────────────────► bbpd ─► dec ─┐
                     │                                                             ▲ fb          │
                     ├► line_src ─► coarse line ──► fine_interp ─┬─► out_mux ─► dll_clk (tree)   │
                     │  (clk_mux)   16 coarse_cell   tap select  ├─► rep_src ─► replica ═► ck_rx copy
                     │              starved, trimmed  + mixer    │   (clk_mux)  tree+OCD  padp/padn
                     │                 │ taps 2,4..16            └─► ck_out (code retiming)
                     │                 ▼
 bias_gen ─► nbias/pbias         8 × sa_flop ─► q[7:0] ─► dll_ctrl (SystemVerilog, CK/4) ◄─ dec
```

## Results

Figures at 600 MHz unless a row says otherwise. "Schematic" means the transistor netlists of blocks/
with junction areas and estimated wire loads; nothing is extracted yet. The line, bias and bench
figures come from `signoff sim` runs of each bench at each corner on the blocks of commit bca07c7, one bench and
corner a run; the loop figures from the loop bench run by hand at typical on the same commit. Rows
not met, and parts not built, stand in signoff/pending.

| Row | Limit | Typical | Slow | Fast | Run | Source |
|---|---|---|---|---|---|---|
| Loop locked on transistors | 1 | 1 | 0 | 1 | loop bench (94 cycles at typical) | schematic |
| Relock from the start error | ≤ 48 cycles | 38 cycles (start −97 ps) | 41 cycles (start −82 ps) | 27 cycles (start −85 ps) | loop bench | schematic |
| Static phase error (falling edges) | ≤ 25 ps | 10.6 ps (7.8 ps) | 10.1 ps (85.2 ps) | 3.7 ps (21.4 ps) | loop bench | schematic |
| Deterministic jitter (falling edges) | ≤ 40 ps pp | 14.3 ps pp (14.7 ps pp) | 0.1 ps pp (0.4 ps pp) | 14.5 ps pp (15.5 ps pp) | loop bench | schematic |
| Delay range, margin at 400 MHz | ≥ 0 ps | 1094 ps | 883 ps | 1092 ps | coarse bench | schematic |
| Delay range, margin at 600 MHz | ≥ 0 ps | 1203 ps | 1386 ps | 751 ps | coarse bench | schematic |
| Band overlap | ≥ 2 steps | 11.8 | 12.1 | 12.0 | coarse bench | schematic |
| Band accepted by band search, 400 / 600 MHz | 1 / 1 | band 0 / band 0 | band 0 / band 0 | band 3 / band 0 | coarse bench | schematic |
| Coarse step, bands 0 to 3 | | 124/140/147/179 ps | 156/176/184/221 ps | 103/118/124/153 ps | coarse bench | schematic |
| Fine step, smallest over mean | ≥ 0.5 | 0.868 | 0.845 | 0.829 | fine bench | schematic |
| Fine step, largest over mean | ≤ 1.5 | 1.078 | 1.071 | 1.111 | fine bench | schematic |
| Mean fine step, band 0 | ≤ 25 ps at slow | 15.22 ps | 19.65 ps | 12.33 ps | fine bench | schematic |
| Supply-induced jitter, 400 / 600 MHz | ≤ 45 ps pp | 70.2 / 56.8 ps | 92.7 / 116.0 ps | 48.6 / 35.9 ps | supply bench | schematic |
| bias_gen start-up to 1 % | ≤ 53 ns | 44.7 ns | 42.3 ns | 43.8 ns | bias bench | schematic |
| Detector offset under mismatch, 3 sigma | ±10 ps | not met: about ±31, ±40 and ±17 ps from the two receivers | | | pd bench, last CI run | schematic |
| Logic bench failures / cases | 0 / ≥ 6 | 0 / 39 | | | logic bench (RTL around a behavioural loop) | RTL |
| Unknown logic outputs after reset | 0 | 0 | | | reset test in Icarus | RTL |
| Routing violations | 0 | 0 | | | flow bench | routed logic |
| Setup / hold slack, slow and fast, 5 % derate | ≥ 0 | −0.27 ns (not met) / +0.10 ns | | | flow bench | routed logic |
| Power, cold lock, model agreement | | not built yet | | | | |

The loop's slow and fast figures come from the loop bench in the clean-clone CI run of commit
fe0a6f0, and its typical figures are the same in that run. At slow the loop holds phase code 9,3
with the pad 10 ps early and never reverses, so lock is not declared, and its operating point there
still needs a 100 MΩ node shunt, which the rules do not allow; both stand in the pending list. At
fast the preset codes reach the pad at cycle 4 rather than 2, so the bench's own start_error_ps
reads a settling edge (+384 ps); the settled start error there is −85 ps. Rows with a
figure in the typical column only are read at one corner. The supply bench also prints each block's delay t and normalised supply
coefficient k; at typical and 600 MHz they are receiver 192 ps at -3.62, line src 114 ps at -2.03, line 366 ps at -1.27, interpolator 402 ps at -2.17, rep src 90 ps at -1.91, replica 516 ps at -1.89. The receiver would need a share of +1410, +554, +2300, +3630, +330, -317 ps (typical, slow, fast at 400 and 600 MHz) for the whole path to reach 36 ps, against its own -675, -694, -959, -960, -384, -365 ps.

The coarse delay table at typical is in doc/plots/coarse_delay.png, the fine steps at slow in
doc/plots/fine_steps.png and the relock transient of the loop run in doc/plots/lock_transient.png.

Each bench's ngspice CPU time per corner on this 8-core machine, from the same runs:

| Bench | Typical | Slow | Fast |
|---|---|---|---|
| coarse | 173 s | 166 s | 190 s |
| fine | not printed | not printed | 154 s |
| bias | 10 s | 7 s | 10 s |
| supply, 400 / 600 MHz | 426 / 467 s | 427 / 483 s | 447 / 473 s |
| loop | 1000 s | | |

## Set-up and runs

Two commands do all the set-up on a fresh machine with the kit, ngspice, Verilator, Icarus, Yosys and
OpenROAD installed:

| Command | What it does |
|---|---|
| `make loop` | installs the Python packages, builds the logic for d_cosim, runs the transistor loop at typical and writes doc/plots/lock_transient.png |
| `make ci` | runs `.ci/run` as CI does: build, `signoff run` on every configuration, the tests, and the pending list |

The project's tests run with `make test` (pytest over tests/). Other targets: `make build` (the d_cosim
libraries), `make signoff`, `make -f rtl/Makefile.inc logic-lint` and `logic-synth`, and
`PYTHONPATH=. python3 model/loop_model.py` for the behavioural loop.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`).
`signoff run signoff/ginstrobe.toml` runs every bench at the typical, slow and fast corners and holds
each figure to the specification's rows in signoff/ginstrobe.limits.toml, a copy of the locked limits
(refresh it with `rsync -rl --exclude pending ../shared/lock/ .` from the project's root, where the
locked files are kept beside the project). Only a run whose last line is SIGNOFF PASS is signed off.
A run that ends SIGNOFF OPEN has failures that all stand in signoff/pending, each with its reason;
that file also lists every part of the specification not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| blocks/ | one SPICE subcircuit a block, and the levels coarse_line and dll_core |
| benches/ | command benches (coarse, fine, pd, loop) and the front-end characterisation bench |
| rtl/, tb/ | control logic, its testbenches and the d_cosim wrappers |
| model/ | behavioural loop for d_cosim |
| flow/ | OpenROAD flow of the logic |
| ginstrobe/ | deck running and measurement code shared by the benches |
| signoff/ | sign-off configuration, locked limits copy, pending list |
| doc/ | design review, design notes, plots |
| tests/ | tests of the project's own measurement code and logic benches |
