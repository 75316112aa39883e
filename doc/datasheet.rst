ginstrobe datasheet
===================

ginstrobe is the output-timing DLL of a DDR3-800 to DDR3-1200 DRAM on IHP SG13G2, built from
sg13_lv devices for 1.2 V ±5 % and a junction temperature of −40 to 125 °C. It takes the received
CK at 400 to 600 MHz and delays it so that, after the data-output clock tree and the output driver,
DQ edges line up with CK at the pins. A replica of the tree and the driver closes the loop. A
bang-bang detector compares the received CK with the same clock sent through the delay line, the
replica and a copy of the receiver, and the control logic moves a digital phase code until the two
rising edges coincide.

The delay line has 16 current-starved NAND cells with a 2-bit load trim (the band), and a phase
interpolator makes eight fine steps between adjacent taps. Lock is found in one shot: eight
sense-amplifier flops sample every second tap on the reference edge, and a priority encoder sets the
coarse code to within two steps of lock. Bang-bang tracking in the control logic, clocked at CK/4,
then holds it. Because DQ also leaves on CK's falling edge, a second detector compares the
complementary outputs of the input receiver and the receiver copy, and the logic moves a 5-bit
falling-edge delay (duty_adj) by the same bang-bang rule. Standby holds every code, so a wake from
power-down relocks without a band search.

The IP is delivered as SPICE subcircuits (blocks/, with dll_core as the analog top level), the
control logic in SystemVerilog (rtl/, top module dll_ctrl), and the benches and sign-off
configuration that produced every figure below.

Block diagram
-------------

::

                       ┌─ ck_buf ─► 8 × sa_flop clocks, dll_ctrl ck        (ck_buf dummy on the copy)
   ck_p/ck_n ─► ck_rx ─┼──────────────────────────────── ref ─────────────────────► bbpd ─► dec ─┐
                       │                                                             ▲ fb          │
                       ├► line_src ─► coarse line ──► fine_interp ─┬─► duty_adj ─┬─► out_mux ─► dll_clk (tree)
                       │  (clk_mux)   16 coarse_cell   tap select  │   falling    └─► rep_src ─► replica ═► ck_rx copy
                       │              starved, trimmed  + mixer    │   edge delay     (clk_mux)  tree+OCD  padp/padn
                       │                 │ taps 2,4..16            └─► ck_out (code retiming)
                       │                 ▼
   bias_gen ─► nbias/pbias         8 × sa_flop ─► q[7:0] ─► dll_ctrl (SystemVerilog, CK/4) ◄─ dec

The second detector, which compares the complementary receiver outputs and gives dec_fall, is not
drawn. dll_clk leaves through out_mux, a fixed-select copy of the clock mux, so that the path to the
real tree carries the same mux delay as the path into the replica. The loop locks when the receiver,
line, interpolator, mux, tree and driver delays add up to a whole number N of CK periods, and we
lock with the smallest N that the line reaches. At slow transistors with bcs passives (1.14 V,
125 °C) the loop fails to lock at 600 MHz, and cal_fail stays low (Crossings of the specification's
ranges).

The code-dependent delay (bias_gen, the muxes, the line, the interpolator and duty_adj) is to move
onto a regulated rail, vdll, to cut supply-induced jitter. Its regulator, rail_ldo, is built and
characterised on its own (ldo bench), but in this release every block of dll_core still runs on vdd.

Ports
-----

The IP's own pins are those of dll_core and dll_ctrl that leave the macro. Both blocks share one
supply pair.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Block
     - Function
   * - ck_p, ck_n
     - in
     - dll_core
     - CK from the pins, differential, crossing at half the supply. The loop figures are for CK legs
       of ±0.25 V about half the supply from 50 Ω sources with 40 ps (20 to 80 %) edges and no pin
       capacitance, with the phase error read against the sources' crossing. Slower CK edges delay
       the input receiver against its copy and move the lock point late, so the static phase error
       row holds only for CK edges this fast.
   * - dll_clk
     - out
     - dll_core
     - delayed clock into the data-output clock tree
   * - rst_n
     - in
     - dll_ctrl
     - asynchronous reset, active low, released through a synchroniser on CK
   * - standby
     - in
     - dll_ctrl
     - power-down request: codes held, receivers, bias, line and detectors off
   * - lock
     - out
     - dll_ctrl
     - lock flag
   * - cal_fail
     - out
     - dll_ctrl
     - no band reaches the loop delay at this CK frequency
   * - clk_div4
     - out
     - dll_ctrl
     - logic clock (CK/4), to which the register port is synchronous
   * - reg_addr[2:0], reg_wdata[7:0], reg_we
     - in
     - dll_ctrl
     - register address, write data and write enable
   * - reg_rdata[7:0]
     - out
     - dll_ctrl
     - register read data, combinational from reg_addr
   * - vdd, vss
     - supply
     - both
     - 1.2 V ±5 %

The two blocks are connected as below. Codes and enables are produced by dll_ctrl and retimed on
the falling edge of ck_out, so they change while both mixer inputs are low.

.. list-table::
   :header-rows: 1

   * - dll_ctrl port
     - dll_core port
     - Direction
     - Function
   * - ck
     - ck_logic
     - to the logic
     - received CK through ck_buf; clocks the divider, the decision deserialiser and the wake count
   * - ck_out
     - ck_out
     - to the logic
     - interpolator output; clocks the code retiming register
   * - dec, dec_fall
     - dec, dec_fall
     - to the logic
     - decisions of the rising-edge detector (1 when the feedback edge is late) and of the falling-edge
       detector
   * - q[7:0]
     - q0 to q7
     - to the logic
     - sampler readings of taps 2, 4 to 16 in measure mode
   * - band[1:0]
     - b0, b1
     - to the core
     - load trim of every coarse cell and of the interpolator's output
   * - se[8:0], so[7:0], w[7:0]
     - se0 to se8, so0 to so7, w0 to w7
     - to the core
     - even and odd one-hot tap selects, and the odd input's weight in thermometer code
   * - duty[4:0]
     - d0 to d4
     - to the core
     - falling-edge delay code of duty_adj
   * - meas
     - meas
     - to the core
     - measure mode for fast lock: the replica takes the receiver output, and the line takes the replica
   * - rx_en, bias_en, pd_en, sa_en
     - rx_en, bias_en, pd_en, sa_en
     - to the core
     - receivers and the replica's pad drivers, bias_gen, detectors and samplers on; sa_en only in
       measure mode
   * - line_en[15:0]
     - line_en0 to line_en15
     - to the core
     - one enable a coarse cell: every cell in band search and fast lock, cells 1 to c + 3 in tracking
       and lock, none in standby; retimed with the selects

An ldo_sleep output for the regulator comes with the vdll rail.

Operation
---------

Delay code
~~~~~~~~~~

A coarse code c (0 to 15) places the output between taps c and c + 1, and the fine code f (0 to 8)
sets the weight of the later tap in the interpolator. The phase code P = 8c + f runs from 0 to 128,
so (c, 8) and (c + 1, 0) are the same phase. A tap select changes only while its input carries no
weight, which keeps the mixer from switching between taps with an edge in flight. For example,
c = 4 and f = 2 give P = 34, a quarter of the way from tap 4 to tap 5.

Start-up sequence
~~~~~~~~~~~~~~~~~

After reset the sequencer runs through the states below. The state can be read in the status
register.

.. list-table::
   :header-rows: 1

   * - Code
     - State
     - What the logic does
   * - 0
     - RESET
     - waits two logic cycles after reset or restart
   * - 1
     - BAND_SEARCH
     - measure mode, bands from 0 up, 16 CK each (settle, then two readings that must agree); the first
       band whose corrected code lies in 2 to 13 is kept
   * - 2
     - FAST_LOCK
     - loads P = 8 × the corrected code and leaves measure mode
   * - 3
     - COARSE_TRACK
     - one coarse step per majority vote until the first reversal, lock low
   * - 4
     - FINE_TRACK
     - fine steps of 4, 2 and then 1 with carry, until three of eight updates reverse or tie
   * - 5
     - LOCKED
     - lock high, one fine step per majority, coarse code frozen except for carries
   * - 6
     - CAL_FAIL
     - cal_fail high, parked until reset or restart
   * - 7
     - STANDBY
     - codes frozen, clk_div4 gated once the divider reaches phase 0

In band search the line carries CK delayed by the replica, and the samplers read taps 2 to 16 on
each reference edge. The first 1-to-0 step along the line marks the lock point whatever the duty
cycle. The measure path lacks the interpolator and the output mux, so a per-band offset (addresses 4
to 7, page 0) is subtracted from the encoder's estimate. The defaults (4, −6, 2 and 2 coarse steps
for bands 0 to 3) were fitted to the loop model at 400 and 600 MHz. Frequencies between those two
have not been run in the model.

Tracking
~~~~~~~~

Four detector decisions are gathered in each logic cycle. A code change takes about two CK cycles
to reach the detector, so the filter updates once every eight CK cycles from a word taken wholly
after the last change. Outside lock, four agreeing decisions move the phase by four fine steps and
three by two, until the first reversal. After it, and in lock, three or four agreeing decisions move
one fine step. Lock is declared after three reversals or ties within eight updates and lost after
eight moves of one sign, and both settings can be changed in the registers. A loss in LOCKED returns
to FINE_TRACK. Eight moves of one sign before lock, or a move past P = 0 or P = 128, returns to band
search.

The falling-edge tracker moves the duty_adj code every second logic cycle in fine tracking and
lock, from a reset value of 16. Each time tracking starts its moves are two steps, and after its
first move back while the phase loop holds lock they are one step, so the code reaches its lock
value within a relock.

Standby and wake
~~~~~~~~~~~~~~~~

Asserting standby freezes every code, gates the logic clock and turns off the receivers, bias_gen,
the line and the detectors. On deassertion the enables return at once (CK itself stops while the
receiver is off), and the logic clock stays gated for 32 cycles of the ungated CK, which gives
bias_gen time to settle. The loop then relocks in fine tracking from the held codes, with carry into
the coarse code. If lock was low when standby was entered, the wake starts from band search instead.

Note that the standby current has not been read yet. In one run at the crossings (slow transistors
with bcs passives) bias_gen stayed latched on with en low, and the pending list keeps that case open.

Registers
---------

The control logic has an 8-bit register port with a 3-bit address, synchronous to clk_div4. Writes
take effect at the next rising edge of clk_div4, and reads are combinational from the address.
Addresses 4 to 7 are paged: with the page bit at 0 they hold the measure offsets, and with it at 1
the lock-detect settings. A setting is stored within its range (a window of 12 reads back as 8), so
a read always shows what the lock detector uses.

.. list-table::
   :header-rows: 1

   * - Address
     - Page
     - Field
     - Bits
     - Width
     - Reset
     - Access
     - Meaning
   * - 0
     - any
     - restart
     - 0
     - 1
     - 0
     - write, self-clearing
     - back to reset: lock, cal_fail and codes_valid cleared, bands searched again
   * - 0
     - any
     - resume
     - 1
     - 1
     - 0
     - write, self-clearing
     - fine tracking from the code in addresses 2 and 3, ignored in calibration failure
   * - 0
     - any
     - override_enable
     - 2
     - 1
     - 0
     - read/write
     - band search measures only the override band, and cal_fail is raised if it fails
   * - 0
     - any
     - override_band
     - 4:3
     - 2
     - 0
     - read/write
     - band measured under the override
   * - 0
     - any
     - page
     - 5
     - 1
     - 0
     - read/write
     - what addresses 4 to 7 hold: 0 measure offsets, 1 lock-detect settings
   * - 1
     - any
     - state
     - 3:0
     - 4
     - 0
     - read
     - sequencer state, coded as in the start-up sequence above
   * - 1
     - any
     - lock
     - 4
     - 1
     - 0
     - read
     - lock flag
   * - 1
     - any
     - cal_fail
     - 5
     - 1
     - 0
     - read
     - calibration failure
   * - 1
     - any
     - codes_valid
     - 6
     - 1
     - 0
     - read
     - codes held from a lock, so a wake relocks without band search
   * - 2
     - any
     - coarse
     - 3:0
     - 4
     - 0
     - read/write
     - reads the coarse code c; a write sets c for the next resume
   * - 3
     - any
     - fine
     - 3:0
     - 4
     - 0
     - read/write
     - reads the fine code f (0 to 8); a write sets f for the next resume, above 8 taken as 8
   * - 3
     - any
     - band
     - 5:4
     - 2
     - 0
     - read/write
     - reads the band; a write sets the band for the next resume
   * - 4 to 7
     - 0
     - offset_band0 to 3
     - 7:0
     - 8
     - OFFSET_BAND0 to 3 of dll_ctrl
     - read/write
     - signed, in coarse steps: subtracted from the measured code of each band in band search
   * - 4
     - 1
     - lock_window
     - 3:0
     - 4
     - 8
     - read/write
     - updates counted by the lock rule, this one included (1 to 8)
   * - 5
     - 1
     - lock_threshold
     - 3:0
     - 4
     - 3
     - read/write
     - updates in the window that reverse the last move or tie, needed to declare lock (1 to 8)
   * - 6
     - 1
     - loss_run
     - 3:0
     - 4
     - 8
     - read/write
     - moves of one sign that lose lock, and that send a loop not yet locked back to band search (1 to 15)
   * - 7
     - 1
     -
     -
     -
     - 0
     - read
     - reads 0, and writes are ignored

Bits not listed read as 0. A threshold above the window never declares lock.

Timing
------

Relock times are counted in CK cycles from the start to the last cycle at which the pad error lies
outside ±25 ps. Cold lock is counted from reset release to the lock flag, and the worst start code
and phase at 400 and 600 MHz is given.

.. list-table::
   :header-rows: 1

   * - Sequence
     - Start
     - Specification
     - Where the figure is
   * - Cold lock
     - reset release, any start code and phase, band search included
     - 200 cycles
     - cold lock row (model)
   * - Relock
     - held codes with a 100 ps phase error, in fine tracking
     - 48 cycles
     - relock row (transistor loop)
   * - Wake
     - standby deasserted, codes held, 40 °C of drift during standby
     - 64 cycles (stretch)
     - drift relock row (model), among the stretch rows

The budget of a cold lock is reset, up to four bands of 16 CK each, fast lock, coarse tracking, fine
tracking and lock detection, with an update every 8 CK. A wake adds the 32-cycle count before the
logic clock runs. A transistor wake from standby without drift is run outside sign-off
(``make wake CORNER=typical``), and its result is kept in the design notes (Benches, the wake
relock).

Electrical characteristics
--------------------------

The rows are the specification's, with the project's own rows for the falling edges, band search
and bias_gen start-up, each held at the corners below. Loop rows are read at 600 MHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - vdd
     - Junction
     - Passives
   * - typical
     - tt
     - 1.2 V
     - 25 °C
     - typical
   * - slow
     - ss
     - 1.14 V
     - 125 °C
     - wcs
   * - fast
     - ff
     - 1.26 V
     - −40 °C
     - bcs

Each figure is marked with its source. Model figures come from the behavioural loop (the logic RTL
around a plant whose tables were fitted from transistor runs of the blocks at the same corner in
the same run). Schematic figures are transistor runs of the netlists in blocks/, with junction areas
and estimated wire loads. Extracted figures are runs of a drawn block's extracted netlist, and the
drawn block's own rows are listed with "as drawn". Logic figures are RTL runs or the routed netlist.
Random jitter is an estimate from .noise and delay sensitivities, because ngspice's devices are
silent in transient. A figure that a run did not give reads "not run", with the reason from the
pending list. Only a run that ends SIGNOFF PASS is signed off.

Power at 600 MHz and typical is bounded by the specification at 3 mW in lock and 60 µW in standby,
logic included. The power bench reads each block's current from its own supply source with the
codes held at the lock code, in lock and in standby, and adds the routed logic's power from OpenSTA
with the logic bench's activity. Its figures by block are in the README.

The drawn block (fine_interp) measures 2848.5 µm², the bounding box that its own sign-off run
(signoff/fine_interp.toml, commit 0b36c90) records. Its extraction is 1.17 to 1.21 times slower from
tap to output than the schematic that the other benches simulate (design notes, Drawn interpolator).
The other blocks are not drawn, and their area is an estimate marked as such: their transistor count
at the drawn block's area a device, plus their capacitors and resistors (README, Drawn interpolator),
about 12400 µm² in all with the logic and the regulator left out. The routed logic's area is in the logic flow's own report and is not collected
here.

The tables below are generated by ``doc/datasheet_figures.py`` from the spec tables
(spec/values.csv and spec/table.md) and bench logs of one finished sign-off run, and name that run
and its commit in their first line. They are not typed in by hand. These tables come from the
clean-clone CI run of commit 74935bb, with the supply figure at fast and 600 MHz from a ``signoff
sim`` run of commit 29fc1ef, because the CI run's supply bench found no operating point there; the
supply plot leaves that point out for the same reason.

.. include:: datasheet_figures.rst

Plots
-----

The plots are made from the bench logs of the same run as the tables, except the first three, which
the benches draw with their ``--plot`` options and which were committed at 547428a, before the
receiver rework and the falling-edge aligner.

.. list-table::
   :header-rows: 1

   * - Plot
     - Shows
     - Made by
   * - doc/plots/coarse_delay.png
     - rising-edge delay against coarse code in each band (tuning curves), typical, schematic
     - coarse bench, ``--plot``
   * - doc/plots/fine_steps.png
     - fine steps of every band, slow, schematic
     - fine bench, ``--plot``
   * - doc/plots/lock_transient.png
     - relock of the transistor loop at 600 MHz, typical, schematic
     - loop bench, ``--plot`` (``make loop``)
   * - doc/plots/supply_jitter_blocks.png
     - each block's share of the supply-induced jitter, every corner and frequency, schematic
     - ``doc/datasheet_plots.py`` from the supply bench's logs
   * - doc/plots/random_jitter_sources.png
     - random jitter by source, every corner, model estimate from the schematic cells
     - ``doc/datasheet_plots.py`` from the model bench's logs
   * - doc/plots/fine_interp_layout.png
     - the drawn interpolator and tap select
     - layout/plot_fine_interp.py from the GDS that ``make layout`` writes

The supply bench prints each block's delay t and normalised supply coefficient k at the held lock
code, and the sum S of k·t over the path. A block's share of the jitter is its k·t over S times the
jitter that S gives for 20 mV, so the shares add up to that figure, and the bench's own measured
jitter is given beside it. The replica copies the real clock tree and output driver, so its share
belongs to the chip's output path and stays on vdd when the other blocks move to vdll.

The model bench does not print random jitter by source. It prints the own and shared (bias_gen)
noise of one line cell, the number of cells in the path, the cell's delay and the delay of the
other stages, and adds them as the estimate does: the cells' own noise in power, the shared noise in
amplitude, and the other stages at the cells' own noise per unit of delay. The plot shows those three
terms, and the script fails if they do not add up to the printed estimate.

Rerunning the sign-off
----------------------

Sign-off needs the IHP SG13G2 PDK, ngspice, Verilator, Icarus, Yosys, OpenROAD and the signoff
command. From the project's root:

.. code-block:: sh

   make build
   signoff run signoff/ginstrobe.toml
   python3 doc/datasheet_figures.py build/signoff/ginstrobe --commit $(git rev-parse HEAD)
   python3 doc/datasheet_plots.py build/signoff/ginstrobe --commit $(git rev-parse HEAD)

The generator fails on a missing or unreadable file, on a garbled line, and on a row without a
figure at a corner that the pending list does not name. A ``signoff sim`` folder holds only the rows
of its benches, so it is given after a whole run with ``--rerun FOLDER COMMIT``, and its figures
replace the whole run's at the corners that it holds. The Run column then names both runs. The
drawn block's own configuration (signoff/fine_interp.toml) joins once the block is compacted, and
its rows then come in with ``--drawn FOLDER COMMIT``.
