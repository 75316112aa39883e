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
offset spread over seeds 1 to 10 was 9.6 ps (one sigma), while the detector alone gave about 1 ps.
The spread comes from the two ck_rx copies that drive ref and fb, and it stands in the pending list.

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
VDDQ (here the core supply). The impedance part stands.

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

**The mean fine step at slow sits at the limit.** The fine bench at slow gave 24.997 ps in band 0
(limit 25 ps, schematic), set by the coarse cell's band-0 spacing of 199 ps there. The coarse step
must come down for margin.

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

Coarse line
-----------

**Starving gave no positive supply sensitivity.** Even with an ideal bias, heavily starved stages
stayed at a normalised sensitivity of −0.2 to −0.9, and the cell as built is near −1.6 (plain
NAND-NAND −2.1). DIBL and channel-length modulation in the starving devices, contention between
equal pull-up and pull-down currents on slow edges, and charge sharing into the stack all
contribute. This is not fixed, and it puts the supply-jitter row at risk.

**Band 0 at 55 ps was out of reach.** The three-high stack with about 9 fF of tap load gives 75 ps
unstarved and about 145 ps starved. The steps now are about 157, 223, 292 and 418 ps at typical,
which gives fine steps near 20 ps in band 0 and puts the slow-corner fine-step mean at its limit.

**The first bias had weak supply rejection.** Its current rose 5 to 8 % for a 10 % supply change
because one core device was near triode at 1.14 V. Wide long-L devices and output diodes matched to
the starving devices fixed it.

**Falling edges ran 3 to 5 ps a cell faster than rising ones.** The pmos starving device went from
16 to 19 µm, and the chain skew is now about zero.
