# dll_ctrl testbenches and d_cosim wrapper

The control logic in rtl/ runs on CK/4 (clk_div4). Four detector decisions and one sampler word are gathered on CK per logic cycle. The codes are launched on the falling edge of CK and retimed on the falling edge of ck_out, and standby gates clk_div4 and the analog enables. The benches here check it on its own and around a behavioural loop, and `dll_ctrl_cosim` puts it into ngspice through d_cosim.

## Sequencer states

The state is readable in the status register and on dout[55:52].

| Code | State | What the logic does |
|---|---|---|
| 0 | RESET | waits two logic cycles after reset or restart |
| 1 | BAND_SEARCH | measure mode (meas = 1), bands from 0 up, 16 CK each |
| 2 | FAST_LOCK | loads P = 8 × corrected code, leaves measure mode |
| 3 | COARSE_TRACK | one coarse step (8 fine steps) per majority, until the first reversal |
| 4 | FINE_TRACK | fine steps (4, 2, then 1) with carry, until three reversals within eight updates |
| 5 | LOCKED | lock = 1, one fine step per majority |
| 6 | CAL_FAIL | cal_fail = 1, parked until reset or restart |
| 7 | STANDBY | codes frozen, clk_div4 gated once the divider reaches phase 0 |

A wake goes to FINE_TRACK when codes_valid is set (set at the first lock, cleared by reset, restart and every entry to band search), to CAL_FAIL when cal_fail is set, and to BAND_SEARCH otherwise. Loss of lock in LOCKED (eight moves of one sign) returns to FINE_TRACK. Eight moves of one sign before lock, or a move past P = 0 or P = 128, goes back to band search.

## Code timing

The phase code and band change once a logic cycle, on the falling edge of CK after clk_div4 rises. That edge comes T/2 + 150 to 500 ps after the CK pin edge over the corners. In lock, ck_out falls T/2 − (t_mux + t_replica) after the pin edge, and with t_mux + t_replica between 385 ps (fast) and 800 ps (slow) that is 33 to 450 ps at 600 MHz. Codes that changed just after CK rises could therefore reach the retiming register while they change, and pass a mix of old and new selects and weights for one cycle. Launched on the falling edge of CK, they stay at least 359 ps from every falling edge of ck_out in lock at 400 and 600 MHz in the loop bench below, and the register on the falling edge of ck_out passes them on while both mixer inputs are low.

The first decision made with a new code reaches the deserialiser 2, 3 or 4 CK edges after the logic edge that set it, depending on where ck_out falls. It is 3 in lock at every corner. It is 4 when ck_out falls shortly before the launch edge, which with the loop bench's tables needs the feedback early by more than 366 ps at slow 600 MHz (or 816 ps at typical). Because the filter votes two logic edges (8 CK) after a change on four decisions, the word is captured one CK cycle before clk_div4 rises, which gives it the decisions of CK edges 4 to 7 after the change. That leaves one and a half CK cycles from the last decision to the launch, so the vote is taken apart as follows.

- The deserialiser counts the first three decisions as they arrive. The word register holds that count (one-hot) and the fourth decision as it came from the detector.
- On the falling edge of clk_div4, half a logic cycle ahead, the phase code registers the code that each possible vote leads to (four or three decisions late or early, and a tie), as select indices and odd-input units. Without a vote all five entries hold the quiet code: the last vote carried out in full, a resumed code, or the code as it stands.
- The word picks one entry, two gate levels decode it, and the launch register takes it on the falling edge of CK after clk_div4 rises.
- The filter, the lock detector, the sequencer and the phase code's own position take the vote from a register one logic cycle later, when the next vote's entries are worked out. No vote is taken while one that moved or met an end stop is still being counted, so the entries always see its result. A tie changes none of them, and the next vote may follow it at once.

A move that must first turn the select of the input without weight launches that select alone, and the weight follows at the next launch (12 CK between moves instead of 8). A resumed code reaches the launch at once. The fast-lock code is launched one logic cycle after the phase code loads it, which the settling cycle after fast lock covers. The band register on clk_div4 has a copy on CK, taken at the edge on which clk_div4 rises. The clk_div4 tree hangs behind the divider register, so no register on it feeds a path of half a CK cycle.

Band search copies the sampler readings onto clk_div4 at each logic edge and works on the copy. The copy costs a settling cycle, so each band takes 16 CK.

Static timing must hold these paths to the following windows:

| Path | Time available |
|---|---|
| word register (CK) to the filter's vote register (rising clk_div4) | one CK cycle |
| word register (CK) to the launch register (falling edge of CK) | one and a half CK cycles |
| samples register (CK) to the readings copy (rising clk_div4) | two CK cycles |
| rising clk_div4 to falling clk_div4 (entries) and back | two CK cycles |
| entries (falling clk_div4) to the launch register | two and a half CK cycles |
| clk_div4 registers to the band's CK copy | four CK cycles |
| band's CK copy to the launch register | half a CK cycle |

The word changes only on the CK edge one cycle before clk_div4 rises, and the readings two cycles before it. Their hold checks therefore belong with the clk_div4 edge three and two CK cycles before the edge that launches them.

## d_cosim layout

`dll_ctrl_cosim(input [25:0] din, output [60:0] dout)` wraps dll_ctrl. d_cosim lists each vector from its top bit down, so the first node of the input list is din[25] and the first node of the output list is dout[60] (tb/cosim_smoke.cir shows the whole list).

| din | Signal |
|---|---|
| 0 | ck |
| 1 | ck_out |
| 2 | rst_n |
| 3 | standby |
| 4 | dec |
| 12:5 | q[7:0] |
| 15:13 | reg_addr[2:0] |
| 23:16 | reg_wdata[7:0] |
| 24 | reg_we |
| 25 | dec_fall |

| dout | Signal |
|---|---|
| 1:0 | band |
| 10:2 | se |
| 18:11 | so |
| 26:19 | w |
| 27 | meas |
| 28 | line_en |
| 29 | rx_en |
| 30 | bias_en |
| 31 | sa_en |
| 32 | pd_en |
| 33 | lock |
| 34 | cal_fail |
| 35 | clk_div4 |
| 43:36 | reg_rdata |
| 47:44 | coarse code c, from the phase code's position |
| 51:48 | fine code f (P = 128 reads as c = 15, f = 8) |
| 55:52 | sequencer state |
| 60:56 | duty (aligner code) |

`tb/build_cosim.sh OUTDIR TOP SOURCE... [-- verilator options]` builds OUTDIR/TOP.so with `ngspice vlnggen`. For this wrapper TOP is dll_ctrl_cosim and the sources are tb/dll_ctrl_cosim.sv and rtl/*.sv. The measure offsets can be set after `--`, for example `-- -GOFFSET_BAND0=3`. tb/loop_cosim.sv adds a register writer that loads preset codes for the loop runs. `make -f rtl/Makefile.inc cosim-smoke` builds into build/logic/cosim and runs tb/cosim_smoke.cir, which prints the clk_div4 toggles and period (26 toggles and 6.668 ns for 600 MHz CK over 100 ns).

Three things must be kept in a deck that uses the library:

- d_cosim delays its outputs by 1 ns unless `delay` is set (the smoke deck uses `delay=10p`). The bridges need small delays as well.
- The installed verilator_shim.cpp shifts an int by the bit index, so every output above bit 31 (pd_en, lock, cal_fail, clk_div4, reg_rdata, codes, state) came out as a copy of a low bit. The build script compiles a copy that shifts a 64-bit one instead.
- The library is built with `--x-initial-edge`. Without it a reset held low from time 0 never reaches the clk_div4 flops, because clk_div4 does not run during reset, and se came out all zero.

## Register map

The register port is synchronous to clk_div4. Reads are combinational from reg_addr.

| Address | Name | Bits |
|---|---|---|
| 0 | control | 0 restart (self-clearing), 1 resume (self-clearing), 2 band override enable, 4:3 override band, 7:5 read as 0 |
| 1 | status (read-only) | 3:0 state, 4 lock, 5 cal_fail, 6 codes_valid |
| 2 | coarse | 3:0 c |
| 3 | band and fine | 3:0 f (0..8), 5:4 band |
| 4..7 | measure offset of band 0..3 | signed, in coarse steps, defaults from the parameters OFFSET_BAND0..3 of dll_ctrl (0) |

Reads of addresses 2 and 3 return the phase code's position, which takes a vote one logic cycle after its launch. A write to them sets the code that the next resume loads (P = 8c + f, f above 8 taken as 8). Resume starts fine tracking from that code as a wake with valid codes does, and it is ignored in CAL_FAIL. With the band override enabled, band search measures only the override band, and cal_fail is raised if that band fails.

## Benches

Every bench prints a final `N passed, M failed` line and is run by tests/test_logic.py (`make -f rtl/Makefile.inc logic-test`). loop_tb needs the Verilator in /usr/local/bin (5.046); the Debian package (5.032) aborts it with "Missed a time slot".

| Bench | Simulator | What it checks |
|---|---|---|
| phase_code_tb | Verilator | the codes as the launch register takes them, for every P from 0 to 128, single-step sweeps both ways, and every pair of moves of 1, 2, 4 and 8 steps in both directions from four and from three agreeing decisions: selects one-hot, w thermometer, the taps give P, no select change while its input has weight, a move stops at the next tap, a turned select launched alone with its weight one launch later, the pending and end-stop flags, end stops, the position one logic cycle behind, a vote right after a tie, a resumed code launched at once and the fast-lock code one logic cycle after its load, (c,8) from below equals (c+1,0) from above |
| band_search_tb | Verilator | priority encoder, offsets and the 2..13 window against per-tap tables at 400 and 600 MHz and every corner, four logic cycles per band, calibration failure at 250 MHz fast, band override, adjacent and wide disagreement of readings, window edges, and band_next against the band after every edge |
| loop_tb | Verilator | dll_ctrl around a behavioural loop (below) |
| reset_tb | Icarus | every output known in reset without clocks, with clocks, for 400 cycles after it, and in a reset while asleep |

tb/logic_bench.py runs loop_tb and reset_tb as the sign-off command benches `logic` and `reset`. It works in $SIGNOFF_DIR, or else in build/logic/bench or build/logic/reset, keeps each build and run log there, and prints the figures below. It exits with 1, and prints no figure, when a tool or source is missing, a build or run fails, or the summary is missing or garbled.

| Command | Figures |
|---|---|
| `PYTHONPATH=. python3 tb/logic_bench.py` | `failures` (failed checks of loop_tb) and `cases` |
| `PYTHONPATH=. python3 tb/logic_bench.py --reset` | `unknown_outputs`; a failed reset_tb check of any other kind is an error |

### The loop in loop_tb

The loop model is built from typed-in budget tables and not from block simulations. The loop delays and coarse steps are the architecture's first estimates, and the code change and return delays are the ends of the ranges in the code timing analysis above, with a value between them at typical. None of them is updated from the coarse and fine benches.

| Corner | Loop delay at code 0 | Coarse step, bands 0 to 3 | CK pin to code change | t_mux + t_replica |
|---|---|---|---|---|
| typical | 910 ps | 55, 85, 130, 240 ps | 300 ps | 550 ps |
| slow | 1320 ps | × 1.45 | 500 ps | 800 ps |
| fast | 640 ps | × 0.7 | 150 ps | 385 ps |

The delay is linear between taps and follows the retimed codes. The logic's CK rises at the pin edge plus the code change delay, and ck_out rises at the loop delay less t_mux + t_replica after the pin edge, so its phase moves with the codes and in lock it falls where the analysis above puts it. Each rising edge of ck_out meets one reference edge at the ideal detector. The decision is retimed on that reference's falling edge and reaches the deserialiser at the next CK edge. The samplers read the measure path, which lacks 150 ps of interpolator delay (scaled with the corner), from the band of four cycles before, and the detector returns noise while meas is high and for six cycles after it falls. The offsets are set to 3, 2, 1 and 1 through the parameters. CK stops while rx_en is low.

Moves are counted from the codes at the launch register. Besides its own checks, every case checks three timing rules:

- the lock detector against its rule at every logic edge at which it counts a vote;
- every word the filter votes on holds only decisions made with the codes that the vote moves from (each decision carries a number of the codes that made it);
- in lock (lock high and the error within ±25 ps), no launched code changes within 150 ps of a falling edge of ck_out, either way round.

It also checks the sequencer's registered coarse and single flags against its state at every falling edge of CK.

Results of `PYTHONPATH=. python3 tb/logic_bench.py` (RTL around the behavioural loop, log in build/logic/bench/loop_tb.log). The retiming margin is the smallest time between a code change and a falling edge of ck_out in the 64 locked cycles after cold lock.

| Case | Result |
|---|---|
| Cold lock, typical 600 MHz | band 1, fast-lock code 9, lock 108 CK after reset, retiming margin 814 ps |
| Cold lock, slow 600 MHz | band 0, code 4, 88 CK, 359 ps |
| Cold lock, fast 600 MHz | band 2, code 12, 108 CK, 526 ps |
| Cold lock, typical 400 MHz | band 2, code 12, 112 CK, 847 ps |
| Cold lock, slow 400 MHz | band 1, code 9, 96 CK, 1191 ps |
| Cold lock, fast 400 MHz | band 3, code 10, 148 CK, 526 ps |
| Relock of ±100 ps from f = 0..8, fine step 10.6 ps | 21 to 41 cycles from the first update (the specification's limit is 48) |
| Relock with the decisions before each change inverted | 21 cycles, every vote unanimous |
| Feedback 700 ps early, slow 600 MHz, decisions before each change inverted | decisions 3 to 4 CK after each change, no stale word, lock 156 CK after resume |
| Standby, 100 ps of drift, wake | 9 cycles, clk_div4 back 36 CK after standby falls |
| Adjacent alternating readings in band 3 | code 10 from the lower reading, lock 148 CK |
| Wide alternating readings in band 3 | code 6 after two repeats, lock 212 CK |

In lock the first decision with a new code came 3 CK edges after the change in every cold-lock case. The other loop_tb cases are filter cadence and gears (four, two and one steps, a tie, 8 or 12 CK between moves), standby during band search (wakes into band 0), standby in tracking before the first lock (wakes into band search), a second standby before the relock completes (wakes into fine tracking, no band search), calibration failure (parks, survives standby, restart clears it), loss of lock under 2 ps per cycle of drift, an end stop that sends the loop back to band search, and the register block. The bench ran 39 cases with 563 checks and no failure.

The lock times include band search at 16 CK a band and the lock detector counting each vote one logic cycle after it.

The bench was also run on two altered copies of rtl/. With the launch register on the rising edge of CK at the logic edge, it reported codes changing 8 ps from a falling edge of ck_out in lock at typical 600 MHz and 44 ps at slow 400 MHz. With the word captured two CK cycles before the logic edge, the early-feedback case took 9 updates with a decision made before the last change, and 8 of its words mixed stale decisions.

## Falling edges in the transistor loop

dll_core has a second detector on the complementary outputs of the input receiver and the receiver copy, so it compares CK's falling edge with the pad's falling edge. Its decision enters dll_ctrl as dec_fall, and duty_tracker gathers it four to a word at the phase loop's word timing. The tracker moves the duty aligner's code (dout[60:56]) by one step every second logic cycle, only in FINE_TRACK and LOCKED, so band search and coarse tracking leave it alone and standby holds it. It starts at mid-code 16 after reset.

The loop bench (benches/loop.py) prints the falling static error as the mean falling-edge error over its last 32 cycles. These are its results on the schematic with the aligner in the core, from a start about 100 ps short of lock and 112 cycles after the resume, and from a run by hand at typical, 400 MHz (`--frequency 400e6 --cycles 80`). The bench picks the lowest band whose lock code lies in the window, which was band 0 there, while band search with the aligner in the forward path picks band 1 (coarse bench, accepted_band_400).

| Corner, CK | Falling static error | Falling jitter | Duty code at the end | Rising static error |
|---|---|---|---|---|
| typical, 600 MHz | 23.6 ps | 41.5 ps pp | 5, still moving down | 6.0 ps |
| slow, 600 MHz | 2.5 ps | 33.5 ps pp | 13 and 14 | 7.9 ps |
| fast, 600 MHz | 12.8 ps | 17.4 ps pp | 16 and 17 | 3.0 ps |
| typical, 400 MHz, 80 cycles | 14.5 ps | 43.6 ps pp | 15, still moving down | 6.3 ps |

The tracker takes 8 CK a step, so the 112 cycles of the bench cover 13 or 14 steps after the resume. At typical, 600 MHz, the falling edges need a code near 4, and the run ended while the code was still coming down from 16. The falling error then averages the last steps of the approach. At the code the run reached (5) it was 3 and 15 ps over the phase dither. The run at 400 MHz was also still approaching its code. In lock the code follows the phase dither, one step up when the phase code steps early and one down when it steps late, so the falling error moves by a phase step and an aligner step together. At fast the falling errors sat at 4 and 21 ps while the rising ones sat at -4 and 10 ps, which puts the falling detector's zero about 10 ps later than the rising detector's.
