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
is applied at the port while a square-law detector reads the tank. A sample-and-hold
keeps the best detector level so far (``held``), a second one freezes the present level
(``live``) while a StrongARM latch compares the two, and the search logic (cal_search)
steps the codes on a 20 MHz clock and keeps the best. The calibration path is then
powered down and the LNA runs alone.

::

              LG (Q 8)                      VDD ──┬─────────────┐
   port ─ Cdc ──┬──(((──── gate ┐               Ltank (Q 8)     │
   50 Ω   rfin  │               │  Cex          │               │
                │          M1 ──┤  ∥ Cgs   M2 ──┴── out ──┬── mixer load
                │               │                 │       ├── bank b[3:0]
   ibias ─ mirror ─ RG (rhigh) ─┘                 │       └── Cc ─ detector ─ det
                LS (Q 8) to VSS                   │                 │
                                                  │       sample ─ hold ─ held
   clk ─ cal_search (SV) ─ code[3:0], sample, strobe, cal_en  strobe ─ hold ─ live
              ▲                                   StrongARM (live, held) ─ dec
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
   * - sample
     - in
     - the held level tracks det while high
   * - strobe
     - in
     - latch clock; the live level is held from its rise to the end of the next sample
   * - cal_en
     - in
     - calibration path enable
   * - dec
     - out
     - latch decision, high when the live level exceeds the held level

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

Once ``rst_n`` rises, the search runs for exactly 69 clock cycles (3.45 us at 20 MHz).
It raises ``cal_en`` at the first clock and waits four cycles while the detector and the
bias settle. Each code from 0 to 15 then takes four cycles: two for the tank and the
detector to settle, one with ``strobe`` high, and one in which ``sample`` is pulsed when
``dec`` was high after the strobe. After code 15 the best code is applied, ``cal_en``
falls and ``done`` rises. The signals behave as follows.

.. list-table::
   :header-rows: 1
   :widths: 14 60

   * - signal
     - during calibration
   * - cal_en
     - high from the first clock after reset to the end; powers the detector, holds and
       latch
   * - code3 to code0
     - 0 during the wait, then 0 to 15 in steps of four cycles, then the best code
   * - det
     - detector output, rising with the tank swing at 900 MHz
   * - sample
     - high through the wait and the first code up to its strobe, so that the held level
       tracks the first code, which is always kept; afterwards one cycle after each
       strobe whose decision was high
   * - held
     - the best detector level so far
   * - strobe
     - one cycle high in the third cycle of each code
   * - live
     - follows det, and is held from the strobe to the end of the next sample so that the
       latch's kickback lands on both inputs alike
   * - dec
     - high when live exceeds held; read one cycle after the strobe edge
   * - done
     - high once the best code is applied

With ``cal_en`` low the calibration path draws under 1 uA (row ``cal_path_off``).

Results
-------

.. include:: datasheet_results.rst

Every row comes from the CI run of commit b854455, in which each testbench that holds
lna_core simulated it as extracted from its layout (capacitance only), with the coils
attached as lumped models.
Where the source reads "extracted core, calibration path schematic", the detector, holds
and latch were simulated from their schematics, because they are not drawn. The
``hold_offset`` row comes from a testbench that holds only the two holds and the latch,
so it is schematic alone, and ``core_gain`` is the lna_core configuration's own row on the
extracted core alone. signoff prints "met on the schematic" for the halow_lna rows, since
part of each testbench has no layout. The ``iip3`` row's description says schematic
because the specification asks for IIP3 on the schematic, but this run measured it with
the extracted core. Where a row has two limits, the least and the greatest figure over
the corners are given, with the corner of each.

The model rows come from the Verilog-A model (model/halow_lna.va), fitted at each corner
to the transistor AC at every code, the detector block alone at the tank amplitude and
.noise at the best code, all from the same netlists. The logic rows come from the search
in Icarus, and the flow rows from the search after the stock OpenROAD flow, timed at the
slow and fast corners with a 5% derate (Search logic document).

The calibration chose code 8 at tt, 4 at ss_cold and 13 at ff_hot. At ss_cold the best
code of the AC sweep is 5, so ``cal_code`` reads 1 LSB there.

Plots
-----

.. figure:: datasheet_gain.png

   Voltage gain from rfin to out at every code, one panel per corner, from the cal
   testbench's AC sweeps in the CI run of commit b854455 (extracted core, calibration path
   schematic). The heavy line is the code that the calibration chose at that corner.

.. figure:: datasheet_nf_s11.png

   Noise figure (.noise) and S11 across the band at the calibrated code of each corner,
   with the specification's limits, from the noise and ac testbenches in the CI run of
   commit b854455 (extracted core, calibration path schematic).

.. figure:: datasheet_calibration.png

   Calibration at tt in the CI run of commit b854455, whole circuit as transistors with
   the search in d_cosim (extracted core, calibration path schematic). The held level
   steps up while det rises towards code 8, then stays as det falls. The bumps on live
   and held at each strobe are the latch's kickback.

.. figure:: datasheet_offset.png

   Hold and latch offset of each of the 40 seeds at ss_cold and ff_hot, with the
   mean and 3 sigma bounds of the run and the limits, from the offset testbench in the
   CI run of commit b854455 (schematic). The testbench ramps the live level in steps of
   0.6 to 0.75 mV and takes the trip midway between two strobes, so the offsets fall on
   a few discrete values.

Every plot is made by ``make datasheet RUN=<run folder> RUN_NAME="<name>"``, which runs
halow/datasheet.py on a finished signoff run and also writes the results table. It reads
the lna_core run from beside the halow_lna one.

Drawn core
----------

Only lna_core is drawn. It contains M1 and M2, Cex, the fixed tank capacitor, the bank
with its switches and bias resistors, the bias mirror, and the decoupling capacitors. In
the same CI run it passed DRC with no violation and LVS with 88 devices and 14 ports
matched, with an area of 24683 um2 and 1029 fF of extracted wiring capacitance.

.. figure:: lna_core_layout.png

   lna_core, drawn from the layout of commit b854455 by ``make layout-png``. The bank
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

Limitations
-----------

One row of the specification's table is missed and stands in the pending list.

- ``held_error`` is missed at ss_cold, 1.97 mV against 1 mV (0.70 mV at tt and 0.16 mV
  at ff_hot). The detector's output network does not finish recharging the 1 pF hold
  within a sample, and det still carries a settling tail 100 ns after a code step. The
  attempts are in Design failures, section Detector and hold. The calibration still
  ends within one LSB of the best code at ss_cold, and the model's search with the
  offset at -6 mV picks the same code there.

Other limits of the design and of its verification:

- Power is bounded at tt only. The mirror ratio rises with the supply, and the LNA and
  bias draw 1.11 mW at ff_hot in the same CI run, and 1.113 mW at the crossing
  ff_hot_wcs.
- Only lna_core is drawn. The detector, holds and latch are simulated as schematics,
  and the extraction of lna_core holds capacitance only, with no wire resistance.
- The coils are series L and R with a Q of 8 at 900 MHz, with neither substrate
  capacitance nor self-resonance.
- The hold and latch offset is untrimmed.
