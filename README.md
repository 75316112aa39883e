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

RESULTS_TABLE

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
