Planted faults
==============

A planted fault is a patch that the faults check of signoff applies to a copy of the
project, never a switch in the design. The check rebuilds what the patch touches and
runs the named check on the copy. The fault counts as caught only when that check fails
on the copy and passes on the project as committed. The first lines of every patch say
that it is a deliberate test bug.

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - build
     - fails
     - without the patch
     - with the patch
   * - missing_bank_via
     - tests/faults/missing_bank_via.patch
     - make layout
     - lvs of lna_core
     - pass, 97 devices and 14 ports match
     - fail, 61 nets in the layout against 60 in the schematic
   * - bank_resistor_to_bit
     - tests/faults/bank_resistor_to_bit.patch
     - make layout
     - ``bank_static`` row of the power testbench, -1 to 1 uA
     - met, -0.36 to 0.0002 uA (-0.0018 uA at tt)
     - missed, 3.94 to 9.83 uA (6.08 uA at tt)
   * - search_comparison_inverted
     - tests/faults/search_comparison_inverted.patch
     - none, the testbench compiles the RTL
     - ``logic_bench`` row of the logic testbench, 0 failures
     - met, 0 failures in 768 trials
     - missed, 10823 failures
   * - search_pointer_unflipped
     - tests/faults/search_pointer_unflipped.patch
     - none, the testbench compiles the RTL
     - ``logic_bench`` row of the logic testbench, 0 failures
     - met, 0 failures in 768 trials
     - missed, 11088 failures
   * - bank_bit1_extra_unit
     - tests/faults/bank_bit1_extra_unit.patch
     - make layout
     - ``model_bits`` row of the model_bank testbench, at most 0.25 LSB
     - met, 0.0025 to 0.0044 LSB
     - missed, 0.931 to 0.936 LSB

The figures in the table come from the CI run of commit a0d4c7b on a clean clone: the
figures without the patch from its rows, over tt, ss_cold and ff_hot, and those with the
patch from its faults check, which ran each named row at the same three corners on the
patched copy and found all four halow_lna faults caught in 56 s. The missing bank via
was caught by lvs in the lna_core run of the same CI. The sections below name the
earlier runs in which each fault was first checked.

missing_bank_via
----------------

The patch leaves out the Metal2 to Metal5 via stack that joins the switch drain of the
bank unit at row 0, column 0 (a bit 3 unit) to the bottom plate of its capacitor. The
plate then floats, and LVS finds the plate and the switch drain as two nets where the
schematic has one. DRC still passes on the patched layout, so only LVS can catch it.

The figures come from the whole run of signoff/lna_core.toml in build/run-layout2 on
the extracted layout, whose faults check reported the fault caught by lvs. The same
result was seen in a scratch copy of the project, patched and rebuilt with
``make layout`` and checked with ``--only drawn`` in build/run-fault, and LVS passed
there again once the patch was reversed.

bank_resistor_to_bit
--------------------

The patch returns the 180 kohm bias resistor of the bank unit at row 0, column 0 (a bit
3 unit) to b3 instead of bn3, in the layout script and in the schematic together, so the
drawn core still matches its schematic and every testbench simulates the faulty
extracted core. With bit 3 set the switch holds the resistor's lower end near ground
while the code buffer holds its upper end at the supply. Code 15 then draws about 6 uA
more than code 0, where a correct bank draws the same current at both codes. The power
testbench prints that difference as ``bank_static_ua``.

The figures come from ``signoff sim signoff/halow_lna.toml power --corner tt
--samples 0`` on the extracted core, in build/run-main without the patch and in
build/run-fault in a scratch copy with the patch applied and ``make layout`` rerun. The
patched layout still passed ``signoff run signoff/lna_core.toml --only lvs`` there.

search_comparison_inverted
--------------------------

The patch inverts the sense in which rtl/cal_search.sv reads ``dec`` through its pointer.
The first code is still kept, but every later code is taken as the winner when the latch
says that its level is not above the best so far, so the pointer follows the detector
downhill and the search ends on a code far from the resonance. The logic testbench
reports a wrong pointer, a wrong tracking hold or a wrong final code in every trial.

No build is needed, because the logic testbench compiles the RTL on every run. The
cosim library of the cal testbench is left stale under the patch, which is harmless
because only the failing row is simulated under a fault.

The figures come from ``python3 -m halow.logic`` (RTL in Icarus) in a scratch copy of
the project with the patch applied, and in the project without it.

search_pointer_unflipped
------------------------

The pointer names the hold that keeps the best level, and it must flip whenever the code
under test wins, so that the hold that kept the old best tracks the next code. The patch
flips it after the first code only. Hold A then keeps the level of code 0, every later
code is tracked on hold B and compared with code 0 alone, and the search ends on the
last code that beat code 0. The logic testbench keeps its own pointer from ``dec`` and
flags the hold that tracks against it, and the final code against the model's best.

The figures come from ``python3 -m halow.logic`` in a scratch copy of the project with
the patch applied, and in the project without it.

bank_bit1_extra_unit
--------------------

The patch turns the dummy unit of the bank, at row 1, column 2 of the array, into a third
unit of bit 1, in the layout script and in the schematic together, so the drawn core still
matches its schematic. Bit 1 then switches three units, and the step from code 7 to code 8
nearly vanishes. The model_bank testbench (``python3 -m halow.model bank``) runs the
model testbench's block runs (lna_core alone at every code, the load on out and the port)
and its tank fit, fits one unit capacitance to the bank and then the capacitance of each
bit by least squares over the 16 codes, and prints each bit's error in units. The
one-unit fit absorbs a small part of the extra unit, so bit 1 reads 0.93 units heavy and
the other bits up to 0.18 units light. On the whole-LNA fit that this replaced, the
faulty bank also moved the model's detector level 12.5 mV away from the transistors',
which the ``model_detector`` row missed as well.

The figures come from ``signoff sim`` of the model_bank testbench at tt on the extracted
core of commit 4a02b49 with the block fit, in a scratch copy with the patch applied and
``make layout`` rerun (0.93 LSB in bit 1), and without the patch (0.0032 LSB). In the CI
run of commit a0d4c7b the faults check read 0.931 to 0.936 LSB with the patch over the
three corners, and ``model_bits`` read 0.0025 to 0.0044 LSB without it.

