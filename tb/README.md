# dll_ctrl testbenches and d_cosim wrapper

The control logic in rtl/ runs on CK/4 (clk_div4). Four detector decisions and one sampler word are gathered on CK per logic cycle, the codes leave through a register clocked by the falling edge of ck_out, and standby gates clk_div4 and the analog enables. The benches here check it on its own and around a behavioural loop, and `dll_ctrl_cosim` puts it into ngspice through d_cosim.

## Sequencer states

The state is readable in the status register and on dout[55:52].

| Code | State | What the logic does |
|---|---|---|
| 0 | RESET | waits two logic cycles after reset or restart |
| 1 | BAND_SEARCH | measure mode (meas = 1), bands from 0 up, 12 CK each |
| 2 | FAST_LOCK | loads P = 8 × corrected code, leaves measure mode |
| 3 | COARSE_TRACK | one coarse step (8 fine steps) per majority, until the first reversal |
| 4 | FINE_TRACK | fine steps (4, 2, then 1) with carry, until three reversals within eight updates |
| 5 | LOCKED | lock = 1, one fine step per majority |
| 6 | CAL_FAIL | cal_fail = 1, parked until reset or restart |
| 7 | STANDBY | codes frozen, clk_div4 gated once the divider reaches phase 0 |

A wake goes to FINE_TRACK when codes_valid is set (set at the first lock, cleared by reset, restart and every entry to band search), to CAL_FAIL when cal_fail is set, and to BAND_SEARCH otherwise. Loss of lock in LOCKED (eight moves of one sign) returns to FINE_TRACK. Eight moves of one sign before lock, or a move past P = 0 or P = 128, goes back to band search.

## d_cosim layout

`dll_ctrl_cosim(input [24:0] din, output [55:0] dout)` wraps dll_ctrl. d_cosim lists each vector from its top bit down, so the first node of the input list is din[24] and the first node of the output list is dout[55] (tb/cosim_smoke.cir shows the whole list).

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
| 47:44 | coarse code c |
| 51:48 | fine code f (P = 128 reads as c = 15, f = 8) |
| 55:52 | sequencer state |

`tb/build_cosim.sh OUTDIR [verilator options]` builds OUTDIR/dll_ctrl_cosim.so with `ngspice vlnggen`. The measure offsets can be set there, for example `-GOFFSET_BAND0=3`. `make -f rtl/Makefile.inc cosim-smoke` builds into build/logic/cosim and runs tb/cosim_smoke.cir, which prints the clk_div4 toggles and period (26 toggles and 6.668 ns for 600 MHz CK over 100 ns).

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

Reads of addresses 2 and 3 return the live codes. A write to them sets the code that the next resume loads (P = 8c + f, f above 8 taken as 8). Resume starts fine tracking from that code as a wake with valid codes does, and it is ignored in CAL_FAIL. With the band override enabled, band search measures only the override band, and cal_fail is raised if that band fails.

## Benches

Every bench prints a final `N passed, M failed` line and is run by tests/test_logic.py (`make -f rtl/Makefile.inc logic-test`).

| Bench | Simulator | What it checks |
|---|---|---|
| phase_code_tb | Verilator | every P from 0 to 128, single-step sweeps both ways, and every pair of moves of 1, 2, 4 and 8 steps in both directions: selects one-hot, w thermometer, the taps give P, no select change while its input has weight, a move stops at the next tap, end stops, (c,8) from below equals (c+1,0) from above |
| band_search_tb | Verilator | priority encoder, offsets and the 2..13 window against per-tap tables at 400 and 600 MHz and every corner, calibration failure at 250 MHz fast, band override, adjacent and wide disagreement of readings, window edges |
| loop_tb | Verilator | dll_ctrl around a behavioural loop (below) |
| reset_tb | Icarus | every output known in reset without clocks, with clocks, for 400 cycles after it, and in a reset while asleep |

The loop in loop_tb takes the loop delay from the retimed codes (910, 1320 and 640 ps at code 0 for typical, slow and fast, coarse steps of 55, 85, 130 and 240 ps at typical, × 1.45 slow and × 0.7 fast, linear between taps). The detector is ideal, with the decision at a CK edge taken from the codes of two cycles before it, so a code change at a logic edge reaches the deserialiser three CK cycles later. The samplers read the measure path, which lacks 150 ps of interpolator delay (scaled with the corner), from the band of four cycles before, and the detector returns noise while meas is high and for six cycles after it falls. The offsets are set to 3, 2, 1 and 1 through the parameters. CK stops while rx_en is low.

Results of loop_tb (RTL around the behavioural loop):

| Case | Result |
|---|---|
| Cold lock, typical 600 MHz | band 1, fast-lock code 9, lock 96 CK after reset |
| Cold lock, slow 600 MHz | band 0, code 4, 80 CK |
| Cold lock, fast 600 MHz | band 2, code 12, 92 CK |
| Cold lock, typical 400 MHz | band 2, code 12, 96 CK |
| Cold lock, slow 400 MHz | band 1, code 9, 84 CK |
| Cold lock, fast 400 MHz | band 3, code 10, 128 CK |
| Relock of ±100 ps from f = 0..8, fine step 10.6 ps | 22 to 42 cycles from the first update (the specification's limit is 48) |
| Relock with the decisions before each change inverted | 22 cycles, every vote unanimous |
| Standby, 100 ps of drift, wake | 10 cycles, clk_div4 back 36 CK after standby falls |
| Adjacent alternating readings in band 3 | code 10 from the lower reading, lock 128 CK |
| Wide alternating readings in band 3 | code 6 after two repeats, lock 192 CK |

The other loop_tb cases are filter cadence and gears (four, two and one steps, a tie, 8 or 12 CK between moves), standby during band search (wakes into band 0), standby in tracking before the first lock (wakes into band search), a second standby before the relock completes (wakes into fine tracking, no band search), calibration failure (parks, survives standby, restart clears it), loss of lock under 2 ps per cycle of drift, an end stop that sends the loop back to band search, and the register block. In every case the lock detector is checked against its rule at every logic edge.
