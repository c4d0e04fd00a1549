Search logic
============

The calibration search (rtl/cal_search.sv) steps the tank's 4-bit bank code from 0 to 15
on the 20 MHz clock and ends on the code with the highest detector level. Two equal holds
(A and B) take the detector level. One keeps the best level so far, and the other tracks
the code under test, so no level is ever copied from one hold to the other. A pointer
register names the hold that keeps the best. Every output is a flip-flop, reset
asynchronously by ``rst_n``.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - ``clk``
     - in
     - 20 MHz clock, outputs change on its rising edge
   * - ``rst_n``
     - in
     - asynchronous reset, active low
   * - ``dec``
     - in
     - latch decision, high when hold A's level exceeds hold B's
   * - ``code[3:0]``
     - out
     - bank code, the code under test and then the chosen code
   * - ``track_a``, ``track_b``
     - out
     - hold A or hold B follows the detector while high, never both
   * - ``strobe``
     - out
     - latch clock, high for one cycle a code
   * - ``cal_en``
     - out
     - calibration path powered
   * - ``done``
     - out
     - high from the end of the search

The parameter ``START_WAIT`` (4) sets the start wait in cycles.

Sequence
--------

Under reset every output is low and the pointer names hold B. The first rising edge
after the release raises ``cal_en`` and ``track_a``, so hold A tracks code 0 while the
detector and its bias settle for ``START_WAIT`` cycles. From then on each code takes three
cycles.

.. list-table::
   :header-rows: 1

   * - cycle
     - starts with
   * - code step
     - the code under test applied, the track of the hold that the pointer does not name
       high
   * - tracking
     - no change
   * - strobe
     - ``strobe`` high and that track low, on the same edge

On the edge that ends the strobe cycle ``strobe`` falls and the search reads ``dec``,
which has been settled since the latch fired early in the strobe cycle. The code under
test wins when ``dec`` says that the level of the hold that tracked it exceeds the level of
the pointed hold.

.. list-table::
   :header-rows: 1

   * - pointer
     - hold that tracks
     - the code wins when
   * - A
     - B
     - ``dec`` is low
   * - B
     - A
     - ``dec`` is high

A winning code is recorded as the best, and the pointer flips to the hold that tracked
it. The pointer changes on that edge only, and the next code's step is made on the same
edge, so the hold that kept the old best tracks the next code. Code 0 is kept without a
comparison, which moves the pointer from B to A. After the strobe cycle of code 15 the
search applies the best code, lowers ``cal_en`` and raises ``done``. ``track_a``,
``track_b`` and ``strobe`` stay low from then on.

Counted as halow/cal.py counts (rising edges from the first after the release of reset up
to and including the one at which ``done`` rises), the search takes
1 + ``START_WAIT`` + 16 × 3 = 53 cycles. tests/cases/search_78_cycles.sv sets
``START_WAIT`` to 29, so that ``done`` rises at cycle 78, for ``make case-cal78``.

In ngspice the search runs through d_cosim, built by ``make cosim`` from
rtl/cal_search_cosim.sv. vlnggen reorders separate ports, so the wrapper has one input
and one output vector, and the decks list their nodes from the top bit down.

.. list-table::
   :header-rows: 1

   * - vector
     - bits, top down
     - nodes in the decks
   * - ``ins[2:0]``
     - ``clk``, ``rst_n``, ``dec``
     - ``[clk_d rst_d dec_d]``
   * - ``outs[8:0]``
     - ``done``, ``cal_en``, ``strobe``, ``track_b``, ``track_a``, ``code[3:0]``
     - ``[done_d en_d stb_d tb_d ta_d c3_d c2_d c1_d c0_d]``

The testbenches and the flow are command benches of signoff/halow_lna.toml with no
corners, and each also runs by hand.

.. list-table::
   :header-rows: 1

   * - bench
     - command
     - by hand
     - figures
   * - logic
     - ``python3 -m halow.logic``
     - ``make logic``, logs in build/logic
     - ``failures``
   * - reset
     - ``python3 -m halow.logic reset``
     - ``make logic``
     - ``unknown_outputs``
   * - flow
     - ``python3 flow/flow.py``
     - ``make flow``, work folder build/flow
     - ``violations``, ``setup_slack_ns``, ``hold_slack_ns``, and each corner's slack

Logic testbench
---------------

tb/cal_search_tb.sv runs the search against a model of the tank, detector, holds and
latch in real numbers. For each trial a fixed seed draws the resonance position anywhere
from code 0 to code 15, the detector rise at the peak (400 to 440 mV) and its exponent
near the peak (1.8 to 2.4 in amplitude). The detector level of each code follows a
Lorentzian tank with a half width of 7.5 codes (a loaded Q near 6) raised to that
exponent. With the resonance on a code, its neighbours then lie 6 to 9 mV lower and the
next codes 18 to 26 mV lower. The detector output settles with a 10 ns lag after each
code step. Each hold follows it while its track is high and keeps the level from the
falling edge of the track. The latch compares A with B less the offset 2 ns after the
strobe edge and holds its decision on ``dec``.

There are 768 trials: 256 with no offset, 256 with the latch offset at +6 mV or -6 mV
(the bound of the hold and latch offset row), and 256 with the offset drawn within that
bound. The testbench keeps its own pointer, moved from the latch's decisions. Each trial
is checked for:

- every output low under reset,
- the chosen code, which must be the best code of the model with no offset, and within
  one LSB of it with an offset, and which must be the code that the testbench's pointed
  hold keeps,
- done after exactly 53 cycles (the limit is 80) and exactly 16 strobes,
- ``track_a`` and ``track_b`` never high together,
- a hold tracking code 0 from the rise of ``cal_en``, and each later code tracked from
  the edge that ends the previous strobe cycle, never on the pointed hold,
- each code after the first tracked for exactly two cycles, its track falling at the
  same instant as ``strobe`` rises, no track falling anywhere else, and ``strobe`` high
  for one cycle,
- the code moving only as a strobe cycle ends,
- tracks and strobes only with ``cal_en`` high, ``cal_en`` falling in the cycle in which
  done rises, and tracks and strobe low from then on,
- no output moving for 40 cycles after done.

Every failure is printed on a line of its own, starting with ``fail:``. The runner checks
that the final count equals the number of those lines, and fails on a run that does not
build, stops early or prints no count.

With the exponent lowered to 1.25 to 1.3, the neighbours lie only 4 to 5 mV apart and
the search still picks within one LSB in every trial. That variant was run once by hand
on a copy of the testbench and is not part of the bench.

Reset test
----------

tb/cal_search_reset_tb.sv drives ``rst_n`` and ``dec`` unknown for six clock cycles, then
asserts reset with ``dec`` still unknown for four cycles, and releases it with known,
seeded values on ``dec``. Every bit of the nine outputs is checked one nanosecond after
each rising clock edge and at each falling edge, from the assertion of reset to 120
cycles after its release, which covers the whole calibration and about 65 cycles past
done. Each unknown bit seen is counted and printed. On a scratch copy of the search in
which ``done`` was left out of the reset, the test printed ``unknown_outputs = 112``.

Planted faults
--------------

Two faults of signoff/halow_lna.toml are aimed at the logic bench (``spec:logic_bench``).
Each patch was applied with ``patch -p1`` to a copy of the worktree under /tmp, and
``python3 -m halow.logic`` was run on the copy before and after.

.. list-table::
   :header-rows: 1

   * - fault
     - slip
     - failures without, with
   * - search_comparison_inverted
     - the sense in which ``dec`` is read is inverted
     - 0, 10823
   * - search_pointer_unflipped
     - the pointer flips after code 0 only, so a winning code's hold tracks the next code
     - 0, 11088

Flow
----

flow/config.mk runs cal_search through OpenROAD-flow-scripts ($FLOW_HOME) on ihp-sg13g2,
with synthesis through Yosys's read_slang. The settings that differ from the platform's
defaults are listed below.

.. list-table::
   :header-rows: 1

   * - setting
     - value
     - reason
   * - CORNERS
     - slow fast
     - the flow repairs both corners, not the typical one
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - margin kept by the flow's hold repair
   * - DIE_AREA, CORE_AREA
     - 100 by 100 um, core 60 by 60 um
     - room for the power ring of the platform's grid
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - the Liberty fanout limit of 8 binds the clock tree too
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - no decap cells in the fill

flow/constraint.sdc sets a 50 ns clock (20 MHz), 0.2 ns setup and 0.05 ns hold
uncertainty, input and output delays of 0 to 10 ns on ``dec``, ``rst_n`` and every
output, a sg13g2_buf_4 driver on the inputs, 10 fF on the outputs, and derates of 0.95
early and 1.05 late.

After the flow, flow/flow.py counts the violations that the flow reports: detailed
routing DRC (5_2_route.json, checked against 5_route_drc.rpt), antenna nets and pins
after routing (checked against drt_antennas.log), and the slew, capacitance and fanout
violators of the final report. It then times 6_final.odb with the flow's 6_final.spef in
one OpenROAD session for each corner (slow: 1.08 V, 125 C; fast: 1.32 V, -40 C), with the
SDC read again, propagated clocks and the same derates, and requires check_setup to be
clean. Recovery and removal of the asynchronous reset are timed with setup and hold.

The SPEF comes from the flow's single OpenRCX rule set, so both corners use nominal
parasitics. The kit's minimal KLayout deck (the flow's ``make drc``) is not part of the
count. On the earlier four-cycle search it reported 15 findings, all of them density and
coverage rules of Activ, GatPoly, Metal1 to Metal5 and the two top metals, which the deck
judges over the whole layout or over 800 um windows. It was not run on the present
search.

Results
-------

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - logic failures, 768 trials
     - 0
   * - unknown output bits after reset
     - 0
   * - flow violations
     - 0
   * - worst setup slack
     - 38.13 ns (slow)
   * - worst hold slack
     - 0.107 ns (fast)
   * - cells after routing, without fill
     - 119, of which 23 flip-flops and 21 buffers added by timing repair
   * - flow wall time
     - 86 s with two cores

The testbench figures come from ``signoff sim signoff/halow_lna.toml logic`` and
``reset`` at tt in build/run-logic (RTL in Icarus). The flow figures come from
``signoff sim signoff/halow_lna.toml flow`` in build/run-logic, on the routed layout with
the flow's own extraction, and ``make flow`` gave the same figures in build/flow.
