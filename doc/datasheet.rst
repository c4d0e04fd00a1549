ammis-halow datasheet
=====================

ammis-halow is a low-noise amplifier for the 863 to 930 MHz band of an IEEE 802.11ah
receiver on IHP SG13G2, drawing under 1 mW at the typical corner. A telescopic cascode of
sg13_lv nMOS (M1 and M2) with inductive source degeneration drives an LC tank on ``out``.
The tank capacitance contains a 4-bit binary bank of cap_cmim units with sg13_lv
switches, so the resonance can be stepped by about 10 MHz a code. A cap_cmim (Cex)
across the gate and source of M1 sets the input match, and a current mirror fed from
``ibias`` biases M1 through an rhigh resistor (RG). The three coils (LG, LS and Ltank)
are lumped models with a Q of 8 at 900 MHz and are placed outside the drawn core.

At start-up the tank is tuned by its own calibration path. A 900 MHz tone at -25 dBm
is applied at the port while a square-law detector reads the tank. Two identical
sample-and-holds, hold A and hold B, keep the best detector level so far and the level
of the code under test, a StrongARM latch compares them, and the search logic
(cal_search) steps the codes on a 20 MHz clock and keeps the best. A pointer in the
search names the hold that keeps the best; when the code under test wins, the pointer
flips to the hold that tracked it, so no level is ever copied from one hold to the other.
The calibration path is then powered down and the LNA runs alone.

::

              LG (Q 8)                      VDD ──┬─────────────┐
   port ─ Cdc ──┬──(((──── gate ┐               Ltank (Q 8)     │
   50 Ω   rfin  │               │  Cex          │               │
                │          M1 ──┤  ∥ Cgs   M2 ──┴── out ──┬── mixer load
                │               │                 │       ├── bank b[3:0]
   ibias ─ mirror ─ RG (rhigh) ─┘                 │       └── Cc ─ detector ─ det
                LS (Q 8) to VSS                   │              ├─ hold A (track_a) ─ a
   clk ─ cal_search (SV) ─ code, track_a, track_b, strobe, cal_en └─ hold B (track_b) ─ b
              ▲                                   StrongARM (a, b) ─ dec
              └──────────────────────────────────────────────────────┘

Ports
-----

The ports below are those of the top level, halow_lna. The search logic is a separate
block that drives the code and control pins and reads ``dec``.

.. list-table::
   :header-rows: 1
   :widths: 18 10 60

   * - port
     - direction
     - function
   * - rfin
     - in
     - RF input, reached from the 50 ohm port through a DC block of 15 pF (cap_cmim)
   * - out
     - out
     - tank node, loaded by the mixer input
   * - ibias
     - in
     - reference current into the pin, with up to 1 pF on the pin
   * - vdd, vss
     - supply
     - LNA, bias mirror and code buffers
   * - vdd_cal
     - supply
     - detector, holds and latch only, at the level of vdd
   * - code3 to code0
     - in
     - bank code; code 0 gives the highest resonance
   * - track_a, track_b
     - in
     - hold A or hold B follows det while high; never both
   * - strobe
     - in
     - latch clock, delayed inside the top level so that the tracking hold opens first
   * - cal_en
     - in
     - calibration path enable
   * - dec
     - out
     - latch decision, high when hold A's level exceeds hold B's

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 30

   * - parameter
     - value
   * - supply (vdd and vdd_cal)
     - 1.08 to 1.32 V
   * - temperature
     - -20 to 85 C
   * - reference current (ibias)
     - 44 uA
   * - logic clock during calibration
     - 20 MHz
   * - calibration tone at the port
     - 900 MHz, -25 dBm
   * - source and load
     - 50 ohm port, mixer input on out

The figures are judged at three corners of process, supply, temperature and
passives. The passive corners (res, cap and hbt) move together.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 14 20

   * - corner
     - process
     - supply
     - temperature
     - passives
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.08 V
     - -20 C
     - wcs
   * - ff_hot
     - ff
     - 1.32 V
     - 85 C
     - bcs

Start-up and calibration
------------------------

The search logic must be held in reset (``rst_n`` low) for at least 4 us after vdd and
ibias are valid. The gate of M1 charges the DC block and the gate capacitance through
RG, and ten of these time constants (3.3 us at tt) settle it within a millivolt at every
corner.

Once ``rst_n`` rises, the search runs for exactly 53 clock cycles (2.65 us at 20 MHz).
It raises ``cal_en`` and ``track_a`` at the first clock and waits four cycles while the
detector and the bias settle, with hold A tracking code 0. Each code from 0 to 15 then
takes three cycles. The code steps, and the hold that the pointer does not name tracks
det for two cycles. On the third the strobe rises and that hold's track falls on the same
edge; the top level opens the hold one gate after the edge and fires the latch one delay
cell later, so the latch's kickback lands on two floating holds. At the next edge the
search reads ``dec`` through its pointer. The first code is kept unread; for every later
code the pointer flips to the tracking hold when its level exceeds the kept one. After
code 15 the best code is applied, ``cal_en`` falls and ``done`` rises. The signals
behave as follows.

.. list-table::
   :header-rows: 1
   :widths: 14 60

   * - signal
     - during calibration
   * - cal_en
     - high from the first clock after reset to the end; powers the detector, holds and
       latch
   * - code3 to code0
     - 0 during the wait, then 0 to 15 in steps of three cycles, then the best code
   * - det
     - detector output, rising with the tank swing at 900 MHz
   * - track_a, track_b
     - the hold that the pointer does not name tracks det from its code step to the
       strobe; hold A tracks code 0 through the wait
   * - a, b
     - the outputs of hold A and hold B; the one that the pointer names keeps the best
       level so far, the other the level of the code under test
   * - strobe
     - one cycle high in the third cycle of each code
   * - dec
     - high when hold A's level exceeds hold B's; read at the clock edge that ends the
       strobe
   * - done
     - high once the best code is applied

With ``cal_en`` low the calibration path draws under 1 uA (row ``cal_path_off``).

Results
-------

.. include:: datasheet_results.rst

Every row comes from the CI run of commit cf9fd57, in which every testbench simulated
lna_core, the detector, the holds and the latch as extracted from their layouts
(capacitance only), with the coils attached as lumped models and the kit's standard
cells between the logic and the analog pins from their SPICE netlist. lna_core, the
detector and the latch are simulated with parallel fingers merged into devices no larger
than the schematic's, and lna_core keeps its fingers on the tank's nets apart (README,
Drawn blocks). The ``hold_offset``, ``hold_offset_top``, ``hold_droop`` and
``hold_droop_far`` rows come from testbenches that hold the two holds, the latch and a
copy of the detector's output network built from kit devices in the testbench, and
``core_gain`` is the lna_core configuration's own row on the extracted core alone.
signoff prints "met on the schematic" for a row whose testbench holds a cell with no
layout, here the kit's standard cells. The ``iip3`` row's description says schematic
because the specification asks for IIP3 on the schematic, but this run measured it with
the extracted blocks. Where a row has two limits, the least and the greatest figure over
the corners are given, with the corner of each.

The model rows come from the Verilog-A model (model/halow_lna.va), fitted at each corner
to block runs from the same netlists (lna_core alone at every code, the load on out, the
port, the detector block at the tank amplitude and one hold) with the coils as drawn, and
compared with the whole LNA's AC and noise. The model predicts the gain, resonance, noise
figure and detector level against code, and the search's code under offset and between
codes. Its peak gain is compared with the whole LNA's AC at the best code
(``model_agreement``) and at every code (the worst printed beside it), and its noise
figure with the transistors' at the best code. The logic rows come from the search
in Icarus, and the flow rows from the search after the stock OpenROAD flow, timed at the
slow and fast corners with a 5% derate (Search logic document).

The calibration chose code 9 at tt, 5 at ss_cold and 13 at ff_hot, each in 53 cycles.
At ss_cold and ff_hot that is the best code of the AC sweep. At tt codes 8 and 9 differ
by 0.004 dB at 900 MHz in the AC sweep, and the detector put code 9 1.5 mV higher, so the
chosen code is one LSB from the AC best, inside ``cal_code``. The cal transient ran the
trapezoidal rule at a reltol of 1e-6, at which det at each strobe is within 1 mV of a
run at a tenth of that tolerance (doc/crossings.rst). The earlier runs at gear and 1e-4
chose code 4 at ss_cold. The level of each hold at its strobe lay within 0.13 mV of det
settled before that strobe at every corner (``held_error``). The detector rows ran at -20
and 85 C at each corner, and their corner names the temperature.

``hold_droop_far`` is met since the latch's clock became self-timed: the latch resets
once it has decided, so the kept hold's nMOS input device no longer sits discharged
under the held gate for the rest of the strobe. Before, the kept hold lost 3.63 mV over
16 codes at ff_hot through that device's gate current (doc/failures.rst).

Plots
-----

.. figure:: datasheet_gain.png

   Voltage gain from rfin to out at every code, one panel per corner, from the cal
   testbench's AC sweeps in the CI run of commit cf9fd57 (every block extracted). The heavy line is the code that the calibration chose at that corner.

.. figure:: datasheet_nf_s11.png

   Noise figure (.noise) and S11 across the band at the calibrated code of each corner,
   with the specification's limits, from the noise and ac testbenches in the CI run of
   commit cf9fd57 (every block extracted).

.. figure:: datasheet_calibration.png

   Calibration at tt in the CI run of commit cf9fd57, whole circuit as transistors with
   the search in d_cosim (every block extracted). Hold A tracks
   code 0 through the wait; from then on the two holds take turns as the pointer flips at
   each code that wins, up to code 9, after which hold B keeps code 9's level while hold
   A tracks every later code. The small steps on both holds at each strobe are the
   latch's kickback and the pedestal.

.. figure:: datasheet_offset.png

   Hold and latch offset of each of the 40 seeds at ss_cold and ff_hot, with the
   mean and 3 sigma bounds of the run and the limits, from the offset testbench in the
   CI run of commit cf9fd57 (holds and latch extracted). The testbench ramps the tracking hold's level in
   steps of 0.8 mV and takes the trip midway between two strobes, so the offsets
   fall on a few discrete values.

Every plot is made by ``make datasheet RUN=<run folder> RUN_NAME="<name>"``, which runs
halow/datasheet.py on a finished signoff run and also writes the results table. It reads
the lna_core run from beside the halow_lna one.

Drawn core
----------

All four analog blocks are drawn. lna_core contains M1 and M2, Cex, the fixed tank
capacitor, the bank with its switches and bias resistors, the bias mirror, the cascode
gate's bias branch, and the decoupling capacitors. In the same CI run every block passed
DRC with no violation, LVS and extraction (capacitance only):

.. list-table::
   :header-rows: 1

   * - block
     - LVS devices and ports
     - area
     - wiring
   * - lna_core
     - 97 and 14
     - 24683 um2
     - 1041 fF
   * - detector
     - 38 and 6
     - 25241 um2
     - 720 fF
   * - sample_hold
     - 15 and 6
     - 2310 um2
     - 81 fF
   * - strongarm
     - 60 and 6
     - 10154 um2
     - 580 fF

.. figure:: lna_core_layout.png

   lna_core, drawn from the layout of commit a0d4c7b by ``make layout-png``. The bank
   array is on the left and the input row of M1, the mirror and M2 beside the larger
   capacitors on the right.

The layout is matched where the bank's steps and the mirror ratio depend on it:

- The 15 bank units and one dummy unit form a 4 x 4 common-centroid array, with bits 1
  to 3 point-symmetric about the centre and bit 0 and the dummy in two of the four centre
  cells. A ring of dummy cap_cmim surrounds the array, and each unit's switch and bias
  resistor sit beside it in the same orientation.
- M1 is drawn as four groups of eight fingers in one row, with a dummy finger at each
  end. Each of the three gaps between the groups holds three of the mirror's nine strings
  of three series fingers, so the row is symmetric about its middle block and M1 and the
  mirror device share one centroid.
- The cascode gate's bias branch (the copy of the reference, its pMOS pair and the two
  diode strings) sits between the cascode gate capacitor and the loop capacitor. Its
  diodes are strings of M1's finger length, so the cascode gate follows M1 and M2 over
  process and temperature.

Limitations
-----------

Every row of the specification is met, and the pending list is empty. The limits of the
design and of its verification:

- Power is bounded at tt only, at 1.08, 1.2 and 1.32 V. At 1.32 V the LNA and bias draw
  0.988 mW, 12 uW under the bound, and, in the CI run of commit a0d4c7b, 1.059 mW at
  mean plus 3 sigma of 40 seeds and 0.919 mW at ff_hot, which no row bounds.
- The figures of this datasheet come from the CI run of commit cf9fd57 on the drawn
  blocks. There lna_core is simulated with M1's fingers merged into four devices of
  eight, and at ff_hot its S11 reads -12.28 dB against -13.77 dB on Magic's netlist of
  the same layout (doc/failures.rst). Every extraction holds capacitance only, with no
  wire resistance.
- The coils are series L and R with a Q of 8 at 900 MHz, with neither substrate
  capacitance nor self-resonance.
- The hold and latch offset is untrimmed. On the drawn holds and latch its mean and
  3 sigma over 40 seeds lie within -2.59 to 3.08 mV (ff_hot), and within -3.60 to
  3.99 mV with both inputs at the top of the detector's range (ss_cold). Earlier, on the
  schematic latch with its devices in another netlist order, the top of the range read
  -2.11 to 6.60 mV over 40 seeds, part of it a one-off step of hold A at the latch's
  first firing, which the offset testbench now takes before A's strobe as the search
  does (doc/design_review.rst, R37).
