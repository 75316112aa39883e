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
