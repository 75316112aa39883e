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
