Design notes
============

Each entry records a failure met while building ginstrobe, with its cause and the fix.
Figures name the run that gave them.

Loop bring-up
-------------

The loop was first closed on behavioural blocks: the logic RTL and the plant of
``model/plant.sv`` (receivers, line, interpolator, replica, detector and samplers as delays)
through d_cosim in ngspice (``model/loop_model.py``). The blocks were then put in as
transistors, and the logic stayed in d_cosim.

**Two Verilator libraries in one ngspice crashed it.** With the plant and the logic in
separate d_cosim libraries, ngspice stopped with a segmentation fault before the first time
step. Both libraries are built by vlnggen with the same class prefix, so their symbols clash
once both are loaded. The plant and the logic now share one library (``model/model_top.sv``),
and the transistor loop loads only the logic.

**Every logic output was 1 ns late.** d_cosim delays its outputs by its ``delay`` parameter,
which defaults to 1 ns. At 600 MHz this is more than half a period, and the first model run
read a phase error 1 ns off. The decks set ``delay=1e-12``.

**vlnggen's --timing broke the logic's link.** Verilator builds no timing object for a design
without delays, while vlnggen links one whenever ``--timing`` is given. The logic library is
built without it, the model (whose plant uses delays) with it.

**The first model lock sat one fine step late.** The observed pad came through a dac bridge
with 30 ps edges, so its mid-swing crossing lagged the digital edge by 15 ps, which is more than
a fine step. The loop itself dithered correctly about its digital lock point. Observed nodes now
use a separate bridge with 1 ps edges.

**The receivers were off during reset, so reset never ended.** The logic drove rx_en from its
standby control, and d_cosim evaluates a model only on an input event. With reset held from time
zero and no event, the logic's outputs stayed at zero, the receivers stayed off, no CK reached the
logic, and the reset synchroniser never released. The loop bench now pulses reset 20 ps after
time zero, which gives the logic its first event and enables the receivers, as power-on reset does.

**The bias reference took longer to start than the whole run.** The beta multiplier's start-up
device is deliberately weak, and with its decoupling it needed far more than the first nanoseconds
of a run. The loop runs start bias_gen at its operating point (taken from a run of the block alone),
as the loop rows allow, through ``.ic`` on its nodes.

**The core's operating point did not converge.** Each block converged alone, but the whole core
failed at the transient's operating point with gmin and source stepping. A 1 GΩ shunt on every node
(``rshunt``) lets it converge and adds about 1 nA a node.

**A receiver with a filtered common mode stopped the core's operating point at slow.** With that
receiver, the whole core's .op at slow failed gmin and source stepping and then the pseudo-transient
("timestep too small"). Every core .op now starts with node sets of 0.6 V on both receivers'
amplifier and common-mode nodes, which converges at once. A node set is only a first guess, so it
moves no figure.

**A missed ngspice load passed as a run.** A deck whose d_cosim library was missing printed
"cannot open shared library" and ran on with the logic absent. The deck runner now fails on that
message and on every other load or lookup failure.

Control logic
-------------

**The retiming register could take the codes while they changed.** The phase code changed on
clk_div4, just after CK rose, and in lock the falling edge of ck_out, which clocks the retiming
register, lies 33 to 450 ps after the CK pin edge at 600 MHz. The register could then pass a mix of
old and new selects and weights for a cycle. The codes are now launched by a register on CK's falling
edge, so they change half a period away from that edge. The logic bench checks in every locked case
that no launched code changes within 150 ps of a falling edge of ck_out (at least 359 ps was seen).

**Stale decisions entered a vote.** The extra half cycle let a decision made before a code change
reach the deserialiser four CK after it. The decision word is now captured one CK before the logic
edge. The logic bench tags every decision with the codes that made it and fails a vote on an older one.

**The logic missed its timing windows by several nanoseconds.** The vote, the filter, the phase code
and band search sat behind a one-CK window from the decision word (−3.4 ns at slow). The vote now
selects among phase codes registered for every outcome at mid-cycle, filter state, lock detector and
sequencer take each vote one logic cycle behind, and band search reads a logic-clock copy of the
readings. Updates still come every 8 CK. Cold lock became 8 to 20 CK longer (108 CK at typical
600 MHz in the logic bench) because each band now dwells 16 CK.

**The clock divider's insertion delay broke the half-CK launch path.** About 0.9 ns of clock-tree
delay on clk_div4 at slow made any path from a clk_div4 register to the CK-falling launch register
fail. The launch now takes only the word, registers on clk_div4's falling edge, and a CK copy of
the band.

**A reset held from time zero never reached the divided-clock flops.** In Verilator and Icarus the
logic clock does not run during reset and no reset edge occurs, so those flops kept unknown values.
The d_cosim library is built with ``--x-initial-edge``. Silicon is not affected because the
asynchronous reset is level-sensitive.

**The d_cosim shim lost outputs above bit 31.** vlnggen's shim shifts an int by the bit index, so
the top 24 bits of the logic's output vector came out as copies of low bits. The build compiles a
copy of the shim that shifts a 64-bit one.

**A gear sized by the fine step relocked sooner but broke the model comparison.** The model's relock
sweep from every fine code (about 100 ps from lock) took up to 52, 41 and 61 cycles at typical, slow
and fast in the CI run of 3f9b9aa. Traces of the loop model showed three losses: a move that stopped
at a tap waited 12 CK for the spare input to turn, the four-step gear (51 ps at fast) jumped across
the ±25 ps window, and slow approaches ran into the loss rule. A reworked filter (the relock branch,
commits d74d3d9 to 0be8e40) sized the gear by each band's fine step through a new step_class input,
turned the spare input ahead at a tap, launched loaded codes as selects at zero weight with the
weight one CK later, and kept gear moves out of the loss rule. On the merged design (commit
29e240d, schematic) the model bench gave a sweep of 37, 45 and 45 cycles and cold lock of 96, 104
and 136 cycles at typical, slow and fast, and the transistor loop relocked in 30 and 31 cycles at
typical and fast. Its loop bench, which started from the model's worst start 100 to 110 ps from
lock, then read model_error_pct at 100 % at typical and fast: the model's error after an update sat
at −28.4 ps where the transistors' sat at −18.6 ps, so the model counted 34 cycles of relock against
17, while the trajectories differed by 8 %. That start ignores the half fine step of margin from the
window's edge that the comparison needs, and the model ran 6 to 10 ps below the transistors
throughout. The shortest dll_clk pulse after a resume was still 123.9, 603.0 and 156.6 ps against
713 to 794 ps in tracking (loop bench of the branch at typical, slow and fast), because the even
input, which carries the whole weight at a load, still moves onto a tap that can be high at the
retiming edge. The change was held back until the start rule combined the 100 to 110 ps window with
the margin and the model's offset was found (below); the load still needs both inputs to sit on low
taps while they move.

**The model ran 6 ps early because the loop bench read its band table before the line had settled.**
The comparison calibrates the model's line and forward delay on the loop bench's own open-loop band
run, which was read on the second CK edge of a four-cycle run. bias_gen's nodes still move there with
the line's switching. In held-code runs of the loop bench's deck at typical (blocks of commit e668162,
schematic), tap 5 came 594.6 ps after tap 0 on the second edge and 599.5 ps from the sixth edge on,
and the pad error at phase code 41 settled at 117.4 ps, the same with all sixteen cells running and
with only cells 1 to 8. Calibrated on the second edge, the model put code 41 at 111.3 ps, and
calibrated on a settled edge at 116.4 ps. The band run now lasts six cycles and is read on the last CK
edge whose edges reach tap 16 and the pad (line_b0_ps 1927.9 against 1919.8 ps, loop bench at
typical, commit 1870851). The fit's own runs cannot stand in for the bench's: at their 60 steps a
cycle every delay comes out longer (CK to pad at code 0 1173.0 against 1162.8 ps, code 41 at
130.2 ps), which is why the comparison calibrates on a run at the loop's 200 steps a cycle. The last
1 ps was not traced.

**Near lock the model still ran 4 to 7 ps early, and the comparison failed.** In the loop bench at
typical (commit dc5ab1a, schematic) the model and the transistors agreed within 2.1 ps at phase codes
40 and 37, but at codes 34, 33 and 32 the model read 8.5, −8.7 and −25.4 ps where the transistors read
12.9, −3.1 and −18.7 ps. Code 32 then lay 0.4 ps outside the window in the model and 6 ps inside it on
transistors, so the model counted 25 cycles of relock from the first move against 8, and
model_error_pct read 212.5 % while the trajectories differed by 5.2 %. Held-code runs of the same core
(eight cycles each, typical, blocks of commit e668162) settled at −19.4, −3.9, +12.4 and +101.7 ps at
codes 32, 33, 34 and 40, where the bench's model read −25.4, −8.7, +8.5 and +100.8 ps. The offset
falls with the weight on the odd input, from 6.0 ps with the even input alone on tap 4 to 0.9 ps with
the odd input alone on tap 5. The model gives each input of the interpolator one delay of its own,
and the calibration pinned the even input's at phase code 0, on tap 0, but on transistors the even
input is 6 ps slower from tap 4 than from tap 0. The loop bench now also holds the codes at the lock
code for six cycles and moves the model's replica so that its pad error there is the held run's,
because the relock count is decided near lock. At typical (commit b36444e) the model then read
+104.5 ps at the start code where the transistors read +102.9 ps, both relocked 8 cycles after the
first move, and model_error_pct read 1.97 %. A delay for each tap's select in the model would remove
the remaining 2 to 4 ps along the approach. The closed loop reads its codes a further 0.5 to 1.2 ps
later than the settled held runs, partly from duty_adj, whose rising delay moves with its code in the
closed loop (rep_in 182.4 to 184.3 ps after ck_out over the run) while the model holds it at
mid-code.

**The pin at the lock code went out with the relock gear.** Taking the gear out again (commit 8b86ea0)
restored the loop bench and the comparison of a commit from before the pin, and model agreement at
fast fell to 27.59 % in the CI run of da5d707. In a loop run at fast of that commit the model sat 8 to 11 ps
below the transistors all along (−122.2 against −114.1 ps at the start, phase code 57), so its updates
after the first move read −35.6 and +23.6 ps where the transistors read −24.4 and +33.3 ps, and each
crossed the ±25 ps bound on the other side (relock 21 against 29 cycles from the first move). The
bench again holds the codes at the lock code for four cycles and pins the model there. The pin moves
no transistor figure, so the comparison was recomputed from loop runs of da5d707 at each corner (their
own waveforms, band runs and fits) with a held run at the lock code added:

.. list-table:: Model against transistors, loop bench at 600 MHz, schematic
   :header-rows: 1

   * - Corner
     - Held error at the lock code
     - Pinned at the lock code
     - Pinned at the start code
     - Not pinned
   * - typical
     - +15.0 ps at code 35
     - 2.88 %
     - 3.78 %
     - 8.50 % (CI run of 8b86ea0)
   * - slow
     - −4.6 ps at code 88
     - 3.04 %
     - 1.57 %
     - 2.10 % (CI run of 8b86ea0)
   * - fast
     - +20.9 ps at code 67
     - 1.42 %
     - 0.91 %
     - 27.59 %

The lock-code column was recomputed from those runs' waveforms and fits, and the fast figure was then
confirmed by a whole loop bench run of e45dbc0 (1.42 %). The start-code column at typical and slow
comes from whole loop bench runs of a working copy that pinned the model at the held start code, and
at fast from the same recomputation. Pinned at the start code the figures are a little lower at slow
and fast, but the relock count is decided near lock, so the pin stays at the lock code.

**The sweep lost its updates to overshoots, tap stops and the lock count.** With the fine-step gear
(three moves of two, three or four steps by step class, a fourth of at most two, then single steps),
traces of the loop model at the three corners (fits of the blocks of commit e668162) showed three
patterns. A gear move that starts inside the window on the side of the detector's zero it approaches
from leaves the window on the other side (32 to 29 at typical, −2 to −40 ps), and a first reversal of
one step then needs two more updates to come back. The first reversal now goes back one step short of
the move it reverses, which ends inside the window both when that move overshot and when it entered
the window from outside. A wake from held codes took one single step and then the gear, which threw
the 400 MHz drift cases at fast out of the window (72 cycles against 68 before the gear); a wake now
tracks in single steps until the filter is cleared again, and those steps do not count as the gear's
in the loss rule. Coarse tracking's reversal, handed on as a three-step gear move, made cold lock at
typical 400 MHz 12 cycles longer than before; it now goes back half a coarse step, as before the
gear, and counts as the first gear move.

**The sweep's farthest starts cannot relock within 40 cycles at slow and fast.** The first move after
a resume reaches the pad 12 to 13 cycles into fine tracking and the next ones 8 cycles apart, so a
relock of 40 cycles or less must be inside ±25 ps after four moves, and no later move may leave the
window. The sweep's farthest starts lie four fine steps beyond 100 ps. At fast (13.0 ps steps, a gear
of three steps because four would span 52 ps) code 52 at −144.9 ps needs ten steps to reach −25 ps,
and its second move stops at tap 56, so the fourth move would have to be a whole gear move. A fourth
gear move throws the start at +100.5 ps out of the window after its stop at tap 64 next to the
detector's zero, and both sequences of moves are the same (three, a tap stop, three, and three, three,
a tap stop), so no rule in the filter can tell them apart. At slow the gear is two steps (19.3 ps) and
the start at −169.9 ps needs eight steps past a tap stop in four moves, while a fourth move of two
steps throws +99.6 and +118.8 ps out of the window from the zero, and a fourth move of one step leaves
four starts unlocked at the end of the run. The stop at a tap and the gear's width are rules of the
delay code, so these starts stay open (signoff/pending, relock_sweep).

.. list-table:: Model bench, model fitted to the schematic: typical on commit 1870851, slow and fast on
   b8b7f4f (the filter is the same); before the gear, the clean-clone CI run of 74935bb
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Relock sweep, worst start
     - 37 cycles (52 before)
     - 45 cycles at −169.9, +99.6, +118.8 and +173.2 ps (41 before)
     - 45 cycles at −144.9 ps (53 before)
   * - Sweep starts not locked at the end of their 110 cycles
     - 0
     - 2 (−169.9 and +173.2 ps)
     - 1 (−144.9 ps)
   * - Cold lock, 400 / 600 MHz
     - 88 / 80 cycles (84 / 92 before)
     - 88 / 112 cycles (88 / 112 before)
     - 128 / 96 cycles (140 / 104 before)
   * - Drift relock (limit 64)
     - 23 cycles (64 before)
     - 22 cycles (56 before)
     - 49 cycles (68 before)

The sweep in the loop bench's own model, calibrated on its band run, read up to 46 cycles at typical
(+116.1 to +148.0 ps, commit 1870851): there code 32 lies 0.4 ps outside the window, and a fourth move
of two steps from code 34 ends on it. Pinned at the lock code (commit b36444e) it reads 45 cycles at
worst, from +166.9 ps, and 37 cycles or less from every other start.

**The second relock attempt is held back too.** The gear sized by the band's fine step came back with
a first reversal one step short of the move it reverses, coarse tracking's reversal at half a coarse
step, single steps after a wake from held codes, the phase code reporting the steps each move made,
the model calibrated on a settled band table and pinned at the lock code, and the loop bench starting
from the sweep's worst start 100 to 110 ps from lock. In the clean-clone CI run of commit 465fc03
(schematic) the transistor loop met every loop row at the three corners (relock 46, 28 and 36
cycles, static error 8.2, 10.8 and 3.7 ps), the sweep read 46, 37 and 45 cycles and drift relock 23,
22 and 48. The same run gave the routed logic −3.06 ns of setup slack (−1.11 ns before) and
24.88 mW in lock (17.98 mW before), standby 63.84 µW against 60, and model agreement at fast
22.73 % against 20, so the release keeps the logic and benches of commit f93155a. The change needs
the flow and the power bench before it comes back, and its model pin at fast must be checked.

Detector and samplers
---------------------

**The detector's reset ended too late at the slow corner.** The reset waited four inverters after
both inputs fell and then lasted three inverters at twice minimum length. At slow it outlasted the
next rising edge, and decisions alternated every cycle whatever the skew. The extra delay chain was
removed; the reset now ends at least 126 ps before the next edge at slow, 600 MHz, in the worst duty
case.

**The latch took back its old decision after the reset.** The feet turned on again before the state
inverter had fallen. The state gate is now a NOR with the reset pulse, and the precharge device is
larger.

**The classic StrongARM sampled 30 to 40 ps late.** Its shared tail charged through the high input
and had to discharge before the pair could act. The input devices now sit at ground with a clocked
switch per side above them, and a weak bridge between the switch nodes keeps the latch static after
it decides.

**The receivers' mismatch dominates the detector bench's offset.** With every device mismatched the
offset spread over seeds 1 to 10 was 9.6 ps (one sigma), while the detector alone gave about 1 ps,
and a whole CI run gave ±31, ±40 and ±17 ps at 3 sigma (typical, slow, fast). Mismatching one group
of ck_rx devices at a time showed the largest share in the two 20 kΩ common-mode resistors, whose
sheet mismatch moved cm in opposite directions on the two half cycles. A receiver with rppd
resistors, a 100 fF filter on cm and strong tails at twice minimum length gave mean ± 3 sigma within
8 ps at typical and fast and 8.1 ps at slow (detector bench, 30 samples a corner, schematic). In the
slow loop run it moved the lock point to −26 ps, because the receiver copy, driven by the replica's
pads through about 1 kΩ, lagged more. That receiver is now in the core, with the copy's drive mended
as described under the front end.

Front end and replica
---------------------

**The classic Bazes bias was slow.** With the tails biased from one side, the bias node swung
0.35 to 0.86 V each cycle and the receiver took 253 ps rising. The tails are now biased from the
output common mode through two 20 kΩ resistors, which brought the amplifier to about 60 ps.

**The two-inverter output buffer added about 120 ps.** It was replaced by one inverter on the
opposite-phase node, with a matching inverter on the other side.

**The receiver's delay moved with common mode.** A ±30 mV step moved the delay by up to 8 ps at
typical. A cross-coupled pair between the two outputs halves the shift for about 10 ps of delay. In
standby it fought the output inverter (555 µA) until a footer and header on ``en`` were added.

**ck_buf was sized for 8 sampler clocks, but dll_core hangs 16 on it** (8 samplers and 8 dummies).
Its 87 ps edges were fixed with 2u/4u and 10u/20u stages.

**The replica's pads were skewed.** The transmission-gate branch of the phase splitter was 7 ps
late and the PMOS-driven rising edges were slow, which put 12 ps on the receiver copy. Wider pad
drivers and a 2 fF trim on the complement branch took it to 6 ps.

**The receiver copy is still 5 to 13 ps slower than the input receiver** (front-end bench,
schematic, typical to slow). Its source is the pads' impedance of about 1 kΩ against CK's 50 Ω, and
at slow and fast the pads' midpoint at half the supply against a CK crossing fixed at 0.6 V. The
loop benches now drive CK about half the supply, as DDR3 references its CK crossing to half of
VDDQ (here the core supply).

**Through the pads' 1 kΩ the copy ran 19 to 30 ps behind the input receiver** once the reworked
receiver was in (scratch runs of the front end, schematic). The copy's own input capacitance and its
kick-back from the amplifier slowed the pad edges. A 46 fF capacitor across each series resistor,
a little above the value that matches the resistive divider, gives the pads a low impedance during
the edge with a small overshoot, and larger pad loads keep the swing. The copy then stays within
6 ps of the input receiver at every corner, and the slow loop dithers between +2.4 and −17.7 ps
instead of around −26 ps (loop bench, schematic, with the falling-edge aligner in the core).

**The core's operating point failed again once the receivers exported their complementary
outputs.** At typical the .op failed without a guess, with the receivers' guess and with node sets
on the second detector's latch, and at slow with the receivers' guess alone. The core now starts from
its rest state (the true path low, the complementary outputs and the aligner's charge node high, the
pads at CK's levels), first with the receivers decided at the rails, then undecided at half the
supply, which converged at slow. The coarse bench's own deck converged with a plain .op at typical,
where the rest state did not, so it tries the plain .op first.

Interpolator
------------

**Weight changes hit edges in flight.** The first fine bench switched the weights at a fixed time
before each source edge, and once band 3's chain grew the switch landed on a falling edge still in
flight. The weights now come through a model of the code register clocked on the interpolator
output's falling edge, as in the core.

**Steps shrank toward weight 8 when the tap spacing exceeded the mixer edge.** Contention from the
late units made the last steps small (0.47 of the mean in band 3 at typical). The band loads were
raised to 0, 24, 72 and 204 fF.

**Switched-off load cells loaded band 0.** With 34 cells of 6 fF, the off switches' junctions left
about 14 fF on the mixer node. 17 cells of 12 fF with 0.6 µm switches recovered about 13 ps.

**The mean fine step at slow sat at the limit.** The fine bench at slow gave 24.997 ps in band 0
(limit 25 ps, schematic), set by the coarse cell's band-0 spacing of 199 ps there. The reworked coarse
cell (Coarse line) brought it to 19.7 ps.

**The interpolator was the largest supply share after the line.** Tap to output it took 385 to 402 ps
in band 0 and 755 ps in band 3 at typical, at a coefficient of −2.1 to −2.2, because each of the even
and odd nodes carried nine select drains and eight unit inputs, and the mixer node needed a buffer.
The selects now drive three group nodes a side (taps 0, 6, 12 on one, 2, 8, 14 on the next, and so
on), so a group node carries three drains. Each mixer unit is a tri-state NAND3 of the three group
nodes of its side and drives the output directly. An idle group node is held high by a small keeper,
so a unit sees only the selected tap. The weak units and the output's own load integrate the two
taps' currents, which keeps the steps even without a separate mixer node and buffer, and the band
loads (6, 9 and 33 fF in bands 1 to 3) now sit on the output. In the supply bench at 400 MHz
(schematic, commit 794d901) the interpolator takes 372 ps at typical from the earlier tap of its
pair at phase code 87, of which 108 ps is the fraction of a step, at a coefficient of −1.8 (−2.1 at
slow, −1.5 at fast).

**A single NAND3 stack bent the coarse steps by group.** The bottom input of a stack was up to 25 ps
slower than the top one, so taps on the bottom group arrived late. Each unit now has three 0.2 µm
stacks with the inputs in rotated order, so every group's tap meets every stack position.

**The shorter interpolator helps only where the line is short.** With the codes at lock the loop
fills a whole number of periods, so a faster interpolator is paid back by a longer line, and only
the difference of the two coefficients times the saved delay leaves the supply figure. At 400 MHz the
supply bench gave 70.3 ps at typical and 91.1 ps at slow, as before, and 39.8 ps at fast (48.6 ps
before). The clock mux got a static foot under each pull-down, so the signal sees one series device,
and stays at about 100 ps at typical.

**The coarse bench's first operating point failed at slow with the new interpolator.** Its transient
operating point from node sets of zero on the taps hit a singular matrix in a select cell's stack and
fell back on ngspice's transient start, which had not finished after 20 minutes. The first table run
now starts from node sets taken from a plain .op of its own deck, which converges in about 30 s.
At typical that .op failed in turn, with or without node sets on the receivers, while the
transient's own operating point converged, and a CI run lost the coarse rows at typical and slow
to it. The bench now tries the plain .op, then the .op with the receivers' guess, and then the
transient's own operating point from node sets of zero on the taps, and prints which one failed.

Benches
-------

**The coarse bench stepped every code and took 41 minutes a corner.** It ran the interpolator
through all 17 codes, three cycles a code, in every band, and its table did not settle at typical.
It now runs one 400 MHz transient a band with the codes at phase code 0, follows each tap's edge
along the line, and adds the tap's delay to the measured CK-to-pad delay at code 0. With KLU and node
sets taken from the first run's operating point it takes about 230 s of ngspice CPU a corner.

**Fast lock lands three to five coarse steps late with the default offsets.** The coarse bench passes
its measure-mode readings through the encoder, the default offsets of dll_ctrl (0 in every band) and
the 2..13 window. The corrected code exceeds the true lock code by 3.3 to 4.9 steps at 400 MHz and
3.8 to 4.0 at 600 MHz (typical and fast), because the measure path lacks the interpolator and the
output mux. At slow and 600 MHz the measure path finds the lock point one CK period short of the one
the loop locks to (N of 2).

**With offsets of 0, cold lock never came at slow and 600 MHz.** The loop's one-period lock point
lies just below code 0 there (pad error +12.5 ps at code 0), and the measure path, which lacks the
interpolator, finds that period three to five taps in. The loop's real lock point is two periods, at
code 10.5. The offsets are now fitted to the model's plant at the three corners (model bench,
ginstrobe/fastlock.py) and are dll_ctrl's defaults: 4, −6, 2 and 2 coarse steps for bands 0 to 3.
Band 0's offset rejects the one-period estimate, and band 1's negative offset takes the period back,
so band 1 gives code 9 against a lock code of 9.2. The worst fast-lock error is 1.1 steps against the
two allowed. The fit has been checked at 400 and 600 MHz only, so the frequencies between them stand
in the pending list. The offsets were not fitted from the coarse bench's fastlock_error, because its
measure deck clocks the samplers straight from ck_logic and reads one sampler (two taps) early against
the gated clock of dll_core. Clocking that deck through a copy of the gate broke its window timing
(every band reported a decision on an edge that entered before the band switch), so the change was
taken back, and the model's plant, which has the gate, sets the offsets.

**A wake relocks in 56 cycles although the bias settles in 45 ns.** One transistor wake from standby
was run at each corner (benches/wake.py, 600 MHz, schematic, 50 steps a cycle). bias_gen collapses
fully in standby and restarts inside the wake count (45.5, 42.7 and 45.0 ns at typical, slow and
fast), lock is never lost, and the pad error is back inside ±25 ps by cycle 8 to 12. The count comes
from the logic: a wake with valid codes clears the decision filter, which then sits in its four-step
acquisition gear, and the first vote, unanimous over a whole word, jumps four fine steps (to +48 to
+58 ps). Two more updates bring it back, so the last cycle outside ±25 ps is cycle 56 or 57. A
first vote in single steps would end the relock near cycle 10; it has not been tried, and the model's
drift case would need to be rerun with it.

**The loop run's CPU could not be cut further without moving a figure.** In a run at typical the
closed loop takes 1074 of 1245 s, and 88 % of that is device evaluation at 214 time points a cycle.
ngspice's own step control moved a held-code pad error by 3 to 38 ps depending on the truncation
tolerance, a longest step of a 100th of a period by 4.5 ps, looser Newton tolerances moved the fast
start error across the 100 ps check, and ending the run a lock window after lock is declared would
have ended the slow run before its dither's far edge and reported a lock that the full run does not
show. The loop bench's notes give the figures.

**The model fit failed at slow once the duty aligner followed the interpolator.** Its interpolator
run reads tap 0 to rep_in, which now passes the aligner, and after two warm-up cycles the falling
delay still moved by 3.2 ps against the 2 ps it allows, so the model bench and the loop bench's
model comparison stopped at slow in a CI run. The aligner's charge node needs more cycles to settle,
and the run now warms up for four.

**The supply bench's operating point failed with a 1 GΩ shunt.** The transient's own operating point
did not converge with gmin and source stepping, while a plain ``.op`` of the same deck did. The bench
now starts its transient from node sets taken from that ``.op``, which moves no figure.

**The supply bench used 3500 s of CPU a CI, six runs of 500 to 750 s.** Most of a run is its ripple
run, one 10 MHz period (40 or 60 CK cycles) at 100 time points a cycle, where evaluating the whole
core's devices costs about 60 ms a time point. The open-loop run that finds the lock code stepped all
four bands, 16 cycles at 200 points a cycle, although band 0 holds the lock code at most corners
and frequencies. The bench now runs band 0's window alone and all four bands only when
band 0 holds no lock code, runs bias_gen's ``.op`` once instead of twice, solves with KLU, warms up for
three cycles instead of six, and ends the ripple run a quarter period after the window instead of
two and a half periods. Against a run before the cuts (typical, schematic, commit e62a301), the run
on commit ad24960 used 437 instead of 646 s at 400 MHz and 528 instead of 748 s at 600 MHz.
jitter_pp_ps stayed at 64.81 and 46.19 ps and every delay t within 0.1 ps. The coefficients moved by
0.8 % at most (k_rep_src at 400 MHz, −1.828 to −1.842), and the figures that are coefficients times a
delay moved with them (s_line_ps −1663.2 to −1655.8 ps, rx_allowance_ps 1484.3 to 1476.3 ps, both
0.5 %). At fast, 400 MHz band 0 holds no lock code (band 2 locks), so there the open-loop run costs
a quarter more than before, and the whole run took 669 s. The runs at slow and fast on commit
ad24960 gave 78.67 and 104.43 ps, and 45.86 and 33.04 ps, within 0.1 ps of the CI run of commit
0ac4abc. Scaled to an idle machine, the six runs now take about 2600 s together.

Two more cuts were tried and dropped. Leaving the loads that hang only on the receiver copy's
outputs (its ck_buf and clk_mux dummies) and the samplers' latches out of the ripple deck saved a
tenth of the ripple run, but moved k_line_src from −1.711 to −1.621 and k_receiver by 2 %, because
fbr drives line_src's unselected input and the detector beside ckr. Tying the held codes straight to
the rails in place of their logic cells left the ripple run's ``.op`` without a solution (singular
matrix at the duty aligner's node rn).

**A detector sample takes about a minute.** With other work on the machine it took 49, 62 and 60 s
at typical, slow and fast (two samples a corner, commit a5cf2ff). Every one of its 85 cycles carries a decision that is read
except the three settling cycles, and the time points come as much from the sources' breakpoints as
from the 20 ps longest step. KLU saved 8 % and moved nothing in a two-sample run at typical. A
longest step of 40 ps saved another 8 % but moved both samples' offsets by one 0.5 ps grid step, so
the step stays at 20 ps. The 30 samples a corner are the largest share of a CI run, about 4000 s of
an idle machine's CPU.

KLU was also tried in the fine and duty benches, whose decks hold a few coarse cells, the
interpolator and the aligner. It moved no figure, but neither run got faster (381 s with KLU against 332 s
without, and 275 against 252 s, at typical with other work on the machine), so both keep the default
solver. The
coarse bench already runs with KLU, and its steps and warm-up cycles carry their own checks.

**CI time is set by the order in which signoff hands out its runs.** It runs eight at a time in the
order of the specification's rows, so the three loop runs, the longest, start only once the coarse,
fine, detector and supply runs have all been handed out. Replaying that queue with the CPU times of
the clean-clone CI of commit 0ac4abc (README) puts the start of the last loop run 22 minutes in and
the end of ``signoff run`` at 47 minutes, or 50 with the build and the tests, against the 53 that
run took. With the cuts above the last loop run starts at 19 minutes and the estimate falls by
about 3 minutes. Every cut ahead of the loop rows moves that start earlier, but a loop run stays on
the critical path.

**Sixteen runs at a time did not shorten CI.** signoff hands out its runs in the order of the rows,
so the loop runs come after the 90 detector samples and the six supply runs. With sixteen runs at a
time on the eight cores (.ci/run), the clean-clone CI of 74935bb still took about an hour: the loop
runs started about 20 minutes in, shared the cores with the supply, model and power runs, and the
slow corner's plant fit, which took 1223 s of CPU in the model bench, ran once more at the end of
the slow loop run. The slow fit is the next cut.

**The supply bench's ripple deck found no operating point at fast and 600 MHz.** In the CI run of
74935bb its .op with KLU stopped at "timestep too small", after the replica and the line enables had
changed the core. The same .op with the default solver converges, and the solution is the same
either way, so a failed start of a core's .op is now tried again without KLU, then from the rest
guesses (commit 29fc1ef). The fast 600 MHz run then gave 32.32 ps (signoff sim, 467 s of CPU).

**A failed .op of the whole core cost six minutes of CPU a try at slow.** In the CI run of 74935bb
the model bench's fit at slow tried two rest guesses that failed (gmin stepping, source stepping and
ngspice's transient operating point, about 6 minutes of CPU each on an idle core) before a third
converged, and the loop bench's first band run and its model fit lost one try each. A core's .op
without a guess now starts from the voltages that a 60 ns power-up leaves: every source held at its
value at time zero, the supply ramped from zero in 20 ns, and only the last 0.2 ns written. The
power-up takes about 20 s and the .op from it about 3 s, at every corner. Latches, the detectors'
internal nodes and the trim plates that are switched off can settle to another of their states than
the rest guesses gave, so the run that follows starts from a state of its own. The rest guesses
stay behind it. With this change the model bench at slow took 492 s of ngspice CPU against 1223 s,
and gave the same cold lock (112 cycles), relock sweep (41), drift relock (56) and RJ (0.414 ps)
(signoff sim, commit 6196a45).

**The loop bench fits its model beside the transistor runs.** The model comparison's plant fit in the
lock band needs only the band and the corner, so it starts in a second thread once the band runs have
found the lock band, and its runs overlap the start-code runs and the closed loop. At slow the bench
then took 20 minutes from start to end on a loaded machine (1022 s of ngspice CPU for the transistor
runs and 188 s for the fit, against 1387 and 822 s in the CI run of 74935bb), with the same relock
(20 cycles), static error (6.78 ps), deterministic jitter (19.06 ps pp), falling static error
(3.49 ps) and model error (0.84 %) as that CI run (signoff sim, commit 6196a45). Each thread counts
its own runs' CPU through wait4, because the process's children's total mixes them.

**The planted fault for the model's rows catches cold lock at slow only.** The model sees a circuit
fault only through the plant that it fits, and the loop forgives a large fast-lock error: a cold
lock that started 0.45 of a period from lock still locked in 176 cycles. Since the encoder's estimate
wraps with the period, a fault fails cold_lock only where band search accepts no band, or where fast
lock lands about half a period off. The tries below ran at one corner on a copy with the patch
(schematic), and their added delays are taken against the fit's first band run without the fault
(commit f93155a).

- The coarse cell's starving nmos gated from vdd stopped the fit, a crash, which counts as no catch,
  and band 3's third trim capacitor left floating moved cold lock from 140 to 160 cycles at fast
  (commit e62a301).
- clk_mux's output pull-up on the b side (XMY2) at 0.52u in place of 5.2u delays y's rising edge
  whenever b is selected, and line_src and rep_src select b in measure mode only. At typical it
  added 237 and 162 ps to their rising edges, fast lock landed 4.6 steps early at 600 MHz, and cold
  lock took 144 cycles (commit 454dab4). At slow it added 322 and 230 ps, no band gave a 1-to-0
  step at 600 MHz, and every 600 MHz case ran out its 260 cycles (commit f93155a). At the fast corner
  fast lock landed 3.1 steps early at 600 MHz and cold lock took 124 cycles (commit 3ac075f). This is the
  planted fault (tests/faults/mux_b_pullup.patch).
- The same device at 0.3u, or at l=1.3u, stopped the fit's first band run, whose measure-path delays
  of two successive CK edges came a period apart (at typical for 0.3u, at slow for 1.3u). At typical
  the 1.3u device added 771 ps to the rising edges and 200 ps to the falling ones, and cold lock took
  176 cycles (the loop model on the typical fault plant above with that band run's measure delays put
  in, commit 454dab4).

The slow catch holds while the fault's added rising delay stays within about 80 ps either side of
the 552 ps above, as the estimates worked out from that run's plant show. A change of the line's
taps at slow moves that window, so the fault must be run again once the line moves to its own rail.

Logic flow
----------

The control logic goes through the stock OpenROAD flow for ihp-sg13g2 with ``bash flow/run.sh``,
which builds into build/flow from a clean folder, times the routed design at the slow and fast
Liberty corners with a 5 % derate, and prints the routing violations and the worst setup and hold
slack.

**Clock tree synthesis crashed on a clock defined at a register output.** The divided clock is now
moved onto a buffer after floorplan and defined there, the tree builder's own buffer is marked as
part of the netlist so it gets a tree, and clock inverters are cloned per load so the falling-edge
registers keep their clock.

**Hold repair made a 3 ns setup miss.** The default hold check from the deserialiser's registers to
the divided-clock registers (about 2.5 ns of clock skew) made repair insert a 17-buffer chain. Hold
multicycles against the registers' next load removed it.

**The flow ran on one thread under sign-off.** nproc follows OMP_NUM_THREADS, which sign-off sets for
its simulators, so the flow took the bench's whole time limit. The core count now comes from the CPU
affinity, at most four.

**Setup still misses at slow by 0.27 ns** (flow bench, routed netlist). The codes leaving the
retiming register must reach the interpolator within 0.6 ns of ck_out's falling edge, which is an
estimate of the interpolator's own timing, and the path from the coarse flag to the mid-cycle entry
registers is too deep for the slow corner. After clock tree synthesis clk_div4 reaches its registers
3.1 to 3.5 ns after CK at slow, far more than the logic bench's timing assumes.

**The duty tracker added three failing paths.** With the tracker in dll_ctrl the worst setup slack
at slow fell to −0.42 ns. The worst paths at slow, before and after the tracker's rework (flow bench,
routed netlist, 5 % derate; commit e62a301 before, b07ba7d after):

.. list-table::
   :header-rows: 1

   * - Path
     - Check
     - Before
     - After
   * - reset_sync to the tracker's falling-edge history registers
     - recovery, half a CK cycle
     - −0.304 ns
     - path removed
   * - tracker word to code, through the vote, the step and the end stops
     - setup, one CK cycle
     - −0.422 ns
     - +0.051 ns (worst tracker path)
   * - retiming register to the se, so, w and band ports
     - 0.6 ns after ck_out falls
     - −0.316 ns
     - −0.313 ns
   * - decision filter or phase code position to the phase code's mid-cycle registers
     - half a logic cycle
     - −0.165 ns
     - −0.063 ns

The history and the vote registers on CK's falling edge now have no reset. Their contents are
replaced four CK after the release, and the tracking synchroniser holds the code for far longer, so
the reset release reaches only rising-edge registers behind the reset synchroniser, as a one-cycle
recovery path (+0.108 ns at slow for the worst of them). No multicycle path was added. The vote of the last four decisions
is worked out before the falling edge that takes the newest one, the codes after a move each way are
registered every CK, and the update enable is a register of its own, so the word only picks.

**A first rework moved the miss onto the divider.** With the codes registered ahead but the update
still gated by the divider's tick decode (commit 33d433a), the path from the divider count through
that decode, which fans out over the whole logic, missed by 0.53 ns. The tracker now loads its update
enable on the word's capture edge, from the capture decode and the divider hold, because the count
always steps from zero to one there unless it is held.

**A larger setup margin in the flow made things worse.** With SETUP_SLACK_MARGIN at 0.2 ns the
repair put a chain of eleven small buffers on a phase code net and the half-cycle path into the
mid-cycle registers fell to −0.29 ns. The margin is back at 0.05 ns.

**Setup still misses at slow by 0.31 ns** after the rework, on the last two rows of the table, which
lie outside the tracker. The ck_out tree alone takes 0.38 ns at slow, and the retiming register's
clock-to-output and the port buffer another 0.48 ns, so the codes reach the ports 0.87 ns after the
falling edge of ck_out. That is later than the next rising edge of ck_out at 600 MHz, so the 0.6 ns
budget cannot be met by placement and needs a change in code_retimer or in the interpolator's code
timing. The half-cycle paths into the mid-cycle registers carry 3.2 to 3.4 ns of logic within
3.33 ns, and which of them is worst changes from one placement to the next (the coarse flag at
−0.28 ns on commit bccdcc3). Fast meets setup (+0.18 ns), hold is +0.25 ns at slow and +0.09 ns at
fast, and routing is clean.

**A timing rework of the logic is not in this release.** The worst paths of the CI run of 74935bb were
reworked on a branch of their own (commit 40a0d75, flow bench at slow): the all-cells flag taken with
the word over three CK (−1.11 to +1.73 ns), the launched cell enables given one and a half CK (−0.49
to +0.57 ns), the vote's steps registered from the filter's next state (−0.39 to +0.14 ns), the tap
flags registered with the position (−0.24 to +0.10 ns) and the select and band ports given four
cycles (−0.39 to +4.70 ns). The worst slack rose to −0.32 ns, with the launch enable into the launch
register (−0.32 ns), the word into it (−0.21 ns) and the weight ports (−0.25 ns, the ck_out tree
taking 0.47 ns of the 0.6 ns window) still failing. The same branch releases ldo_sleep first on a
wake and raises the bias and line enables four CK later, and it found that the power bench's
activity windows had ended in the next case's reset, which had put the logic's standby power at
about 54 µW against 0.82 µW without it. Its filter conflicts with the relock gear of this release,
it was never run in the transistor loop, and the four-cycle port paths do not hold at a load, so it
waits for the next change of the logic.

Coarse line
-----------

The line now uses a starved NAND that drives the trimmed node (mid) and an unstarved NAND that
drives the tap. Band 0 steps about 124 ps rising and 119 ps falling at typical, 154 and 145 ps at
slow, 105 and 105 ps at fast, and band 3 about 1.45 times that (scratch line runs of this cell with
its real tap loads, schematic). The notes below cover the first cut and the rework.

**Band 0 at 55 ps was out of reach.** The three-high stack with about 9 fF of tap load gives 75 ps
unstarved and about 145 ps starved. The first cut stepped about 157, 223, 292 and 418 ps at
typical, and 199 ps in band 0 at slow, which put the slow fine-step mean at 24.997 ps against 25.

**The first cut's NAND pair was stack-limited, not starved.** Its starving devices passed about
400 µA, far more than the 1.5 µm signal devices could carry without a large drop, so the edge rate
followed the signal devices' drive and the cell's supply coefficient sat near −1.5. Smaller signal
devices made it slower and worse (−1.7). We moved the trim onto the first NAND's output only and
made the second NAND unstarved. The taps now have sharp edges whatever the band, the tap load is
driven by a full-swing gate, and band 0 meets its budget at every corner with the band-3 step about
1.45 times band 0, which still reaches the 400 MHz delay at fast by code 11 (about 157 ps a step).

**Falling edges ran 3 to 5 ps a cell faster than rising ones** in the first cut. Its pmos starving
device went from 16 to 19 µm, which brought the chain skew to about zero.

**Rise and fall parted with the trim on one node.** With the trim on mid alone, rising taps depend on
the nmos starving current and falling taps on the pmos one, and the output NAND's switching point
adds to whichever edge comes on the slower mid ramp. The first sizes gave 138 ps rising against
98 ps falling in band 0. The starving devices are now 5 and 4 times their bias diodes (nmos and
pmos), and the output NAND has a 4 µm pmos against a 4 µm and 8 µm nmos stack. Rise and fall agree
within 7 % in every band at the three corners; this replaces the earlier split of the trim across
both outputs, and the loop bench's falling-edge figures show what it leaves at the pad.

**The first bias had weak supply rejection.** Its current rose 5 to 8 % for a 10 % supply change
because one core device was near triode at 1.14 V. Wide long-L devices and output diodes matched to
the starving devices fixed it.

Falling edges
-------------

DQ leaves on both edges, so the falling pad edge must also sit within 25 ps of CK's falling edge.
The loop aligns only the rising edges, so the falling error is the forward path's rise-fall skew.
In lock at 600 MHz it was 13 ps at typical, 108 ps at slow and 26 ps at fast (loop bench, schematic,
the row falling_static_error).

**The skew comes from the coarse cells and changes sign across the corners.** Scratch runs of the
open-loop path with the codes held (schematic) put the whole path's falling-minus-rising delay at
−11 ps at typical, −95 ps at slow and +26 ps at fast at the 600 MHz lock code in band 0, and +50,
+33 and +197 ps at the 400 MHz code in band 3. The line carries nearly all of it. A coarse cell's
falling edge is 5.5 ps faster than its rising edge at typical in band 0, 11 ps faster at slow and
2 ps slower at fast, because the starved stage and the unstarved NAND see the corner's pmos-to-nmos
strength in opposite ways. Since the sign changes with the corner, no sizing of the cell holds the
error at every corner. A falling-edge aligner is therefore being designed: a falling-edge delay set
by a digital code after the interpolator, a second detector on the complementary clocks, and a
tracker in the logic that moves the code by the same bang-bang rule as the phase loop.

**A falling-edge aligner now follows the interpolator.** duty_adj passes rising edges straight
through a NOR-type gate and delays falling ones: a node is charged through about 1 kΩ into five
binary-weighted capacitor units, and the output falls only when it has charged. The step is 8.0,
10.5 and 5.7 ps and the range 248, 327 and 176 ps (typical, slow, fast; duty bench, schematic), and
it adds 79, 110 and 58 ps to the rising path. bias_gen's pbias mirror was widened (12 µm to 15 µm)
so that the falling edges of the line always come early and the aligner only has to delay them. A
second bbpd compares the complementary outputs of the input receiver and the receiver copy, and
duty_tracker in dll_ctrl moves the code every second logic cycle in fine tracking and lock, from a
reset value of 16. The complementary receiver outputs carry the same loads as the true ones.

In the loop run at 600 MHz the falling static error was 36.5, 2.6 and 12.9 ps at typical, slow and
fast (CI run of commit 0ac4abc, schematic); an earlier run at typical from another start code gave
23.6 ps. The typical figure missed because the needed code is near 4, and at one step in 8 CK the
112-cycle run ended while the code was still coming down from 16. At fast the falling detector's
zero sits about 10 ps later than the rising one. A run by hand at typical, 400 MHz, 80 cycles, gave
14.5 ps with the code still approaching.

**The tracker now has a gear.** Each time tracking starts, a move is two steps until the first move
back in lock, and one step after it. A move back is itself one step. Two steps are 21 ps at slow,
inside the ±25 ps window, so a move never jumps across it. The reset code stays at 16, because the
loop runs put the falling edges near code 4 at typical, 13 to 14 at slow and 16 to 17 at fast
(dll_ctrl testbenches and d_cosim wrapper, Falling edges in the transistor loop), and 16 reaches
all of them in six moves or fewer.

**The first gear ended at the phase relock.** In its loop run (typical, commit 33d433a, schematic)
the falling error was 27.1 ps. Fine tracking starts while the rising edge is still about 100 ps
early, and the falling detector sees that error too. The code moved from 16 to 14, the phase relock
then pushed the falling edge late, the code stepped back to 15, and that move back ended the gear.
From there it came down one step in 8 CK and reached 5 only in the last cycles. A move back now ends
the gear only while the phase loop holds lock, which the tracker takes through a second
synchroniser.

With the gear the falling static error is 4.2 ps at typical, 600 MHz (loop bench, commit b07ba7d,
schematic, 22.4 ps pp of falling jitter). The code went from 16 to 14, followed the phase relock up
to 15 and back to 14 in one-step moves back, came down two steps at a time to 4 by cycle 91 of the
run, and after the first move back in lock it dithers between 4 and 5, which puts the falling edge at −7
and +15 ps. The rising figures are unchanged (6.1 ps static error, relock in 42 cycles). The runs at
slow and fast, and the runs by hand at 400 MHz at slow and fast, were not made with the gear.

**At 400 MHz the falling edges settle too.** The loop bench was run once by hand at 400 MHz at slow
and fast on commit 08a2f10 (schematic, the CI run's netlists, 200 steps a cycle): at slow in band 0
it locked from −114.2 ps, relocked in 26 cycles, static error 12.2 ps, falling static error 3.95 ps;
at fast in band 2 (the lowest band whose lock code lies in the window; band search takes band 3
there) from −113.0 ps, 27 cycles, 5.5 ps and 6.41 ps. The model comparison that follows in the
bench was not needed here, and both runs were stopped in it.

The bench now takes ``--band``, and the other two 400 MHz runs were made in the band that the coarse
bench's band search accepts (commit 15fb7ad, schematic, own corner headers, 200 steps a cycle). At
typical in band 0 the loop locked from −109.5 ps, relocked in 42 cycles with a static error of
0.81 ps, 16.0 ps pp of deterministic jitter and a falling static error of 10.19 ps (1655 s of ngspice
CPU). At fast in band 3 it locked from −119.4 ps in 30 cycles, with 8.59 ps, 14.2 ps pp and 4.21 ps
(1537 s). The shortest dll_clk pulse after the resume was 156.7 and 87.5 ps, as at 600 MHz. Both
runs stopped in the model comparison that follows, because the comparison's fit at 400 MHz found
rep_src's falling delay and the sampler gate's rising delay still moving between its two read edges
(6.9 and 5.0 ps against its 4 ps tolerance). The model is fitted at 600 MHz, where the loop rows are
read, so these runs give transistor figures only.

Supply sensitivity of the line
------------------------------

The supply row needs the line's normalised supply coefficient near zero or above, because at
400 MHz the line carries about half of the 2.5 ns path. Every cell tried so far stays negative. The
figures below come from scratch runs of the 16-cell line with its real tap loads, one supply 10 mV
below and one 10 mV above nominal, band 0 at typical unless stated (schematic).

**A current-starved stage does not follow its current.** In a chain of starved stages each node
triggers the next when it has moved a threshold voltage from its rail, which does not scale with the
supply. The inner nodes of the stack (between the signal, enable and starving devices) sit at the
rail between edges and share their charge with the output as soon as the signal device turns on.
That first step is proportional to the supply and, in these cells, is a large part of the swing, so
the node reaches the next stage's threshold earlier at a higher supply. With the bias gates held by
ideal sources the cell as built gives −1.1 to −1.3, and with bias_gen −1.4.

**Attempt 1: starved first NAND, unstarved second NAND.** The starved ramp on mid should take a time
proportional to the supply, because the unstarved NAND switches near half the supply. In the line
the ramp is short next to the charge-sharing step and the input edge, and the unstarved NAND's
response to the slow ramp adds about −1.1 to −1.8 over half the cell delay. The cell as kept gives
−1.4 to −1.5 in band 0 and −1.1 to −1.2 in band 3 at typical, −1.8 to −1.9 at slow and −0.9 to −1.2
at fast.

**Attempt 2: fully starved pair with the stack kept out of the way.** Narrow starving devices at
0.5 µm length and signal devices several times stronger than the starved current gave −0.1 to +0.3
in a single stage driven by a sharp edge, but −1.0 to −1.4 inside the line at 180 to 345 ps a cell,
which is outside the band-0 budget.

**Attempt 3: a bias current that falls with the supply.** With the starving gates driven by ideal
sources whose voltage falls by α times the supply step, the cell of attempt 1 reached about +0.2 at
α = 0.5 V/V (one edge +0.6 to +0.8, the other −0.2). A supply-proportional current subtracted from
the bias diodes can give that slope, but at twice the diode current the subtraction moved nbias from
0.30 V (fast) to 0.64 V (slow) across the corners, which breaks the line's range. A subtraction that
is a small share of the diode current is kept in bias_gen, for a smaller gain.

**Attempt 4: MOS varactors referred to half the supply.** An nmos and a pmos varactor on each
starved node, with source and drain at half the supply, hold more charge as the supply rises. They
took a single starved stage from −1.07 to +0.27, but the line only from −1.1 to −0.8 at 35 to 50 %
more delay, so they were not kept.

**The replica's share sets a floor.** The supply bench's shares at slow, 400 MHz (schematic, commit
794d901) are receiver −963 ps, line_src −265 ps, line −1235 ps, interpolator −891 ps, rep_src
−326 ps and replica −1453 ps, which gives 91 ps for 20 mV. The replica copies the real clock tree and
output driver, which sit on the same supply, so its share is real and stays (25 ps alone). The rest
is the IP's own path. On a rail that rejects the 10 MHz ripple by 20 dB the IP's blocks would add
about 6 ps, for about 31 ps at slow and 15 ps at typical. A regulator for the core's own blocks is
the next step for this row.

Bias
----

bias_gen is a beta multiplier with the resistor in the gate path of its 4x device, whose output
mirrors feed the nbias and pbias diodes. At 45 to 55 µA a diode, its currents fall by 0.23 to 0.46 %
for each 1 % of supply (a ±10 mV step, bias bench at the three corners, schematic), and it settles
to 1 % of its current 42 to 45 ns after en rises, inside the 53 ns wake count at 600 MHz.

**The first bias took 95 to 145 ns to start and its currents rose with the supply.** Its start-up
device gave about 1 µA into 2 µm core devices and two 150 fF capacitors, and its currents rose by
0.4 to 1.2 % for each 1 % of supply (bias bench on that block). The core now uses 1 µm devices and a
5 µA start-up device, and half of the resistor current passes a copy whose drains follow the supply,
which lowers the core current as the supply rises. A supply-proportional share of a third of the diode
current (0.25 to 0.5 over the corners) is mirrored out of both diodes and cut in standby. The pbias
node, with about 2.4 pF of cell gates on its diode, sets the settling time at 8 ns a time constant.

**Longer core devices did not help.** Lengths of 2 to 8 µm left the current coefficient at +0.27 to
+0.85, because the drift comes from drain-induced threshold shift.

**Self-cascodes and a larger ratio pushed the 4x device into triode at slow** (coefficient up to
+1.7) while the resistor sat in its source. Moving the resistor into its gate path restored the
headroom.

**All of the resistor current through the supply-following copy rang.** The loop gain reached 1.2
near 200 MHz and the core took 160 ns to settle. A 0.75 pF capacitor damped it but left a large
quadrature part in the 10 MHz response. Half through the copy gives a loop gain of 0.4.

**A kick capacitor from en slowed the start.** Onto ncore it overdrove the pbias mirror (41 ns against
24 ns for that node at slow), and onto pbias it made slow worse (70 ns). Both were dropped.

**A resistor share alone on the old core needed 0.34 to 0.84 of the diode current**, and the diode
currents then spread from −22 % to +46 % over the corners, so the core itself was changed.

**The core drew more than the budget allows.** The plan gives bias_gen 0.30 mW, counted as its
current times 1.2 V, and the first core drew about 0.37 mW. Every core width was halved and the
gate resistor doubled (rppd 10 µm and rsil 300 µm), which keeps the current densities, so pcore and
g2 sit where they were and the output mirrors keep the diode currents that settle pbias's 2.4 pF.
The bias bench now reads 241 µA at typical (0.29 mW), and 379 µA against 485 µA before at slow
transistors with bcs passives, with start-up to 1 % in 36.8, 27.2 and 37.1 ns at typical, slow
and fast and 32 to 46 ns at the four crossings (bias bench, commit 9105960, schematic). The line
feels the change: at typical the coarse bench gives 121 ps in band 0 against 123 ps, and the
600 MHz range margin falls from 735 to 663 ps, with the overlap (13.0 steps) and the accepted bands
unchanged (coarse bench, typical, commit 934abfb). On its own rail of 0.95 V at slow and at the
crossings (1.05 V at fast_wcs) bias_gen starts in 37 to 47 ns and reads 0.05 to 0.58 µA in standby
(bias bench with the supply set to vdll's level).

**The trapezoidal rule rang on the smaller core.** At fast transistors with wcs passives the nbias
diode current alternated by ±1 % from one time step to the next, still ±0.6 % 100 ns later, and the
settling time read 62 ns. With Gear integration the same diode settles in 27 ns, and the bias bench
now uses it.

**bias_gen stayed latched on in standby at slow transistors with bcs passives** (352 µA, crossings
run before this change). The minimum-size kill devices on pcore and ncore lost against the core.
They are now 4 µm, so each holds its node against the core at its strongest, and those on px and ny
are 1 µm. The bias bench reads the standby current four ways and keeps the largest: the operating
point it starts from, 200 ns after en falls from the running state (averaged over a ripple period,
so the ripple's current into the decoupling cancels), and two operating points with en low whose
node sets hold the running levels and the latched levels that the crossings reported (pcore
0.33 V, ncore 0.87 V). Every reading lies between 0.05 and 0.78 µA at the corners and crossings
(bias bench, commit 9105960). Neither seed found the latched state on the present core, so the
bias_standby row guards against its return rather than showing the fix.

Regulator
---------

rail_ldo feeds vdll, the rail of the code-dependent delay: bias_gen, line_src, the coarse line,
fine_interp, duty_adj, out_mux and rep_src. A pmos pass device of 300/0.13 µm is driven by a
five-transistor amplifier with an nmos input pair and a pmos mirror load from vdd, so that the pass
gate follows vdd at 10 MHz. The reference is 5/8 of vdd from a divider of rhigh units behind
300 kΩ and 5.8 pF (about 50 kHz), and the feedback divider takes 3/4 of vdll, so vdll is 5/6 of vdd
at DC (1.0 V at typical and 0.95 V at slow). Both dividers use one resistor type, so their ratio
holds over the corners. Feeding back 3/4 of vdll puts the input pair at 0.75 V, which leaves the
pass gate room to fall to 0.5 V at slow and full load. 220 pF of nmos capacitance decouples vdll,
and the pass gate carries 100 kΩ and 2.4 pF to vdd.

In sleep the amplifier's own bias (2 µA from a resistor) and a 1 µA tail device stay on, and a
switch cuts the 32 µA main tail. With en low every branch is cut, the pass gate is pulled to vdd
and vdll to vss.

The ldo bench drives the regulator with a copy of the vdll blocks' draw. In a transistor run of its
own, the vdll blocks sit on a source at 5/6 of vdd (the receivers, samplers and replica on vdd) and
go from standby (bias_en and line_en low) through 32 CK cycles of lock mode into 6 cycles of measure
mode at 600 MHz. The draw is cut into the wake, one lock cycle and one measure cycle, and played
back as a current into the regulator. The receivers run throughout, so the draw before the enables
(about 25 µA, line_src switching) stands in for the sleep load, which is more than the real one. The
wake releases ldo_sleep, and the load returns 4 CK cycles later. vdll's one-cycle mean must then
stay within 1 % of its lock-mode level, read 200 ns after the release.

.. list-table:: ldo bench, commit 8651755, schematic
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - vdll at full load
     - 0.991 V
     - 0.948 V
     - 1.027 V
   * - vdll blocks' draw, lock / measure mode
     - 1.193 / 1.192 mA
     - 1.125 / 1.126 mA
     - 1.260 / 1.259 mA
   * - Rejection of 10 MHz on vdd (aim 26 dB)
     - 32.0 dB
     - 27.3 dB
     - 39.8 dB
   * - Wake to 1 % (limit 53 ns)
     - 21.3 ns
     - 48.0 ns
     - 26.8 ns
   * - Lowest vdll in the wake, against its final level
     - −9.5 mV
     - −14.7 mV
     - −11.2 mV
   * - vdll's shift and settling to 1 mV, lock to measure mode
     - 1.0 mV, 0 ns
     - 1.7 mV, 27.2 ns
     - 0.8 mV, 0 ns
   * - Own supply current, full bias / sleep
     - 45.7 / 8.3 µA
     - 41.7 / 6.3 µA
     - 59.7 / 13.8 µA
   * - Overshoot of a 10 % load step, light / full load
     - 0.28 / 0.40
     - 0.11 / 0.28
     - 0.41 / 0.45
   * - Supply at which vdll leaves regulation, full load
     - 0.726 V
     - 0.785 V (0.35 V below 1.14 V)
     - 0.635 V

The measure-mode draw differs from the lock-mode draw by about 0.1 %, because the line, the
interpolator and the muxes switch alike in both modes until the line's per-cell enables are built.
The bench still reads vdll's level shift across the mode change and its settling.

**The decoupling and filter capacitors had their gates on the drain pin.** The kit's MOS devices
take drain, gate, source and bulk in that order, and the first netlist put the plate node first.
The 150 pF of decoupling was then 1.5 pF of junction, and the first AC run gave 8 dB of rejection
at 10 MHz with vdll following vdd above 100 MHz.

**8 pF behind 20 kΩ on the pass gate made the wake slow.** The pass gate moves about 0.23 V between
sleep and full load at slow, and the amplifier's 32 µA took over 100 ns to swing the capacitor:
vdll was still 20 mV low 120 ns after the release (scratch runs of the bench's wake deck at slow).
The capacitor is now 2.4 pF.

**A 400/0.2 µm pass device missed the wake count at slow** (56.4 ns, ldo bench, commit 934abfb).
After the load returned, vdll's one-cycle mean dropped 13.7 mV below its final level and climbed
back as the gate's capacitor charged. Neither 300 pF of decoupling (58.7 ns) nor a 48 µA main tail
(63.5 ns, with the level 14 mV higher) helped. Its gate carried about twice the capacitance of the
present 300/0.13 µm device, which the amplifier moves faster. The shorter device also raised the
rejection at slow from 20.1 to 27.3 dB.

**The loop rings at light load at fast.** A 10 % step at 5 % of the lock-mode draw overshoots by
0.41 of its first excursion at fast, where the output pole falls with the load, and a step at full
load by 0.45.

**The amplifier's resistor bias spreads too far over the corners.** rail_ldo's own power runs from
0.033 mW at slow_cold to 0.075 mW at fast and 0.090 mW at fast_hot against a budget of 0.06 mW. At
slow_cold the loop is then slowest and the wake misses the count (65.6 ns, with vdll's one-cycle
mean 21.9 mV below its final level), while the other crossings meet it (49.1 ns at slow_bcs,
41.5 ns at fast_hot, 16.4 ns at fast_wcs). The rejection there is 22.2 dB at slow_bcs and 27 to
32 dB at the others (ldo bench at the four crossings, commit 8651755). A bias that tracks the
corners less, such as a copy of bias_gen's current, is the next step for both.

**The delay path on vdll is not in this release.** On a branch of its own (last commit 91fa595,
schematic) rail_ldo feeds vdll inside dll_core, with bias_gen, line_src, the coarse line, fine_interp,
duty_adj, out_mux and rep_src on it, and the tree's first buffer drawn as the replica's first stage
so that out_mux and rep_src carry the same load. The coarse cell was sized for the lower rail (twice
the starving current, a 1.5 times wider output NAND): band 0's step is 126.3, 168.9 and 97.5 ps at
typical, slow and fast (coarse bench, commit a3a2f6c), range, overlap and band acceptance are met,
and the fine-step rows are met at all three corners with a mean step of 22.2 ps at slow. The supply
bench gave 11.65 ps at fast and 600 MHz (41.9 dB of rejection on vdll), 19.79 ps at typical and
400 MHz (34.2 dB) and about 31.3 ps at slow and 600 MHz (28.2 dB, read by hand from that run's
ripple waveform), against the 45 ps limit. The branch stops short of a release for four reasons.
The 600 MHz lock point at typical lies at code 1.84, outside fast lock's window, because four output
stages tried on the interpolator did not cut the fixed path (its select stage sets the delay). The
other three supply points ran past the bench's 30 minutes with the 200 ns lead-in that vdll needs
to settle. The model's fit still runs its blocks on vdd, and with rail_ldo in the core its band runs
failed their own settling check at slow (41.8 ps between successive edges). The loop, model, power
and wake benches were never run on vdll: a loop run at typical reached 31 minutes of CPU in its
closed loop without ending, and was stopped.

Crossings
---------

The block benches were run once at the four crossings of the specification's ranges, on the blocks
before the receiver rework and the falling-edge aligner (Crossings of the specification's ranges,
which gives every figure). Four failures came out of it.

**The coarse bench found no operating point at slow transistors and −40 °C.** Gmin and source
stepping and the pseudo-transient all ended in NaN, while the same deck 40 °C warmer converged. Node
sets from that warmer .op lead the cold one to its own solution, so the bench tries them below 0 °C.

**At fast transistors with wcs passives, band 3 was still moving after the bench's warm-up.** bias_gen
gives its lowest current there, and pbias carries 2.4 pF, so its start-up took 53.3 ns against the
53 ns wake count (45.9 ns after the bias changes above), and the line's falling edges run up to 662 ps behind the rising ones along band 3.
With a longer warm-up band 3 lost edges at 600 MHz in measure mode. The line's rise-fall balance at
this crossing is still open.

**bias_gen stayed latched on in standby at slow transistors with bcs passives.** An .op with en low
showed the core on (352 µA), because the minimum-size kill devices lose to the mirror. The kill
devices are now 4 µm (Bias, above).

**At −40 °C on slow transistors the detector's decision followed fb's duty cycle** in every sample,
which is the first review's finding 8 coming back in the cold. It has not been rerun with the
reworked receiver.

Drawn interpolator
------------------

fine_interp is drawn by ``layout/fine_interp.py`` and signed off alone by
``signoff/fine_interp.toml`` (DRC, LVS, extraction, the fine bench on the extracted netlist at
three corners, and the layout fault). The script draws the units and the selects from shapes of its
own and uses the kit's PCells only in the band row. The block has three parts, from the top: the
tap selects, the unit array, and the band row with the three MIM loads.

The eight units sit in slots stacked up the array, every second one mirrored so that two slots
share each vss and vdd bar. A slot holds the even half's stacks and pull-ups on the left, the odd
half's on the right as a mirror image, and the enable devices and the weight inverter in the middle.
Each half's three stacks lie on one nmos strip (vss, three gates, en, three gates, vss, three gates,
en), with contacts only at vss and en, so the inner nodes are plain diffusion. The pull-ups lie on
a pmos strip over the first three of those gates. The nine gate positions of a half are poly
columns that run through all eight slots, so every unit's gate of a group is the same poly line and
each group has three columns a side. The columns are joined on Metal1 tracks above the array, one
for each group, and every column runs up to the highest track so that all have one length. en, ep,
on and op reach the middle on Metal2 over their strips, and out runs down a Metal3 column through
every slot's enable drains.

The middle of a slot holds the enable nmos (en, wb, out, w, on) under the enable pmos (ep, w, out,
wb, op), so both share out's column, and the weight inverter beside them. The two devices' gate
order is crossed, so their gates stop short of each other: the nmos gates are contacted on a low row
and the pmos gates on a high row between the strips. wb runs on Metal1 from the nmos gate round
out's column to the pmos gate and on to the inverter's drains, and w joins the other two gates and
the inverter's gate on Metal2. The enable devices are drawn as one finger each, where the schematic
has two, and the even and odd devices share out's drain; LVS compares their total width.

Each group's three selects sit in a column of three slots, every second one mirrored. A select is
one nmos and one pmos strip (supply, tap, inner node, enable, group node, enable, inner node, tap,
supply), so each input and each enable device is two fingers, and the enable gates of each strip
are joined by a poly bar between the strips. The group node rises on Metal2 from the nmos to the
pmos drain and runs down the column on Metal3 to its join track. The keeper's three series devices
are spread over the column, one beside each select, so each takes its gate from its own select's
sel line; k0 and k1 run between the slots on Metal3. The three even columns and the three odd ones
stand side by side above the array, and every node column runs down to its side's lowest track.
Each tap enters on a Metal1 line at its column's left edge, the same in every slot.

The script's ``--lengths`` option prints each net's drawn length on Metal2 to Metal4. Every group
net comes out at 13.8 um there (its node column and stack pads); its poly columns and Metal1 track
are the same for the three groups of a side, and the odd side is the mirror image of the even one.
The extraction of commit 0b36c90 gives each group node 12.4 to 12.9 fF, out 11.9 fF and each tap
1.05 to 1.06 fF. out leaves the array's foot on Metal5 and drops onto each load's top-plate pad.

**V1.c1: the supply bars were narrower than their vias at the straps.** The 0.16 um bars took a
0.19 um Via1 at each supply strap. Each via stack now starts on a Metal1 pad.

**NW.e and NW.b: each select column had its own well.** The ntap at a column's end sat 0.22 um
inside the well, and the wells of neighbouring columns stood 0.55 um apart. Each column's well now
reaches into the gap on both sides, so the columns share one well.

**V3.c1: vias at both supply straps on the band row's tracks.** The band row's vss and vdd tracks
reach only the strap on their own side, but the straps on the other side took a via at their
height too. Only the strap that a track reaches takes its via.

**M1.b and Pin.e in the selects.** The xn line stood 0.17 um from the vss bar, and the pin boxes of
the tap and sel labels were 0.2 um squares on 0.16 um lines. The xn line moved up by 10 nm, and each
pin box now fits its line.

**LVS: k1 was shorted to the group node.** In the third slot of a column, the keeper's drain reached
the node on Metal2, across the via pad of k1 on the keeper's other side. The drain now rises on
Metal2 above the end of k1's Metal3 column and reaches the node on Metal3.

**The group nodes differed by 1.1 fF.** With the tracks in group order, e0's track ran 0.39 um
from the top slot's vss bar, and e2 has the array's two edge columns, so it couples least to the
other groups (e0 13.37, e1 12.50 and e2 12.29 fF, extraction of a working copy). The first track
now stands 1.2 um above the array and group 2 takes it, which leaves 12.5 to 12.8 fF (extraction
of commit 36d62bb).

**With the units in the array and the selects still in rows, the group nodes carried 25 fF.** A
first step kept the selects, keepers and straps of the row floor plan below and put the unit array
under them. The group nodes came to 22.5 to 25.2 fF and out to 19.2 fF, and tap to output took
377.6 ps at typical, 535.1 ps at slow and 273.7 ps at fast (``signoff run
signoff/fine_interp.toml``, extracted, an uncommitted working copy before commit 36d62bb). The
straps ran the height of the nine select rows, and the selects' own inner nodes coupled 7.6 fF to
each group node.

**out ran beside the band row's supply tracks.** With out on the lowest track of the band row's
channel, from the strap to the three loads, out carried 17.7 fF, and the band row's part alone
9.5 fF, 7.0 fF of it to vdd and vss (extraction of commit 36d62bb, and of a working copy with the
strap cut). out now runs on Metal5 from the array's foot over the band row and drops onto each
load's top-plate pad, which leaves 13.8 fF (extraction of commit c210eb7). Tap to output at typical
went from 317.6 to 312.5 ps (fine bench of ``signoff run signoff/fine_interp.toml``, extracted,
commits 36d62bb and c210eb7).

**out jogged from each pmos drain to its column.** The enable pmos first sat beside the enable nmos,
with the inverter between them, so each slot took a 3.2 um Metal3 jog from the pmos drain to out's
column; the jogs and their via stacks carried about 3.5 fF of out's 13.8 fF (extraction of a working
copy without them, against commit c210eb7). With the pmos over the nmos and the Metal1 and Metal2
crossing of w and wb between them, out carries 11.9 fF (extraction of commit 0b36c90). Both contact
rows now have pads on the same gate columns, and 0.45 um apart they left the poly pads 0.15 um apart
(Gat.b) and the Metal1 pads 0.17 um (M1.b); the low row moved down by 30 nm. Tap to
output stayed at 312.6 ps at typical (312.5 ps before), while the steps came out more even (0.721
to 1.206 of the mean at fast, against 0.704 to 1.217), both from the fine bench of ``signoff run
signoff/fine_interp.toml`` on commits 0b36c90 and c210eb7.

**The array block is still 1.2 times slower than the schematic.** Tap to output in band 0 is 312.6,
448.4 and 224.9 ps at typical, slow and fast against 263, 371 and 193 ps on the schematic (fine
bench of ``signoff run signoff/fine_interp.toml``, extracted, commit 0b36c90), 1.19, 1.21 and 1.17
times. Of a group node's 12.6 fF, the poly columns with their run up to the tracks take about half
(the slot pitch of 2.62 um is set by the middle's two contact rows), the 15.6 um join tracks about
2 fF, and the selects and node columns the rest.

The notes below concern the row floor plans before the array (the last at commit 3ff2dcd) and the
merge-stage attempt.

**LVS refused the schematic's wire loads.** The estimated loads on the group nodes and out were
ideal capacitors, which no layout can match, so they are removed from ``blocks/fine_interp.spice``.
The benches of ``signoff/ginstrobe.toml`` simulate that schematic without them until they take the
extraction.

**pSD.b: the implants of neighbouring pmos PCells stood 0.04 um apart.** Each PCell draws its own
pSD 0.18 um beyond its active area, and devices sit 0.4 um apart. The script now draws one pSD over
each well's devices.

**M1.d: the via pads on the small devices' contact strips were under 0.09 um².** The pads are now
0.45 um tall, grown upwards, away from the gate contacts.

**NW.b and NBL.b: each keeper had its own well and tap next to the select before it.** The wells
were 0.45 um apart and the ntap1's buried layers closer than 1.5 um. A keeper now shares the well
and tap of the select before it.

**Cnt.c: the PCell draws no contacts in a 0.225 um finger.** The unit's 0.45 um two-finger enable
nmos is off the 10 nm finger grid, so the script adds the contacts. They were first centred on the
Metal1 strips, 0.065 um from the active edge; they now sit at the centre of the contact pads of
the active area.

**TM1.a: the TopMetal1 bar to the load capacitors' top plates left slivers under 1.64 um.** The
bar now covers the PCell's whole top plate.

**V3.c1 and an LVS mismatch on e1 and e2: the unit rows' group tracks stopped at the first spine.**
The tracks were cut at the spine of the first group net found in a row, so the vias of the other two
spines landed beside them. Each side's three tracks now run to all three spines.

**The first floorplan loaded the group nodes with 125 fF and out with 126 fF.** Two units shared a
row, every group and supply track ran the full width of all seven rows, and out's columns ran up
the whole channel beside the enable devices' source columns (about 90 fF between them). The fine
bench at typical then found the delay at weight 0 still moving by 7.1 ps, and at slow out lost edges
(fine bench, extracted, commit 7b5e954). With a row for each unit, the group tracks limited to
their side of the unit, out on the first track and the spines 4 um apart, the group nodes carry 75
to 84 fF and out 49 fF (extraction of commit eaff471). Wider spacing did not help: with 2 um
between group tracks and 8 um between spines, the longer wires gave 88 to 92 fF.

**M4.c1: the group drops ended at the centre of the gate's Via3.** Each drop ran from its zone track
up to the centre of the gate contact, so the via had Metal4 on half of it (192 markers, one for each
group gate of the units). The drop now runs 0.145 um past the via's centre.

**The first compact floorplan coupled the group nodes to each other.** With the straps 0.6 um apart
and the zone tracks at a 0.6 um pitch, the group nodes carried 57 to 71 fF, 23 fF of it between
neighbouring groups (extraction of commit 6262fb8). Straps 2 um apart and a 1 um zone pitch gave 48
to 51 fF. A 1.5 um zone pitch, or straps 4 um apart, then changed each node by less than 1.5 fF,
because most of the coupling between groups lies at the gates, whose contacts and drops stand
1.21 um apart in the stacks.

**out's columns rose beside the enable devices' source columns.** The channel started above the
tallest device of the row, the select's 2 um pmos, so out's drain columns climbed 2.5 um between the
source columns of the two-finger enable devices. out, the taps and the select drains now take tracks
just above the devices under them, which brought the group nodes to 38 to 41 fF and out to 36 fF
(extraction of commit 819e7fc). With the weight inverter moved outside the enable devices, out's
track spans only those devices and out carries 30 fF (extraction of commit 6c5479e).

**The keepers lengthened three tap wires each side.** In rows 6 to 8 the keeper stood between the
tap's two input devices, so t12 to t16 were 17.8 to 24.6 um long against 14.1 to 15.3 um elsewhere
(3.2 to 3.8 fF against 2.6 to 2.9 fF in the extraction). The keeper now stands at the select's outer
end and the taps take the lowest tracks, so every tap wire is 11.9 um. The select drains in the
keepers' rows then rise a track higher, which costs each group node 1 to 3 fF, and every group
has one such row.

**At slow, the first layout's first output edge was a runt.** In band 0 at 600 MHz out reached only
0.26 V in the first cycle, so the fine bench paired 21 CK edges with 20 output edges and stopped
(fine bench, extracted, commits eaff471 and 9dd62b9). The later edges came 1.02 to 1.22 ns after CK
over the weights, because the group nodes and out carried 75 to 84 and 49 fF of wiring. The compact
block gives every edge at slow, with 688 ps from tap to output in band 0 (fine bench of
``signoff run signoff/fine_interp.toml``, extracted, commit 3ff2dcd).

**The compact block is still 1.9 times slower than the schematic.** Tap to output in band 0 is
509 ps at typical against 263 ps on the schematic (fine bench, extracted, commit 3ff2dcd, and fine
bench of ``signoff/ginstrobe.toml``, schematic, commit bba7ae8), and 276 ps on the schematic with its
wire estimates (commit e62a301). The group nodes carry 40 to 43 fF of wiring and out 30 fF, against
the estimates of 1.5 and 4 fF. Nearly half of each group node's wiring is coupling to the other two
groups, most of it at the stacks' gates (wider straps and zone tracks changed it little), a quarter
is to the substrate, and the select's own inner nodes beside its drains add 4 fF. On out, the
sources of the two-finger enable devices on either side of its drains take 13 fF. The layout key of ``signoff/ginstrobe.toml`` waits until the
extracted block is within about 15 % of the schematic, because the first layout, 2.5 times slower,
made the transistor loop lock a period of line later (loop bench, extracted, commit 7baaf95). The
next steps are the stronger output edge, whose sizes the script keeps as constants at its top,
and smaller units, whose stacks could share their diffusion instead of taking a PCell and a channel
column for every device.

**How much wiring the present schematic can carry.** We added capacitors to the schematic's group
nodes and out and ran a copy of the fine bench's band 0 deck with every weight held at 0 (typical,
600 MHz, schematic of da5d707, 263.1 ps from tap to output as in the bench). 10 fF more on every
group node adds 45 ps, and 10 fF more on out adds 13 ps, so a block within 15 % (302 ps) may carry
about 6 fF of wiring on each group node and 8 fF on out. Lumped capacitors of 41 and 30 fF in place
of the extraction give 476 ps (the extraction itself 509 ps), and 20 and 10 fF would still give
366 ps, 1.39 times the schematic. A stronger select moves the ratio less than the wiring does:

.. list-table:: Tap to output, band 0 at typical, schematic of da5d707 with lumped wire capacitors
   :header-rows: 1

   * - Select, input and enable devices
     - Schematic
     - With 41 and 30 fF
     - With 20 and 10 fF
   * - As drawn (2u/1u)
     - 263 ps
     - 476 ps (1.81)
     - 366 ps (1.39)
   * - Twice as wide
     - 218 ps
     - 348 ps (1.60)
     - 277 ps (1.27)
   * - Three times as wide
     - 201 ps
     - 304 ps (1.51)
     - 247 ps (1.23)

The wider selects also load the taps two and three times as much, which the coarse line is not
sized for. The script gives each gate and drain its own column up to a channel track, and each
costs 1 to 2 fF with its share of the track, so the group nodes, with about 40 terminals each, cannot come
near 6 fF this way. That needs the units' stacks drawn with shared diffusion and the group gates
joined in poly or Metal1.

**A merge stage in front of the units did not help.** Commit 108f580 merged each side's three
groups in a NAND3 and drove a bus from it (3u/1.5u inverter) into eight tri-state inverter units,
so a group node carried only its three selects, its keeper and one gate. Its own floor plan of four
rows measured 4864 um² and passed DRC and LVS (``signoff run signoff/fine_interp.toml --only
drc,lvs``). On the schematic it took 289.5 ps from tap to output at typical, but the largest step
reached 1.57 of the mean (limit 1.5), because the units now saw sharp bus edges and out's edge no
longer spanned the tap spacing. With the units' data devices 0.25 um long the steps stayed within
0.66 to 1.37 of the mean, at 351 ps from tap to output (the same bench on a copy of 108f580 with
that change). The extraction took 542.3 ps, 1.87 times the schematic. Its group nodes still carried
17 to 19 fF, 7 fF of it to the selects' own inner nets, the even bus 62 fF, 22 fF of it to the odd
bus beside it, and out 28 fF. Its mean step fell to 11.1 ps, because the even path came out slower
than the odd one. All of these are fine bench runs of ``signoff sim`` on signoff/fine_interp.toml
at typical, with ``--schematic`` for the schematic. The merge adds two stages ahead of a mixing
stage that must still be as slow as the tap spacing, so its schematic is slower than the present
one, and it was reverted (743e052).

Power
-----

The power bench (``benches/power.py``, command bench ``power``) reads the analog core's current a
block and adds the routed logic's power from OpenSTA. It rewrites dll_core with one supply port a
block (receivers, their dummy loads, ck_buf, the three muxes, bias_gen, the line, the interpolator,
duty_adj, the replica, both detectors, and the samplers with their clock gate) and feeds each port
through a 0 V source from the bench supply. An instance on the supply that belongs to no block stops
the bench. In lock the codes are held at the lock code of the open-loop band run (band 0, phase code
34 at typical), with both detectors enabled, the samplers' clock gated and line cells 1 to c + 3
enabled, and each current is averaged over 8 CK cycles after 6 cycles of warm-up. The logic's
activity comes from loop_tb, which the bench builds with tracing and runs twice, for 240 CK in lock
at 600 MHz and 240 CK in standby entered from lock. The bench runs the stock flow on flow/config.mk
in its own folder while the analog runs go on, and OpenSTA reads the routed netlist, its SPEF and the
activity at the typical Liberty corner.

**Line gating.** All sixteen cells and the dummy ran in lock while the loop used about four. Each
cell now has its own enable (the dummy follows cell 16), and dll_ctrl drives line_en[15:0] through
the code retiming register beside the selects: every cell in reset, band search and fast lock, and
cells 1 to c + 3 otherwise, with c the lower selected tap, so the upper selected tap always sees a
switching next cell and one more cell covers a carry. The standby enable gates the register's output,
so standby stops every cell at once and a wake returns the held set. In lock at 600 MHz typical the
logic bench holds line_en at 003f (code 32), and the transistor loop locked with the gating in the
same way as before (loop bench, typical, commit 2655cb2, schematic): relock in 42 cycles from
−108 ps, static error 6.7 ps, deterministic jitter 17.7 ps pp and falling static error 36.9 ps,
against 42 cycles, 5.9 ps, 17.9 ps pp and 36.5 ps in the CI run of 0ac4abc, and the core's supply
current fell from 2.89 to 2.41 mA. That run's model comparison stopped because the replica's port
list changed while it ran, so the model rows of that run are not figures.

**d_cosim vectors wider than 64 bits do not build.** The fifteen new enables would have taken the
wrapper's output vector to 76 bits, and the shim keeps each vector in one 64-bit word. The wrappers
now have a second output vector (cells, line_en[15:1]); vlnggen lists the outputs by width, so the
15-bit vector comes first in the deck's output list.

**The standby .op found the samplers' latches metastable.** A plain .op, and one with .nodeset on
each latch, left q and q_b of every sampler at 0.578 V, where the latch drew 14.5 µA (115.8 µA for
eight). The standby run now holds every latch decided (q low) with .ic through its initial operating
point and then runs 20 ns of transient with nothing switching, and the bench reads the mean of the
last 5 ns. It stops if a latch ends less than half the supply apart or the total moves by more than
1 % between the halves of that window. The samplers then draw 3.7 nA.

**The replica's divider drew 0.26 mW in standby.** Its phase splitter keeps dp and dn opposite, so
1.2 V stood across the divider (219.7 µA, power bench before the enable). The second pre-driver of
each pad is now a NAND with en, which dll_core takes from rx_en, so both pads pull low in standby.
The stack device is twice the signal device, as in the coarse cell. The replica now draws 3 nA in
standby (power bench, typical, commit ab81058).

**OpenSTA annotates pins, not nets.** The RTL's activity file matched only the 90 port pins, and
every register output took OpenSTA's default activity. The flow names each flip-flop after its
register bit (code.position[3]$_DFF_PN0_), so the bench writes a second file whose variables are
those instances' Q pins, with the values of the register bits, and 307 of 309 flip-flops and all
ports are annotated. OpenSTA carries the activity through the gates.

**OpenSTA takes a clock pin's activity from its clock.** In standby CK and ck_out do not run, but the
constraints still define them, so the bench reads standby with the clocks' periods set to a second.
The standby window still reads 53.7 µW of the logic's internal and switching power besides its
0.71 µW of leakage (power bench, typical, commit ab81058), which OpenSTA gives the pins that the file
leaves unset. A global activity of zero for those pins (commit 76450f9) overrode the file as well,
so lock lost its whole data activity (combinational power 0.4 µW), and it was taken out again.

**The routed logic draws about 14 mW in lock.** The clock trees on CK and ck_out at 600 MHz take
6.2 mW (each of their sg13g2_buf_16 buffers about 0.12 to 0.17 mW), and the flip-flops' own clock
power 5.4 mW, with 43 flip-flops on the undivided CK. The budget holds 0.35 mW for the logic. The
trees come from the flow's clock tree settings (a cluster size of 8 and buffers every 100 µm, built
from the largest buffer), which are the flow's to change; smaller clock buffers and fewer registers
on the undivided CK are the next step.

**The replica's divider at three times its impedance.** The series resistors are now 4.2 kΩ and the
resistor across the pads 6.6 kΩ. The speed-up capacitors stay at 46 fF, because the value that
matches the divider depends on the ratio of its resistors only. The front-end bench (schematic,
typical, commit a9958c0) gave the receiver copy 0.5 ps slower than the input receiver on rising
edges and 6.8 ps faster on falling edges, against 4.8 and 6.5 ps before, with the pads swinging
0.31 to 0.89 V.

**The receivers' dummy loads switched a whole output stage.** ck_buf_dummy now keeps only ck_buf's
input devices, with their drains on their own rails, and a 2 fF wire load in place of the share of
gate-drain capacitance that the real stage's switching adds (included in the front-end figures
above). The muxes that load the complementary outputs are whole clk_mux instances, one of them
selected, and were left as they are.

**Attempts at the power rows** (power bench, typical, schematic with the routed logic):

.. list-table::
   :header-rows: 1

   * - Run
     - Change
     - Lock
     - Standby
   * - commit 2655cb2, by hand, phase code 34
     - line gating
     - analog 2.94 mW, line 0.40 mW
     - the samplers metastable (115.8 µA)
   * - power_typ1, commit ab81058
     - replica enable
     - 17.18 mW, analog 2.93 mW, logic 14.25 mW
     - 53.9 µW, analog 0.12 µW
   * - power_typ2, commit 76450f9
     - divider at three times its impedance, dummy loads as input stages, activity of unset pins zero
     - 14.11 mW, analog 2.53 mW, logic 11.58 mW without its data activity
     - 0.82 µW, logic leakage only
   * - power_typ3, commit 8f3d0e9
     - OpenSTA's own default activity again
     - 16.77 mW, analog 2.52 mW, logic 14.25 mW
     - 53.85 µW, analog 0.12 µW

The loop bench was started on commit 76450f9 to read the static error with the new divider and dummy
loads, and its first operating point of the core needed ngspice's transient operating point after
gmin and source stepping had failed (6.5 minutes of CPU against 1.5 minutes before). The run was
stopped for time, so the loop has not been run with these two changes.
