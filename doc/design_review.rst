Design review
=============

The plan was reviewed before design work, and a second review of the plan and the specification
followed. Both worked concrete cases through the plan by hand; nothing was simulated. A third review
was held on the first closed loop, with the project's own runs as its figures. This table
keeps each finding with its failing case, severity, fix, and the test or run that covers it. A test
marked *not run yet* belongs to later work and stands in the pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The filter could not get four fresh decisions a logic cycle. A code change reaches the detector
       about two CK cycles later, so relock of 100 ps at 7 to 10 ps steps took 44 to 60 cycles.
     - blocker
     - One update every 8 CK from a word taken wholly after the last change. Gears of four, two and one
       fine steps outside lock.
     - Logic bench ``loop_tb``: filter cadence and gears, a check on every vote that its word holds only
       decisions made after the last change, relock of ±100 ps from every fine code (21 to 41 cycles).
       Loop bench ``loop.relock_cycles`` at three corners. Model bench ``model.cold_lock_cycles`` at 400
       and 600 MHz at every corner, band search included.
   * - 2
     - Fast lock landed high and the band window tested the raw tap. At 400 MHz fast the only band
       that reaches sits near code 12.65, and an encoder reporting the first 0 gives 14 and raises
       cal_fail.
     - major
     - The encoder takes the last tap reading 1 plus one, less a per-band offset register. The window
       tests the corrected code.
     - Logic bench ``band_search_tb``: encoder and offsets against 400 MHz fast and 600 MHz slow tables.
       The coarse bench prints the fast-lock error. The default offsets (4, −6, 2, 2) are fitted to the
       model's plant at three corners (``tests/test_fastlock.py`` holds the fit), and the model bench's
       cold lock covers every corner at 400 and 600 MHz. Frequencies between them: not run yet.
   * - 3
     - One mixer time constant cannot interpolate an 8 to 1 range of tap spacing. Sized for band 0 at
       slow, band 3 gave steps of 0.29 to 2.5 times the mean.
     - blocker
     - The band bits switch a load on the mixer node.
     - Fine bench in all four bands (``fine.step_min_ratio``, ``fine.step_max_ratio``) at every corner.
       On the extracted block: the fine bench of ``signoff run signoff/fine_interp.toml`` (commit
       9dd62b9) gives 0.877 and 1.093 at typical, 0.928 and 1.047 at fast, and no figure at slow, where
       out's first edge is a runt (pending).
   * - 4
     - Plain CMOS gates have a supply sensitivity near −1.3, which gives 59 ps of supply-induced jitter
       at 400 MHz against the 45 ps limit.
     - major
     - Current-starved coarse cells from a supply-independent bias (bias_gen).
     - Supply bench at 400 and 600 MHz: not built yet.
   * - 5
     - A loop run could pass 30 minutes a corner, and logic run through d_cosim draws no current.
     - major
     - Short runs with the cost a cycle measured first. Logic power from the routed netlist.
     - The loop bench's notes record the timed run. Power bench: not built yet.
   * - 6
     - The lock point missed the rep_src mux, and the two receivers carried different loads. DQ came out
       early by the mux delay and late by the receiver's extra load.
     - major
     - A fixed-select copy of clk_mux (out_mux) in dll_clk, the sampler and logic clocks on ck_buf with a
       dummy on the copy, and the static error read at the replica pad.
     - Loop bench ``loop.static_error_ps``, read at the pad against the CK source. The case with out_mux
       replaced by a wire (``--without-out-mux``) was run by hand at typical and is recorded in the loop
       bench's notes: the pad still locks (8.3 ps against 4.0 ps), and the output edge moves 123 ps
       early, the mux delay (115.4 ps) and 8 ps of tree load on ck_out.
   * - 7
     - Tap selects changed under weight, giving a two-step jump in lock and a runt on dll_clk.
     - major
     - f runs 0 to 8, a select moves only at zero weight, moves stop at a tap, and the codes are retimed
       on the falling edge of the interpolator output.
     - Logic bench ``phase_code_tb`` over every transition of P from 0 to 128. The loop bench prints the
       shortest high and low pulse at dll_clk in tracking (``dll_clk_min_pulse_ps``).
   * - 8
     - The detector's decision vanished at the retime when fb's high time was 30 ps shorter than ref's.
     - blocker
     - The latch holds its decision until a reset that starts after both inputs are low plus a delay.
     - Detector bench ``pd.duty_hi_correct`` and ``pd.duty_lo_correct``, fb duty cycle 10 % above and
       below ref's.
   * - 9
     - Standby during band search woke into tracking in a wrong band.
     - minor
     - Wake restarts from band search unless the codes are valid.
     - Logic bench ``loop_tb``: standby during band search.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A second standby before relock completes found lock low and woke into band search, overwriting
       valid codes.
     - major
     - A codes_valid flag, set at first lock and kept through standby and wake, decides the wake path.
     - Logic bench ``loop_tb``: repeated standby before relock completes.
   * - 2
     - Two valid sampler readings that differ by one sampler rejected the only usable band at 400 MHz
       fast and parked the logic in cal_fail.
     - major
     - Readings one sampler apart are accepted (the lower is used). A larger difference repeats the
       measurement and never counts as out of range.
     - Logic bench ``loop_tb`` and ``band_search_tb``: adjacent and wide alternating readings in band 3.
   * - 3
     - Relock from some fine codes took six updates, over the 48-cycle limit, while a single start code
       passed.
     - major
     - The first reversal moves two steps, and the update after a move stopped at a tap is a fresh full
       move.
     - Logic bench ``loop_tb``: relock of ±100 ps from every fine code and both signs, around the
       fitted typical table. Model bench relock sweep at every corner (``model.relock_worst_cycles``,
       printed, not a row). A transistor run from the sweep's worst start: not run yet.
   * - 4
     - The receiver copy got a single-ended signal while the input receiver got a differential one.
     - major
     - The replica has complementary pad outputs with CK's swing and common mode, which drive both
       inputs of the copy. Every bench drives CK differentially.
     - Loop bench and coarse bench, with differential CK and the replica's pads. The second leg in the
       power budget: not run yet.
   * - 5
     - With the bias off in standby the starved cells floated, and the held selects could make the
       interpolator draw current once the taps drifted.
     - major
     - In standby bias_gen parks nbias at vdd and pbias at vss.
     - Standby current from a settled operating point: not built yet.
   * - 6
     - Falling output edges were neither aligned nor measured. A 3 % source-sink mismatch moves the
       falling pad edge by about 43 ps at 400 MHz fast in band 3.
     - major
     - The trim load of each coarse cell is split equally between both NAND outputs.
     - Falling pad edges against CK's falling edges: not built yet.

Review of the first closed loop
-------------------------------

Held on the landed design once the loop locked on transistors at typical. Its findings are failing
cases of that design, and the table gives them as they stand after the rework of the line, its bias
and the interpolator. Figures are schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The mean fine step in band 0 at slow was 24.997 ps against 25, from a 199 ps coarse step, so
       the drawn interpolator's extra load would fail the row.
     - blocker (layout)
     - A coarse cell with a starved NAND into the trimmed node and an unstarved NAND onto the tap.
       Band 0 steps about 124, 154 and 104 ps at typical, slow and fast.
     - Coarse bench ``coarse.step_b0_ps`` and fine bench ``fine.mean_step_lowest_band_ps`` (19.65 ps at
       slow), signoff sim at three corners and the CI run. On the extracted block, the same row in
       ``signoff run signoff/fine_interp.toml`` (commit 9dd62b9) reads 15.00 ps at typical and 11.27 ps at
       fast, and gives no figure at slow (pending); ``signoff sim signoff/ginstrobe.toml fine`` at typical
       gives the same 15.00 ps.
   * - 11
     - The path's supply sensitivity gave about 92 ps peak-to-peak at 400 MHz and 63 ps at 600 MHz at
       typical for 20 mV of ripple, against 45.
     - major
     - Partly fixed. bias_gen's currents now fall with the supply, and the interpolator and clk_mux
       are faster. The line stays near −1.1 to −1.9 after four recorded attempts (design notes), so
       the row stays open.
     - Supply bench ``supply.jitter_pp_ps`` at three corners and 400 and 600 MHz, with each block's
       k and delay. Commit bca07c7: 70.2 and 56.8 ps at typical; 92.7 and 116.0 ps at slow; 48.6 and 35.9 ps at fast.
   * - 12
     - Receiver mismatch spread the detector's offset over ±31, ±40 and ±17 ps at 3 sigma.
     - major
     - ck_rx senses its common mode through rppd resistors with a 100 fF filter, and its tails are
       strong devices at twice minimum length with folded pairs. Mismatching one device group at a time
       had put the largest share in the old 20 kΩ resistors.
     - Detector bench ``pd.offset_ps`` over 30 samples at three corners in the CI run, every sample
       giving a figure (README results).
   * - 13
     - The receiver copy is 5 to 13 ps slower than the input receiver.
     - major
     - Capacitors of about 46 fF across the replica's pad series resistors and larger pad loads keep the
       copy within 6 ps of the input receiver at every corner.
     - Loop bench ``loop.static_error_ps`` at three corners in the CI run (README results).
   * - 14
     - No loop figure at slow: the core's operating point does not converge.
     - major
     - Every loop run starts from the node voltages of an .op of its own circuit with a 1 GΩ shunt; the
       first .op starts both receivers near half the supply, and each later one from the one before.
     - Loop rows at three corners in the CI run, with no shunt below 1 GΩ.
   * - 15
     - The relock run started 76 ps from lock and ran one sign only.
     - major
     - The start code is read back in a held-code run of its own and moved to the code nearest lock whose
       pad error is 100 ps or more; start_error_ps is read where the preset codes have reached the pad.
     - Loop relock in the CI run (start short of lock). The start past lock was run by hand at each
       corner and is recorded in the loop bench's notes (27, 115 and 43 cycles at typical, slow and
       fast, the slow run before the copy's drive was mended). The start short of lock was the worse
       sign at typical (42 against 27 cycles), both took 43 at fast, and CI runs it.
   * - 16
     - CI took 80 to 100 of its 120 minutes. The coarse bench alone took 2451 s at typical.
     - major
     - The coarse bench reads every tap from one transient a band. The loop bench reads each band's
       taps in a 4-cycle run, and runs the reset and register writes on ngspice's own step control.
       Changes that would have cut the loop run further moved a figure and were dropped (design notes,
       benches). The loop run's CPU and the whole CI time are in the README.
     - CI time and each bench's CPU time in the README.
   * - 17
     - The samplers are clocked in tracking.
     - minor
     - dll_core takes sa_en, and a gate in the sampler clock branch after ck_buf stops the sampler
       clocks after fast lock.
     - The loop run prints the analog supply current in lock (loop.supply_ma).
   * - 18
     - The fine bench ran band 3 at 250 MHz, which hid whether its mixer settles where band search uses
       it.
     - minor
     - Each band runs at the highest CK at which band search picks it at that corner, from the coarse
       bench's ``pick_max_mhz`` figures. A band never picked runs at 400 MHz with a printed note.
     - Fine bench at three corners.
   * - 19
     - Falling pad edges were held by no row.
     - major
     - The project row falling_static_error holds the falling pad edges to 25 ps in the loop run. The
       coarse cell's rise-fall skew changes sign across the corners, so a falling-edge aligner
       (duty_adj after the interpolator, a second detector on the complementary receiver outputs and
       duty_tracker in the logic) is in the core.
     - Loop bench ``loop.falling_static_error_ps`` at three corners in the CI run; duty bench at three
       corners. 400 MHz was run by hand at typical only (14.5 ps, testbench notes); slow and fast: not
       run yet.
   * - 20
     - The lock point sat at the edge of the ±25 ps window.
     - major
     - The run covers the start's relock, lock detection and 32 locked cycles, and lock is also declared
       on held votes (a tied vote holds the code), so a loop resting at the detector's zero with no
       reversal reads locked. The lock point is centred by the copy's mended drive (finding 13).
     - Loop rows at three corners in the CI run (README results).
   * - 21
     - A band-3 target of code 13 at 400 MHz fast let band search reject the only band that reaches.
     - blocker
     - Band 3 at fast steps about 156 ps and reaches the 400 MHz delay near code 10. The coarse bench
       passes its measure-mode readings through the encoder, the default offsets and the 2..13
       window at 400 and 600 MHz.
     - Coarse bench rows ``band_accepted_400`` and ``band_accepted_600`` at three corners. Model bench
       cold lock at 400 and 600 MHz at three corners.
   * - 22
     - The fine-step and supply findings pull the coarse cell apart.
     - major
     - Band 0's speed now comes from an unstarved tap driver, not from more starving current. The
       line's coefficient target is not met (finding 11).
     - Supply bench, each block's share at three corners and two frequencies.
   * - 23
     - bias_gen restarted far slower than the 32-cycle wake count.
     - major
     - A stronger start-up and a 1 µm core. It settles in 42 to 45 ns at the three corners.
     - Bias bench row ``bias_settle`` at three corners. The model's wake includes the fitted start-up
       time (model bench drift relock). One transistor wake from standby was run by hand at each corner
       (benches/wake.py, 600 MHz): the bias settles in 45.5, 42.7 and 45.0 ns, lock is never lost, and
       the loop relocks in 56, 57 and 56 cycles (design notes, benches).
   * - 24
     - The calibration-failure cases at 300 and 800 MHz lock, so a bench expecting cal_fail there can pass
       only if the logic refuses valid lock points.
     - major
     - The logic bench closes its loops around the fitted typical table and picks its failing
       references from it: 190 MHz, below every band's reach, and 290 MHz with band 0 forced by the
       override register.
     - Logic bench ``loop_tb``: calibration failure at 190 MHz and the forced band at 290 MHz, each
       raising cal_fail and parking.
   * - 25
     - The model comparison started at the edge of the relock count, where a 5 ps difference in start
       error turns 26 cycles into 18.
     - major
     - The loop bench fits the model in its lock band and calibrates its line and forward delay on the
       bench's own open-loop band run, and both responses count from their last cycle before the first
       move. The start is still the bench's own, about 100 ps short of lock; the model sweep's worst
       start with half a fine step of margin is printed by the model bench but not yet used.
     - Loop bench ``loop.model_error_pct`` at three corners in the CI run.

Review of the corners
---------------------

Held once the loop locked on transistors at all three corners, with the CI run of 3f9b9aa and one
held-code run of the core at 600 MHz typical as its figures. The plan then moved the code-dependent
delay onto a regulated rail and gated the line beyond its used taps. Rows marked *not run yet* belong
to the rail's wiring into dll_core, which follows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The supply row cannot be met on one rail: 64.8 / 46.2 ps at typical, 78.7 / 104.4 ps at slow and
       45.9 / 33.0 ps at fast against 45, from S of −2083 to −5955 ps.
     - blocker
     - rail_ldo regulates vdll from vdd for the code-dependent delay; the receivers and the replica stay
       on vdd. The regulator is built and benched. Its wiring into dll_core was built and is held back
       (design notes, Regulator).
     - Ldo bench ``ldo.rejection_db`` at three corners and four crossings (design notes, Regulator).
       Supply bench with the rail in the path, held-back wiring: 11.65 ps at fast and 600 MHz,
       19.79 ps at typical and 400 MHz, about 31.3 ps at slow and 600 MHz; the other three points did
       not finish. Not in CI.
   * - 27
     - A held-code core in lock at 600 MHz typical drew 3.52 mW before the logic, with all sixteen line
       cells running.
     - blocker
     - Per-cell line enables (cells 1 to c + 3 in tracking), the replica's divider at three times its
       impedance, the receivers' dummy loads as input stages, bias_gen's core current halved, and a power
       bench.
     - Power bench ``power.locked_mw`` and ``power.standby_uw`` at typical (design notes, Power). The
       analog core reads 2.52 mW; the routed logic's clock trees keep the row open (pending).
   * - 28
     - bias_gen stayed latched on in standby (352 µA) at slow transistors with bcs passives, and started
       in 53.3 ns at fast transistors with wcs passives.
     - major
     - Kill devices that win against the whole core at every corner, and a core at half the current with
       the diode currents kept.
     - Bias bench rows ``bias_settle`` and ``bias_standby`` at three corners and the four crossings
       (design notes, Bias).
   * - 29
     - CI took 53 minutes idle and 76 minutes beside other runs, with more benches to come.
     - major
     - Shorter supply runs, KLU in the detector bench, a core's .op from a power-up run (the model bench
       at slow from 1223 to 492 s of CPU), the loop bench's model fit beside its transistor runs, a core
       for each sign-off run, and the model-row fault in the release check only.
     - CI time and each bench's CPU in the README.
   * - 30
     - The model's relock sweep from every fine code took 49 cycles from −63 to −105 ps at fast, and
       some starts had not held lock after 110 cycles. After a stop at a tap the four-step gear, 51 ps at
       fast, carried the error from −17.4 to +41.7 ps.
     - major
     - A gear sized by each band's fine step, the spare input turned ahead at a tap, a first reversal one
       step short of the move it reverses, and a wake from held codes in single steps. The model is
       calibrated on a settled band table and pinned at the lock code, and the loop bench starts from
       the sweep's worst start 100 to 110 ps from lock with the most margin from ±25 ps (design notes,
       control logic). The sweep's worst is 37, 45 and 45 cycles, so slow and fast stay open.
     - Model bench ``relock_worst_cycles`` at three corners (pending, relock_sweep); loop bench
       ``relock_cycles`` and ``model_error_pct`` from the sweep's start in CI.
   * - 31
     - The replica's divider drew about 0.29 mW in standby, because its phase splitter keeps the pads
       opposite whatever the input.
     - blocker
     - A replica enable, taken from rx_en: in standby both pads pull low.
     - Power bench in standby, the replica's own supply source (3 nA at typical).
   * - 32
     - On vdll at slow the coarse cell would give a mean fine step of 25.0 to 26.5 ps.
     - blocker
     - The coarse cell is sized for vdll (held back with the rail's wiring).
     - Coarse and fine benches on vdll at three corners, held-back branch: band 0's step 126.3, 168.9
       and 97.5 ps, mean fine step 22.2 ps at slow (design notes, Regulator). Not in CI.
   * - 33
     - The power budget undercounted bias_gen, and cutting its current slowed pbias past the wake count.
     - major
     - bias_gen's core at half its current with the diode currents that settle pbias kept.
     - Bias bench start-up at three corners and four crossings (27.2 to 45.9 ns); power bench.
   * - 34
     - On vdll the 600 MHz lock point at typical falls below the band search window.
     - major
     - The fixed vdll path cut by about one coarse step, and the band offsets refitted on vdll.
     - Coarse bench on vdll at three corners, held-back branch: the offsets refitted to 5, −4, 3 and 4,
       but the 600 MHz lock point at typical still lies at code 1.84, because four output stages tried on
       the interpolator did not shorten the path. Open.
   * - 35
     - A sleeping regulator meeting the whole vdll load at wake sags about 3 %.
     - major
     - The amplifier's own bias stays on in sleep and only its tail current is cut; ldo_sleep is released
       first and the load returns a few CK cycles later.
     - Ldo bench wake case, ``ldo.wake_settle_ns`` (row ``ldo_wake_settle``) at three corners and four
       crossings; slow_cold is pending. The logic's release order: *not run yet*.
   * - 36
     - DQ's own error (dq_mean_error_ps) read 17.2, 11.8 and 9.9 ps against the pad's 5.9, 7.8 and
       3.0 ps, because out_mux and rep_src drive different loads.
     - major
     - out_mux and rep_src see the same load and level.
     - Loop bench ``dq_mean_error_ps`` beside ``static_error_ps`` at three corners: *not run yet* with
       the equal loads.
   * - 37
     - A resumed or fast-lock code was launched at once, so selects moved under weight: the shortest
       dll_clk pulse after the resume was 86.9 ps at fast and 372.6 ps at typical, against 723 ps and
       more in tracking.
     - minor
     - Open. Launching the selects at zero weight and the weight one CK later still left short pulses
       (design notes, control logic).
     - Loop bench ``dll_clk_min_pulse_from_resume_ps`` at three corners: *not met yet*.
   * - 38
     - At slow_bcs and 600 MHz band 0's code has no lock point; the loop cycles without lock or
       cal_fail. CK edges slower than the loop bench's move the lock point late.
     - major
     - Open; the datasheet names both.
     - *not run yet*
