Crossings of the specification's ranges
=======================================

The sign-off corners pair slow transistors with the high temperature and the low supply, and fast
transistors with the low temperature and the high supply, each with the passives of its own side.
The specification's ranges (1.2 V ±5 %, −40 to 125 °C junction, and the kit's process and passive
corners) also allow the four crossings below. Before the corners count as closed, each block's
shortest bench is run once at every crossing, outside CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Junction
     - Resistors and capacitors
   * - slow_cold
     - ss
     - 1.14 V
     - −40 °C
     - wcs
   * - fast_hot
     - ff
     - 1.14 V
     - 125 °C
     - bcs
   * - slow_bcs
     - ss
     - 1.14 V
     - 125 °C
     - bcs
   * - fast_wcs
     - ff
     - 1.26 V
     - −40 °C
     - wcs

No block has a bipolar device, so the HBT corner simply follows the transistors.

Running the crossings
---------------------

The corners are in ``crossings/crossings.toml``, which includes the sign-off configuration and adds
nothing else. It is kept outside ``signoff/`` because CI runs every configuration there. ``make
crossings`` checks it with ``signoff validate`` and then runs the benches below with ``signoff sim``
at the four crossings, two at a time. All figures end up in one folder (``build/crossings``, or
``CROSSINGS_DIR``), and its ``spec/table.md`` and ``spec/values.csv`` hold the rows. The command
exits non-zero while any bench fails at a crossing.

.. list-table::
   :header-rows: 1

   * - Bench
     - Blocks it covers
     - Runs
   * - coarse
     - the line and bias_gen's load
     - one a crossing
   * - fine
     - the interpolator and the clock muxes
     - one a crossing
   * - bias
     - bias_gen start-up
     - one a crossing
   * - pd
     - the receivers and the detector
     - 30 mismatch samples a crossing

The loop bench (26 to 30 minutes of ngspice CPU a corner) and the supply bench (two runs of 12 to 15
minutes a corner) were not run at the crossings. Their rows (lock, relock, static error, jitter,
falling edges and supply jitter) have no crossing figures. At slow_bcs the loop fails to lock at 600
MHz, in a run outside the benches and outside CI (a transistor loop of dll_core, with the drawn
interpolator's extraction, and the dll_ctrl RTL, from a supply ramp and reset): band search keeps
band 0 with a code whose one-period lock point lies below code 0, tracking runs into the end stop,
the sequencer returns to band search, and the same code is loaded again, so neither lock nor
cal_fail rises. At 400 and 533 MHz the same loop locks there. The fixed path (interpolator, mux,
replica) is slow at ss and 125 °C while the bcs trim capacitors make the coarse step small, so band
0's measure offset is too small there.

Results
-------

All figures come from one ``make crossings`` run of commit 05dddac on the schematic (transistor
netlists with junction areas and estimated wire loads, nothing extracted). The commit after it only
keeps the coarse bench's warmer guess (below) to corners under 0 °C, which changes nothing at the
crossings. The mean fine step row is bound at the slow corner only, and its crossing figures are
printed for comparison.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Row
     - Limit
     - slow_cold
     - fast_hot
     - slow_bcs
     - fast_wcs
   * - Delay range, margin at 400 MHz
     - ≥ 0 ps
     - 1078 ps
     - 730 ps
     - 901 ps
     - no value
   * - Delay range, margin at 600 MHz
     - ≥ 0 ps
     - 1248 ps
     - 660 ps
     - 1356 ps
     - no value
   * - Band overlap
     - ≥ 2 steps
     - 12.7
     - 13.5
     - 13.6
     - no value
   * - Band accepted by band search, 400 MHz
     - 1
     - 1 (band 0)
     - 1 (band 3)
     - 1 (band 0)
     - no value
   * - Band accepted by band search, 600 MHz
     - 1
     - 1 (band 0)
     - 1 (band 0)
     - 1 (band 0, whose code cannot lock)
     - no value
   * - Fine step, smallest over mean
     - ≥ 0.5
     - 0.778
     - 0.757
     - 0.846
     - not run
   * - Fine step, largest over mean
     - ≤ 1.5
     - 1.203
     - 1.136
     - 1.079
     - not run
   * - Mean fine step, band 0
     - ≤ 25 ps at slow
     - 20.25 ps
     - 12.87 ps
     - 18.23 ps
     - not run
   * - bias_gen start-up to 1 %
     - ≤ 53 ns
     - 45.1 ns
     - 32.5 ns
     - 23.9 ns
     - 53.3 ns (missed)
   * - Detector offset, mean ± 3 sigma
     - ±10 ps
     - no value (2 of 30 samples)
     - −15.9 to +15.2 ps
     - −35.2 to +34.6 ps
     - −16.8 to +16.2 ps

The band-accepted row checks only that the corrected code lies in 2 to 13, not that the loaded code
has a lock point. The row's figures come from commit 05dddac; in the later loop run above, band
search at slow_bcs and 600 MHz also keeps band 0, whose code lies inside that window while its
one-period lock point lies below code 0, so the loop cannot lock from it.

The detector row has no value from signoff at any crossing, because the samples that failed at
slow_cold void the row. Its ranges above are the mean ± 3 sigma of the offsets that the samples
printed (30 a crossing at fast_hot, slow_bcs and fast_wcs). The make run took 61 minutes on two
slots, 105 minutes of CPU in all.

The coarse bench also prints the coarse step of bands 0 to 3 (163/187/198/244 ps at slow_cold,
103/113/117/137 ps at fast_hot and 144/159/164/189 ps at slow_bcs) and the fast-lock error with the
default offsets (2.3 to 4.5 steps, an open item of its own). Its ngspice CPU time was 447, 270 and
397 s a crossing, and the fine bench's 644, 285 and 290 s in the same order.

Failures and their causes
-------------------------

**The coarse bench found no operating point at slow_cold.** The plain ``.op``, the ``.op`` with the
receivers' guess and the transient's own operating point all ended in NaN at −40 °C on ss devices.
The operating point exists. Removing either the replica or the receiver copy, or running 20 °C
warmer, lets it converge, and the same deck at −40 °C converges at once from node sets taken at −30
°C. The bench now tries a third guess after the other two, an ``.op`` of the same deck 40 °C warmer
whose voltages become the cold ``.op``'s node sets. Only corners below 0 °C try it, so typical and
slow keep their earlier start. At fast_wcs (−40 °C) the plain ``.op`` converged.

**The coarse bench does not settle at fast_wcs.** Its band-3 table run reads the line on CK edges 2
and 3, whose rising delays along the line differ by 12.5 ps against a tolerance of 10 ps (a
twentieth of a step). A longer run of the same deck shows the rising delay settling to within 1 ps
an edge by edge 5, while the falling delay keeps growing from 3.70 to 3.88 ns over 14 edges (about
35 ns) as bias_gen's pbias settles under the line's switching. With six warm-up cycles (a diagnostic
run, not a recorded figure) the tables settle, and the bench then fails on the circuit. Band 3 at
600 MHz loses edges in measure mode (tap 0 carries 3 edges and tap 16 none in a window). The line's
falling edges lag its rising ones by up to 662 ps over 16 cells in the 400 MHz tables, which leaves
little of the 833 ps low phase at 600 MHz. We think the wcs resistors, which lower bias_gen's
current to about 30 µA (43 µA at fast), and the wcs trim capacitors make the starved node's ramp
long, so that the unstarved NAND's switching point adds its offset from half the supply to one edge
only. That cause has not been checked by a run of its own. A warm-up long enough for bias_gen under
load would mend the bench, and the line's rise-fall balance at this crossing, part of the
falling-edge work, would mend the circuit. Without the coarse bench's band clocks the fine bench has
no clock for its bands at fast_wcs and fails there too.

**bias_gen starts too slowly at fast_wcs.** The pbias diode current reaches 1 % in 53.3 ns against
53 ns. The wcs resistors give the lowest bias current of all corners (30.8 µA), and pbias carries
about 2.4 pF of cell gates. A little more current at wcs, or less capacitance on pbias, would mend
it.

**bias_gen stays on in standby at slow_bcs.** The bias bench reads 352 µA from the supply in standby
(0.005 to 0.9 µA at the other crossings). An ``.op`` of the block with en low at slow_bcs shows the
beta multiplier latched in a high-current state, with pcore at 0.33 V and ncore at 0.87 V. The
minimum-size pull devices on pcore and ncore lose against the core, whose current the low bcs
resistance raises. No row takes this figure yet (the standby power bench is not built), but 0.4 mW
is nearly seven times the 60 µW standby limit. Kill devices that win at every corner, or a switch in
series with the core's current path, would mend it.

**The detector misreads at slow_cold.** Only 2 of the 30 samples give an offset. In every sample the
duty cases read wrong. With fb's high time 10 % longer than ref's, a skew of +30 ps (fb late) reads
early in most samples, and in 20 samples the two ±8 ps sweeps with fb's duty cycle changed read the
same pattern (early throughout with the longer high time, late throughout with the shorter one),
whatever that sample's own offset. At fast_hot the same cases read right in every sample. The
decision then follows fb's high time, not its edge, which is the failure of the first review's
finding 8 returning at −40 °C on ss devices. The bench stops on those sweeps, so it also drops
samples whose main sweep flips cleanly. Read from the main sweep alone, 20 samples flip between −35
and +28 ps (20.5 ps one sigma), 6 do not flip inside ±40 ps and 4 are not monotonic. The detector's
reset and retiming at this crossing, and the receiver mismatch that the detector row already lists,
would mend it. At the other crossings the offsets spread as at the sign-off corners (receiver
mismatch), and the row is not met there either.

**The falling edges are further out at the cold crossings.** The coarse bench's largest rise-fall
difference over a band is 358 ps at slow_cold and 662 ps at fast_wcs, against 90 and 100 ps at the
hot crossings. The falling-edge row is already open at slow, and the falling-edge aligner must cover
these crossings as well.
