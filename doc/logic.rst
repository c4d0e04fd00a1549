Search logic
============

The calibration search (rtl/cal_search.sv) is verified in Icarus by two testbenches and
placed and routed by the kit's stock OpenROAD flow. All three are command benches of
signoff/halow_lna.toml with no corners, and each also runs by hand.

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

tb/cal_search_tb.sv runs the search against a model of the tank, detector and latch in
real numbers. For each trial a fixed seed draws the resonance position anywhere from code
0 to code 15, the detector rise at the peak (400 to 440 mV) and its exponent near the
peak (1.8 to 2.4 in amplitude). The detector level of each code follows a Lorentzian tank
with a half width of 7.5 codes (a loaded Q near 6) raised to that exponent. With the
resonance on a code, its neighbours then lie 6 to 9 mV lower and the next codes 18 to
26 mV lower. The detector output settles with a 10 ns lag after each code step. The live
hold freezes it while ``strobe`` is high, the held hold tracks it while ``sample`` is
high, and the latch decides 2 ns after the strobe edge and holds its decision on ``dec``.

There are 768 trials: 256 with no offset, 256 with the latch offset at +6 mV or -6 mV
(the bound of the hold and latch offset row), and 256 with the offset drawn within that
bound. Each trial is checked for:

- the chosen code, which must be the best code of the model with no offset, and within
  one LSB of it with an offset,
- done after exactly 69 cycles from the release of reset (the limit is 80),
- a sample after each strobe past the first code exactly when the live level exceeded
  the held level by more than the offset, with the code unchanged between the two, and
  no sample anywhere else once the first strobe has been made,
- strobes only with ``cal_en`` high, and ``cal_en`` falling in the cycle in which done
  rises,
- no output moving for 40 cycles after done.

Every failure is printed on a line of its own, starting with ``fail:``. The runner checks
that the final count equals the number of those lines, and fails on a run that does not
build, stops early or prints no count.

With the exponent lowered to the 1.25 to 1.3 that the detector shows at its peak, the
neighbours lie only 4 to 5 mV apart and the search still picks within one LSB in every
trial. That variant was run once by hand and is not part of the bench.

Reset test
----------

tb/cal_search_reset_tb.sv drives ``rst_n`` and ``dec`` unknown for six clock cycles, then
asserts reset with ``dec`` still unknown for four cycles, and releases it with known,
seeded values on ``dec``. Every output bit is checked one nanosecond after each rising
clock edge and at each falling edge, from the assertion of reset to 120 cycles after its
release, which covers the whole calibration and about 50 cycles past done. Each unknown bit
seen is counted and printed. On a scratch copy of the search in which ``done`` was left
out of the reset, the test printed ``unknown_outputs = 144``.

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
count. On this block it reports 15 findings, all of them density and coverage rules of
Activ, GatPoly, Metal1 to Metal5 and the two top metals, which the deck judges over the
whole layout or over 800 um windows. With the flow's metal fill (USE_FILL = 1) the two
top metal findings go and 13 remain.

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
     - 38.42 ns (slow)
   * - worst hold slack
     - 0.113 ns (fast)
   * - cells after routing, without fill
     - 104, of which 22 flip-flops and 19 buffers added by timing repair
   * - flow wall time
     - 70 to 80 s with two cores

The testbench figures come from ``signoff sim signoff/halow_lna.toml logic`` and
``reset`` at tt in build/run-logic (RTL in Icarus). The flow figures come from
``signoff sim signoff/halow_lna.toml flow`` in build/run-logic, on the routed layout with
the flow's own extraction, and ``make flow`` gave the same figures in build/flow.
