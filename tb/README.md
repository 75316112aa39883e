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
| 4 | FINE_TRACK | fine steps (4, 2, then 1) with carry, until three of eight updates reverse or tie |
| 5 | LOCKED | lock = 1, one fine step per majority |
| 6 | CAL_FAIL | cal_fail = 1, parked until reset or restart |
| 7 | STANDBY | codes frozen, clk_div4 gated once the divider reaches phase 0 |

A wake goes to FINE_TRACK when codes_valid is set (set at the first lock, cleared by reset, restart and every entry to band search), to CAL_FAIL when cal_fail is set, and to BAND_SEARCH otherwise. Loss of lock in LOCKED (eight moves of one sign) returns to FINE_TRACK. Eight moves of one sign before lock, or a move past P = 0 or P = 128, goes back to band search.

## Code timing

The phase code and band change once a logic cycle, on the falling edge of CK after clk_div4 rises. That edge comes T/2 + 150 to 500 ps after the CK pin edge over the corners. In lock, ck_out falls T/2 − (t_mux + t_replica) after the pin edge, and with t_mux + t_replica between 385 ps (fast) and 800 ps (slow) that is 33 to 450 ps at 600 MHz. Codes that changed just after CK rises could therefore reach the retiming register while they change, and pass a mix of old and new selects and weights for one cycle. Launched on the falling edge of CK, they stayed at least 359 ps from every falling edge of ck_out in lock at 400 and 600 MHz and every corner in the earlier budget-table loop, and stay at least 704 ps away at typical in the fitted loop below, and the register on the falling edge of ck_out passes them on while both mixer inputs are low.

The first decision made with a new code reaches the deserialiser 2, 3 or 4 CK edges after the logic edge that set it, depending on where ck_out falls. It is 3 in lock at every corner. It is 4 when ck_out falls shortly before the launch edge, which with the earlier budget tables needed the feedback early by more than 366 ps at slow 600 MHz (or 816 ps at typical). Because the filter votes two logic edges (8 CK) after a change on four decisions, the word is captured one CK cycle before clk_div4 rises, which gives it the decisions of CK edges 4 to 7 after the change. That leaves one and a half CK cycles from the last decision to the launch, so the vote is taken apart as follows.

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

`dll_ctrl_cosim(input [25:0] din, output [60:0] dout, output [14:0] cells)` wraps dll_ctrl. d_cosim lists each vector from its top bit down, and vlnggen lists the output vectors by width, the narrower first, so the output list starts with cells[14] (line_en[15]) and goes on with dout[60]; the first node of the input list is din[25] (tb/cosim_smoke.cir shows the whole list). A 76-bit single vector would not fit the shim's 64-bit words.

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
| 28 | line_en[0] (cells[14:0] carry line_en[15:1]) |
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

The registers, the page bit and the lock-detect settings are tabled in the project README (section Registers). Reads of addresses 2 and 3 return the phase code's position, which takes a vote one logic cycle after its launch. Resume starts fine tracking from the written code as a wake with valid codes does, and it is ignored in CAL_FAIL.

## Benches

Every bench prints a final `N passed, M failed` line and is run by tests/test_logic.py (`make -f rtl/Makefile.inc logic-test`). loop_tb needs the Verilator in /usr/local/bin (5.046); the Debian package (5.032) aborts it with "Missed a time slot".

| Bench | Simulator | What it checks |
|---|---|---|
| phase_code_tb | Verilator | the codes as the launch register takes them, for every P from 0 to 128, single-step sweeps both ways, and every pair of moves of 1, 2, 4 and 8 steps in both directions from four and from three agreeing decisions: selects one-hot, w thermometer, the taps give P, no select change while its input has weight, a move stops at the next tap, a turned select launched alone with its weight one launch later, the pending and end-stop flags, end stops, the position one logic cycle behind, a vote right after a tie, a resumed code launched at once and the fast-lock code one logic cycle after its load, (c,8) from below equals (c+1,0) from above |
| band_search_tb | Verilator | priority encoder, offsets and the 2..13 window against per-tap tables at 400 and 600 MHz and every corner, four logic cycles per band, calibration failure at 250 MHz fast, band override, adjacent and wide disagreement of readings, window edges, and band_next against the band after every edge |
| loop_tb | Verilator | dll_ctrl around the fitted loop model (below) |
| reset_tb | Icarus | every output known in reset without clocks, with clocks, for 400 cycles after it, and in a reset while asleep |

tb/logic_bench.py runs loop_tb and reset_tb as the sign-off command benches `logic` and `reset`. It works in $SIGNOFF_DIR, or else in build/logic/bench or build/logic/reset, keeps each build and run log there, and prints the figures below. It exits with 1, and prints no figure, when a tool, source or the plant table is missing or garbled, a build or run fails, or the summary is missing or garbled.

| Command | Figures |
|---|---|
| `PYTHONPATH=. python3 tb/logic_bench.py` | `failures` (failed checks of loop_tb, listed misses included), `cases`, `cold_lock_worst_cycles` and `relock_worst_cycles`, and the line enable monitor's `line_enable_checks`, `line_enable_mismatches`, `line_enable_tap_changes` and `line_enable_upper_taps` |
| `PYTHONPATH=. python3 tb/logic_bench.py --reset` | `unknown_outputs`; a failed reset_tb check of any other kind is an error |

### The loop in loop_tb

loop_tb closes dll_ctrl around the plant of the loop model (model/plant.sv), the same block delays, detector and samplers that the model bench runs in ngspice. The plant reads its table from plant.mem in the run folder, and the bench script copies model/plant_typical.mem there. That table was fitted at typical, 600 MHz, from schematic runs by `SIGNOFF_CORNER=typical PYTHONPATH=. python3 tb/plant_table.py model/plant_typical.mem`, which calls the model's own fit and names the commit and run folder in the table's comment lines. Slow and fast tables are not made yet, so every case runs at typical. dll_ctrl keeps its own measure offsets, as in the loop model.

The bench drives CK at the pin and can change its period on the fly. The pad error is each rising pad edge against the nearest rising pin edge, and a cycle without a pad edge counts as outside every limit. The script picks three things from the table and passes them on:

| What | Rule | Typical table |
|---|---|---|
| Reference below the line's reach | 80 % of the frequency whose period equals the longest pin-to-pad delay (band 3, last code), rounded down to 10 MHz | 190 MHz |
| Reference that band 0 cannot reach | the period of band 0's last code plus two coarse steps, rounded down to 10 MHz, where band 3 still has a lock point | 290 MHz |
| Relock starts | for each fine code and sign, the lowest code with that fine code at or beyond the one 100 ps from lock at 600 MHz, with the CK period that puts its pad exactly 100 ps late or early | 559 to 595 MHz |

Besides its own checks, every case checks three timing rules:

- the lock detector against its rule, with the window, threshold and loss run read from the registers, at every logic edge at which it counts a vote;
- every word the filter votes on holds only decisions made with the codes that the vote moves from (each ck_out edge carries a number of the codes that made it, each feedback edge that of its ck_out edge, and each decision that of the feedback edge nearest its reference edge);
- in lock (lock high and the pad error within ±25 ps), no launched code changes within 150 ps of a falling edge of ck_out, either way round.

It also checks the sequencer's registered coarse and single flags against its state at every falling edge of CK, and the line enables at every rising edge of the CK pin:

- with the enable of standby low, no cell runs;
- the selected taps and the cell after the upper one always run (the line's load on the interpolator's taps is that of the delay tables);
- 12 CK after a change of rule, every cell runs in reset, band search and fast lock, and cells 1 to c + 3 (c the lower selected tap) in coarse tracking, fine tracking, lock and the parked state. The wake count keeps what standby froze and is read by the first rule alone.

The case "line enables in every state" fails unless every state from band search to standby was read, every upper tap from 1 to 16 was reached in tracking, and no reading missed. The counts are printed as the bench's `line_enable_*` figures.

A case that is known to fail names its reason, prints it as a listed miss, and still counts its failed checks. Results of `PYTHONPATH=. python3 tb/logic_bench.py` (RTL around the fitted plant, typical table, log in build/logic/bench/loop_tb.log). The retiming margin is the smallest time between a code change and a falling edge of ck_out in the 64 locked cycles after cold lock.

| Case | Result |
|---|---|
| Cold lock, 600 MHz, reset released at 0.125 and 0.625 of a period | band 0, fast-lock code 3, lock code 32, lock 88 CK after reset, retiming margin 704 ps |
| Cold lock, 400 MHz, released at 0.375 and 0.875 | band 0, code 9, lock code 85, 92 CK, 998 ps |
| Cold lock, 500 MHz, released at 0.25 | band 0, code 5, lock code 53, 92 CK, 974 ps |
| Relock of 100 ps from f = 0..8, both signs, 559 to 595 MHz | 9 to 37 cycles from the first update (the specification's limit is 48) |
| Relock with the decisions made before each change inverted | 13 and 29 cycles, no word mixed stale decisions |
| Standby and wake with CK 100 ps a period slower | 21 cycles from -102 ps, clk_div4 back 36 CK after standby falls |
| Calibration failure at 190 MHz | cal_fail, parked through 200 cycles, a resume and a standby; restart at 600 MHz locks |
| Band 0 forced at 290 MHz | cal_fail and parked as above; a restart without the override locks in another band |
| Adjacent alternating readings in band 3 (override) | fast-lock code 9 from the lower reading, lock 98 CK |
| Wide alternating readings in band 3 | code 5 after two repeats, lock 126 CK |
| Loss of lock, CK period 4 ps longer every cycle | lost after 70 cycles (at 513 MHz), relock 72 CK after the ramp stops, no band search |
| The same with a loss run of 3 | lost after 30 cycles, relock 48 CK later |
| Band search at 290 MHz with offsets of 2 written from the table | band 3, fast-lock code 13, lock code 98, 126 CK |
| Lock on four of four settled votes | lock 70 CK after reset, held 64 cycles |
| Line enables from one end of band 0 to the other: lock at 600 MHz, then CK's period shortened and lengthened by 0.5 ps a cycle until the code passes 4 and 124 | line_en 003f in lock at code 32 (cells 1 to 6), no band search on the ramps |
| Line enables in every state | 16533 readings, no mismatch, 148 changes of the upper tap in tracking, all 16 upper taps reached |

In lock the first decision with a new code came 3 CK edges after the change in every cold-lock case. The other cases are filter cadence and gears (four, two and one steps, a tie, 8 or 12 CK between moves), held lock in a 20 ps dead zone that the bench puts in front of the detector from both signs, slewing that must not read as lock, standby in tracking before the first lock (wakes into band search), a second standby before the relock completes (wakes into fine tracking, no band search), and the register block (reset values, the page bit, clamping of the settings, offsets, override and restart). The bench ran 47 cases with 698 checks and no failure (commit 124769d), with dll_ctrl's fitted default offsets (4, -6, 2 and 2). With offsets of 0, three cases had failed as listed misses (standby during band search, the restart without the override and the coarse end stop, all at 290 MHz), because band 3's measured code there was 15, above the 2..13 window.

The lock times include band search at 16 CK a band and the lock detector counting each vote one logic cycle after it.

A tied vote counts toward lock as a reversal does. On the transistor loop at the slow corner (blocks of commit fe0a6f0) the detector's decisions alternated every cycle at its zero, so every vote tied, the code held with the pad 10 ps early, and a detector that counted reversals alone never declared lock. With the dead zone of the held-lock case above, the older rule fails both held-lock cases.

The earlier loop_tb closed the logic around typed-in budget tables at all three corners. With it, the bench was also run on two altered copies of rtl/. With the launch register on the rising edge of CK at the logic edge, it reported codes changing 8 ps from a falling edge of ck_out in lock at typical 600 MHz and 44 ps at slow 400 MHz. With the word captured two CK cycles before the logic edge, the early-feedback case took 9 updates with a decision made before the last change, and 8 of its words mixed stale decisions. Neither alteration has been run around the fitted plant, and the early-feedback, slow and fast cases need tables of those corners.

## Falling edges in the transistor loop

dll_core has a second detector on the complementary outputs of the input receiver and the receiver copy, so it compares CK's falling edge with the pad's falling edge. Its decision enters dll_ctrl as dec_fall, and duty_tracker gathers it four to a word at the phase loop's word timing. The tracker moves the duty aligner's code (dout[60:56]) every second logic cycle, only in FINE_TRACK and LOCKED, so band search and coarse tracking leave it alone and standby holds it. Each time tracking starts, a move is two steps until the first move back and one step after it. The code starts at mid-code 16 after reset. In the logic bench a behavioural falling edge is late when the code that ck_out carried lies above 6, and every cold-lock case checks that the code ends at 6 or 7 and that no move broke the gear.

The loop bench (benches/loop.py) prints the falling static error as the mean falling-edge error over its last 32 cycles. These are its results on the schematic with the aligner in the core, from a start about 100 ps short of lock and 112 cycles after the resume, and from a run by hand at typical, 400 MHz (`--frequency 400e6 --cycles 80`). The bench picks the lowest band whose lock code lies in the window, which was band 0 there, while band search with the aligner in the forward path picks band 1 (coarse bench, accepted_band_400).

| Corner, CK | Falling static error | Falling jitter | Duty code at the end | Rising static error |
|---|---|---|---|---|
| typical, 600 MHz | 23.6 ps | 41.5 ps pp | 5, still moving down | 6.0 ps |
| slow, 600 MHz | 2.5 ps | 33.5 ps pp | 13 and 14 | 7.9 ps |
| fast, 600 MHz | 12.8 ps | 17.4 ps pp | 16 and 17 | 3.0 ps |
| typical, 400 MHz, 80 cycles | 14.5 ps | 43.6 ps pp | 15, still moving down | 6.3 ps |

The tracker takes 8 CK a step, so the 112 cycles of the bench cover 13 or 14 steps after the resume. At typical, 600 MHz, the falling edges need a code near 4, and the run ended while the code was still coming down from 16. The falling error then averages the last steps of the approach. At the code the run reached (5) it was 3 and 15 ps over the phase dither. The run at 400 MHz was also still approaching its code. In lock the code follows the phase dither, one step up when the phase code steps early and one down when it steps late, so the falling error moves by a phase step and an aligner step together. At fast the falling errors sat at 4 and 21 ps while the rising ones sat at -4 and 10 ps, which puts the falling detector's zero about 10 ps later than the rising detector's.
