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
with junction areas and estimated wire loads; nothing is extracted yet. Rows not met, and parts not
built, stand in signoff/pending.

| Row | Limit | Figure | Run | Source |
|---|---|---|---|---|
| Loop locked on transistors, typical | 1 | 1 | loop bench at typical, run by hand on this code (110 cycles) | schematic |
| Relock from 76 ps short of lock, typical | ≤ 48 cycles | 26 cycles | same run | schematic |
| Static phase error, typical | ≤ 25 ps | 13.5 ps (falling edges 4.3 ps) | same run | schematic |
| Deterministic jitter, typical | ≤ 40 ps pp | 22.8 ps pp (falling edges 21.3 ps pp) | same run | schematic |
| Loop at slow and fast | | no figure at slow yet: the core's operating point does not converge there | loop bench | schematic |
| Fine step, smallest over mean | ≥ 0.5 | 0.632 typical, 0.699 slow, 0.584 fast | fine bench, signoff run | schematic |
| Fine step, largest over mean | ≤ 1.5 | 1.342 typical, 1.271 slow, 1.336 fast | fine bench, signoff run | schematic |
| Mean fine step, band 0, slow | ≤ 25 ps | 24.997 ps | fine bench, signoff run | schematic |
| Delay range and band overlap | ≥ 0 ps, ≥ 2 steps | no figure yet: the coarse bench does not complete | coarse bench | schematic |
| Detector offset, no mismatch | | −0.25 ps typical, −0.75 slow, −0.25 fast | pd bench, run by hand | schematic |
| Detector offset under mismatch, 3 sigma | ±10 ps | not met: about ±20 ps spread over samples, from the two receivers | pd bench, signoff run | schematic |
| Logic bench failures / cases | 0 / ≥ 6 | 0 / 39 | logic bench (RTL around a behavioural loop) | RTL |
| Unknown logic outputs after reset | 0 | 0 | reset test in Icarus | RTL |
| Routing violations | 0 | 0 | flow bench | routed logic |
| Setup / hold slack, slow and fast, 5 % derate | ≥ 0 | −0.27 ns (not met) / +0.10 ns | flow bench | routed logic |
| Supply-induced jitter, power, cold lock, model agreement | | not built yet | | |

The relock transient of that run is in doc/plots/lock_transient.png.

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
