Crossings
=========

The locked corners (tt, ss_cold and ff_hot) pair slow transistors with low supply, cold
and high passives, and fast transistors with high supply, hot and low passives. The
specification's ranges also allow the crossings below, which run outside CI with
``make crossings`` from crossings/halow_lna.toml. That file holds the crossing corners,
the same testbenches and the project's rows, and includes the locked limits, so the
specification's rows are judged as in CI. Each section names the run and the circuit
that its figures come from; the current runs come first, and the earlier ones follow
under a heading of their own.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 30

   * - crossing
     - process
     - supply
     - temperature
     - passives (res, cap, hbt)
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - -20 C
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs
   * - sf_cold
     - sf
     - 1.08 V
     - -20 C
     - typical
   * - fs_hot
     - fs
     - 1.32 V
     - 85 C
     - typical

The first three crossings run the testbenches of lna_core (ac, noise, power, bank and
loop) and the detector testbench, which holds the detector and the held hold. The
skewed crossings run the offset testbench, which holds both holds and the latch, with
12 seeds each, because the latch and holds pair nMOS against pMOS devices.

Drawn calibration path
----------------------

``make crossings CROSSINGS_OUT=build/run-crossings`` ran again on a clean clone of commit
e2ee3be, with all four blocks extracted from their layouts (lna_core, the detector and the
latch with parallel fingers merged, lna_core merged whole, which put its tank's codes up
to 7.4 MHz higher than the current netlist; the ac, noise, bank and detector rows below
were rerun on commit cf9fd57, and the loop, power and offset rows come from e2ee3be).
It shared the 8 cores with five cal transients. Every row was met but one:
bank_step_max at ff_hot_wcs, 12.24 MHz against at most 12, so ``make crossings`` ended
with an error. The cause was the merge itself: merged, lna_core's bank switches and
cascode carry other junction capacitance on the tank (doc/failures.rst, "Tuning moved
with lna_core merged"). The bank, ac, noise and detector testbenches ran again at the three crossings on commit
cf9fd57, which keeps those fingers apart (``signoff sim crossings/halow_lna.toml BENCH
--corner CORNER -j 2``, run build/run-crossings of a clean clone), and met every row;
the bank rows give both figures. The column "last run" gives the same figure from the superseded table
further down (the calibration path as schematics with estimated wire loads, lna_core
extracted, on an earlier commit before the cascode gate's bias branch).

.. list-table::
   :header-rows: 1
   :widths: 10 12 32 14 10 22

   * - testbench
     - crossing
     - figure
     - row
     - result
     - last run
   * - ac
     - ff_hot_low
     - gain 20.16 dB, S11 -12.24 dB, reverse gain -49.0 dB
     - gain, s11
     - met
     - gain 20.63 dB, S11 -13.86 dB
   * - ac
     - ss_cold_bcs
     - gain 20.82 dB, S11 -12.18 dB, reverse gain -51.1 dB
     - gain, s11
     - met
     - gain 20.75 dB, S11 -13.96 dB
   * - ac
     - ff_hot_wcs
     - gain 19.15 dB, S11 -14.19 dB, reverse gain -51.1 dB
     - gain, s11
     - met
     - gain 19.31 dB, S11 -13.68 dB
   * - noise
     - ff_hot_low
     - 3.69 dB
     - nf
     - met
     - 3.68 dB
   * - noise
     - ss_cold_bcs
     - 2.62 dB
     - nf
     - met
     - 2.81 dB
   * - noise
     - ff_hot_wcs
     - 4.31 dB
     - nf
     - met
     - 4.20 dB
   * - bank
     - ff_hot_low
     - span 155.0 MHz, steps 8.23 to 9.23 MHz (160.0 MHz, 8.47 to 9.52 MHz merged whole)
     - bank_span, bank_step_min, bank_step_max
     - met
     - span 154.0 MHz, steps 8.18 to 9.45 MHz
   * - bank
     - ss_cold_bcs
     - span 155.1 MHz, steps 8.23 to 9.23 MHz (160.1 MHz, 8.47 to 9.52 MHz merged whole)
     - bank_span, bank_step_min, bank_step_max
     - met
     - span 154.7 MHz, steps 8.21 to 9.50 MHz
   * - bank
     - ff_hot_wcs
     - span 151.7 MHz, steps 9.58 to 11.85 MHz (156.0 MHz, 9.52 to 12.24 MHz merged whole)
     - bank_span, bank_step_min, bank_step_max
     - met (missed merged whole)
     - span 150.4 MHz, steps 9.50 to 11.75 MHz
   * - loop
     - ff_hot_low
     - 61.7 degrees at 11.1 MHz
     - bias_loop_margin
     - met
     - 58.9 degrees
   * - loop
     - ss_cold_bcs
     - 65.7 degrees at 22.1 MHz
     - bias_loop_margin
     - met
     - 64.0 degrees
   * - loop
     - ff_hot_wcs
     - 65.1 degrees at 10.7 MHz
     - bias_loop_margin
     - met
     - 62.6 degrees
   * - power
     - ff_hot_low
     - 0.740 mW, ratio 14.54, calibration path 0.228 uA, bank static -0.34 uA
     - cal_path_off, bank_static
     - met
     - 0.802 mW, ratio 15.86, 0.16 uA
   * - power
     - ss_cold_bcs
     - 0.762 mW, ratio 15.01, calibration path 0.0004 uA, bank static 0.0002 uA
     - cal_path_off, bank_static
     - met
     - 0.683 mW, ratio 13.36, 0.0002 uA
   * - power
     - ff_hot_wcs
     - 0.936 mW, ratio 15.07, calibration path 0.263 uA, bank static -0.36 uA
     - cal_path_off, bank_static
     - met
     - 1.113 mW, ratio 18.16, 0.19 uA
   * - detector
     - ff_hot_low
     - rise 453.8 mV, ripple 0.23 mV, settling 0.009 mV, acquisition 0.004 mV, pedestal 0.057 mV
     - detector rows
     - met
     - rise 403.4 mV
   * - detector
     - ss_cold_bcs
     - rise 605.3 mV, ripple 0.66 mV, settling 0.062 mV, acquisition 0.019 mV, pedestal 0.040 mV
     - detector rows
     - met
     - rise 497.6 mV
   * - detector
     - ff_hot_wcs
     - rise 512.4 mV, ripple 0.10 mV, settling 0.074 mV, acquisition 0.010 mV, pedestal 0.150 mV
     - detector rows
     - met
     - rise 501.9 mV
   * - offset
     - sf_cold
     - -3.39 to 2.86 mV (mean and 3 sigma, 12 seeds)
     - hold_offset_skew
     - met
     - -3.88 to 4.51 mV
   * - offset
     - fs_hot
     - -3.46 to 3.06 mV (mean and 3 sigma, 12 seeds)
     - hold_offset_skew
     - met
     - -3.43 to 4.50 mV

The largest step at ff_hot_wcs is the one that crosses the top of the band (code 0 at
960.2 MHz there on commit cf9fd57); a step counts where either of its codes lies in the
band. For a fixed unit and coil the step at a given frequency grows as the cube of the
frequency and in proportion to the unit, so the window of 8 to 12 MHz has to hold the
band's ratio (about 1.3 in the cube, counting the step across each edge) times the
spread of the unit over the capacitor corners, and its margins at the ends are thin:
0.15 MHz at ff_hot_wcs and 0.23 MHz at the bcs crossings.

Cal testbench at the three start points
---------------------------------------

The cal testbench ran to the end at the three points where the transient's operating
point at 1e-6 had failed, and at ss_cold on two mismatch seeds, each in its own run
folder of a clean clone of commit e2ee3be, every block extracted (lna_core, the
detector and the latch with merged fingers): ``signoff sim signoff/halow_lna.toml cal
--corner ss_cold --at vdd=1.32`` (build/run-cal-ss-1v32), ``--corner tt --at vdd=1.08
--at temp=85`` (build/run-cal-tt-1v08-85), ``--corner ss_cold --samples 2 -j 2``
(build/run-cal-ss2, which runs the corner without mismatch first) and ``--corner tt``
(build/run-cal-tt) for the time. Five transients ran at once with two to four other
simulations on the 8 cores. In that commit lna_core's M1 was one merged device of 32
fingers; the commit after it keeps four devices of eight, which changes no nominal
figure but draws M1's mismatch otherwise, so the seeds' draws differ from the current
circuit's. The operating point at the configuration's reltol and the held start at 1e-6
converged at every point, and every transient ran to the search's end. These runs held
the coils' inner nodes and the supplies at the start too, so the coils started with no
current; the current deck leaves those nodes free (doc/failures.rst, "Held start with the
coils empty"), and its runs at the same points follow the table. In both, lna_core's
bank switches and cascode were merged, which put the tank's codes up to 7.4 MHz higher
than on the current netlist (doc/failures.rst, "Tuning moved with lna_core merged");
each run's AC best code comes from its own netlist.

.. list-table::
   :header-rows: 1

   * - point
     - cycles
     - code
     - AC best code
     - peak
     - in-band gain
     - held_error
     - time points
     - analysis
   * - tt
     - 53
     - 9
     - 9
     - 900 MHz
     - 21.22 dB
     - 0.063 mV
     - 598958
     - 3253 s
   * - ss, 1.32 V, -20 C (wcs passives)
     - 53
     - 5
     - 5
     - 902 MHz
     - 21.05 dB
     - 0.062 mV
     - 604675
     - 3142 s
   * - tt, 1.08 V, 85 C
     - 53
     - 9
     - 9
     - 898 MHz
     - 20.84 dB
     - 0.063 mV
     - 594689
     - 3095 s
   * - ss_cold, no mismatch
     - 53
     - 5
     - 5
     - 901 MHz
     - 20.90 dB
     - 0.078 mV
     - 597033
     - 3112 s
   * - ss_cold, seed 1
     - 53
     - 5
     - 5
     - 901 MHz
     - 20.95 dB
     - 0.071 mV
     - 596384
     - 3191 s
   * - ss_cold, seed 2
     - 53
     - 5
     - 5
     - 901 MHz
     - 20.90 dB
     - 0.117 mV
     - 597179
     - 3326 s

Every run met every cal row. At tt the transient took 3253 s of analysis, 5.4 ms a time
point, beside seven to eight other simulations; that netlist had lna_core merged whole.

With the current start (the coils and supplies left free), the same points ran again on
a clean clone of commit 6497bb9 (runs of the same names, at the lowest priority beside
two CI runs), and the CI run of that commit ran ss_cold without mismatch:

.. list-table::
   :header-rows: 1

   * - point
     - cycles
     - code
     - AC best code
     - peak
     - in-band gain
     - held_error
   * - ss, 1.32 V, -20 C (wcs passives)
     - 53
     - 5
     - 5
     - 901 MHz
     - 21.04 dB
     - 0.062 mV
   * - tt, 1.08 V, 85 C
     - 53
     - 9
     - 9
     - 898 MHz
     - 20.84 dB
     - 0.064 mV
   * - ss_cold, no mismatch
     - 53
     - 5
     - 5
     - 900 MHz
     - 20.88 dB
     - 0.078 mV
   * - ss_cold, seed 1
     - 53
     - 5
     - 5
     - 900 MHz
     - 20.87 dB
     - 0.072 mV

Seed 2 with the current start and the run at a reltol of 1e-7 at ss_cold had not ended
when this was written. In the CI run of commit cf9fd57 (the tank's fingers apart) the
cal rows were met at tt, ss_cold and ff_hot with codes 9, 5 and 14, each the AC best code.

Check at a tenth of the tolerance
   The check of each strobe's level against a run at a reltol of 1e-7 at ss_cold did not
   start with that commit's held start: the transient stopped at 0.4 ps with "timestep
   too small" on the current of vsup_cal (doc/failures.rst, "Held start with the coils
   empty"). With the coils and supplies left free its first 2 ns ran by hand; the whole
   run, started at the lowest priority on commit 6497bb9, had not ended when this was
   written, so the check on the drawn blocks stands open.

Calibration tone on the drawn blocks
------------------------------------

``make cal-tone`` was not run whole on the drawn blocks. Of its nine runs, two ran by
hand on a clean clone of commit dbd5249 (lna_core merged with the tank's fingers, the
start that held the coils empty) at the lowest priority: ss_cold at -28 dBm
(``HALOW_TONE_DBM=-28``, run build/run-cal-tone/ss_cold-28) chose code 5, the AC best
code, with 20.89 dB in band and held_error 0.072 mV, and ss, 85 C, 1.08 V (run
build/run-cal-tone/ss_hot) chose code 5, the AC best code, with 20.31 dB and 0.141 mV.
Its points at ss, 1.32 V, -20 C and at tt, 1.08 V, 85 C are the runs of the three
start points above. The six runs at -28 and -22 dBm at tt and ff_hot and at -22 dBm at
ss_cold were not made.

Earlier runs
------------

The sections below come from runs before this session's, most of them with the detector,
holds and latch as schematics with estimated wire loads. A case rerun above (the
crossings, the cal testbench at the three start points and the calibration tone runs
listed there) is superseded by that run; the other cases below (the detector start-up,
the comparison of the cal transient's starts and its convergence against a tenth of the
tolerance) have not been rerun on the drawn blocks, and their figures stand for the
circuit named in each.

Results with the calibration path as schematics
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 12 16 30 14 10

   * - testbench
     - crossing
     - figure
     - row
     - result
   * - ac
     - ff_hot_low
     - gain 20.63 dB, S11 -13.86 dB, reverse gain -46.3 dB
     - gain, s11
     - met
   * - ac
     - ss_cold_bcs
     - gain 20.75 dB, S11 -13.96 dB, reverse gain -49.1 dB
     - gain, s11
     - met
   * - ac
     - ff_hot_wcs
     - gain 19.31 dB, S11 -13.68 dB, reverse gain -47.7 dB
     - gain, s11
     - met
   * - noise
     - ff_hot_low
     - 3.68 dB
     - nf
     - met
   * - noise
     - ss_cold_bcs
     - 2.81 dB
     - nf
     - met
   * - noise
     - ff_hot_wcs
     - 4.20 dB
     - nf
     - met
   * - bank
     - ff_hot_low
     - span 154.0 MHz, steps 8.18 to 9.45 MHz
     - bank_span, bank_step_min, bank_step_max
     - met
   * - bank
     - ss_cold_bcs
     - span 154.7 MHz, steps 8.21 to 9.50 MHz
     - bank_span, bank_step_min, bank_step_max
     - met
   * - bank
     - ff_hot_wcs
     - span 150.4 MHz, steps 9.50 to 11.75 MHz
     - bank_span, bank_step_min, bank_step_max
     - met
   * - loop
     - ff_hot_low
     - 58.9 degrees at 12.0 MHz
     - bias_loop_margin
     - met
   * - loop
     - ss_cold_bcs
     - 64.0 degrees at 24.6 MHz
     - bias_loop_margin
     - met
   * - loop
     - ff_hot_wcs
     - 62.6 degrees at 11.7 MHz
     - bias_loop_margin
     - met
   * - power
     - ff_hot_low
     - 0.802 mW, ratio 15.86, calibration path 0.16 uA, bank static -0.34 uA
     - cal_path_off, bank_static
     - met
   * - power
     - ss_cold_bcs
     - 0.683 mW, ratio 13.36, calibration path 0.0002 uA, bank static 0.0005 uA
     - cal_path_off, bank_static
     - met
   * - power
     - ff_hot_wcs
     - 1.113 mW, ratio 18.16, calibration path 0.19 uA, bank static -0.36 uA
     - cal_path_off, bank_static
     - met
   * - detector
     - ff_hot_low
     - rise 403.4 mV, ripple 0.30 mV, settling 0.021 mV, acquisition 0.18 mV, pedestal 0.037 mV
     - detector rows
     - met
   * - detector
     - ss_cold_bcs
     - rise 497.6 mV, ripple 0.41 mV, settling 0.042 mV, acquisition 0.18 mV, pedestal 0.021 mV
     - detector rows
     - met
   * - detector
     - ff_hot_wcs
     - rise 501.9 mV, ripple 0.16 mV, settling 0.34 mV, acquisition 0.44 mV, pedestal 0.031 mV
     - detector rows
     - met
   * - offset
     - sf_cold
     - -3.88 to 4.51 mV (mean plus and minus 3 sigma, 12 seeds)
     - hold_offset_skew
     - met
   * - offset
     - fs_hot
     - -3.43 to 4.50 mV (mean plus and minus 3 sigma, 12 seeds)
     - hold_offset_skew
     - met

The ss_cold_bcs pedestal of 0.005 mV was first reported as not measured, because signoff
took a figure that small for one printed without its unit prefix. The detector
testbench's small figures are now listed as printed in mV in both configurations, and
the row is met.

Power is bounded by the specification at the typical corner only, so the 1.113 mW at
ff_hot_wcs is listed and judges nothing. It comes from the mirror ratio of 18.16 there,
which rises with the supply (see the design failures).

Detector rise
~~~~~~~~~~~~~

The detector rows above come from the detector testbench alone, rerun at each crossing
with the detector's mirror ratio at 35 (``signoff sim crossings/halow_lna.toml detector
--corner CORNER``, runs build/run-det35-ffl, build/run-det35-ssb and build/run-det35-ffw).
At ff_hot_low the rise had been 334 mV at ratio 28 and 393.9 mV at ratio 34, short of the
400 mV of the ``detector_rise`` row, because the rppd load of the output network is at
its lowest there. Ratio 36 rose 412.9 mV but lost the operating point at ss_cold_bcs.
The design failures describe the three attempts. The margin at ff_hot_low is now 3.4 mV.

The whole circuit still calibrated at that crossing before the held-level repair and
the drawn core. The cal testbench at ff_hot with the supply at 1.08 V, run on the
schematic core in build/run-mirror (``signoff sim signoff/halow_lna.toml cal --corner ff_hot --at
vdd=1.08``) chose code 12, the best code of its AC sweep, in 69 cycles, with the gain
peak at 904 MHz and 20.93 dB of in-band gain. Every cal row was met.

Detector at slow process, 85 C and 1.08 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The detector testbench ran at both passive corners of ss, 85 C, 1.08 V, the crossings
ss_hot_low (passives wcs) and ss_hot_low_bcs, on commit b00346c with the 1 Tohm shunts
added to the crossings configuration's simulator options as in CI (``signoff sim crossings/halow_lna.toml
detector --corner CORNER``, runs build/run-det-ss_hot_low and
build/run-det-ss_hot_low_bcs, lna_core extracted, the detector, holds and latch as
schematics). Every detector row was met at both. ss_hot_low is the condition of the CI
row at ss_cold and 85 C, and gave the same figures.

.. list-table::
   :header-rows: 1

   * - crossing
     - best code
     - rise
     - ripple
     - settling
     - acquisition
     - pedestal
   * - ss_hot_low
     - 5
     - 422.8 mV
     - 0.08 mV
     - 0.60 mV
     - 0.09 mV
     - 0.10 mV
   * - ss_hot_low_bcs
     - 13
     - 443.9 mV
     - 0.26 mV
     - 0.11 mV
     - 0.03 mV
     - 0.16 mV

Before the earlier detector was reworked, the same crossings rose 288.3 mV (wcs) and
353.5 mV (bcs).

Calibration tone
~~~~~~~~~~~~~~~~

``make cal-tone`` ran again with the cal transient at the trapezoidal rule and a reltol
of 1e-6, on the circuits of commit 1a9676e (lna_core extracted, the detector, holds and
latch as schematics, run folders build/run-cal-tone/CORNERTONE). The machine was loaded,
so ``CONFIG`` named a copy of signoff/halow_lna.toml with ``patience = 3`` added, which
lengthens signoff's time-outs; the first try with the configuration as it is had been
stopped at the cal bench's 90 minutes. The rows marked CI come from the CI run of commit
1a9676e. Every run took 53 cycles and met every cal row. Each chose the AC best code except tt
at -28 dBm, which chose code 9 against 8 (1 LSB, the peak at 892 MHz); at 1e-6 codes 8
and 9 lie within 0.5 mV of each other at tt (Cal transient convergence below). At
ss_cold every tone chose code 5, where the earlier runs chose code 4.

.. list-table::
   :header-rows: 1

   * - corner
     - tone
     - code
     - AC best code
     - gain peak
     - in-band gain
     - held_error
   * - tt
     - -28 dBm
     - 9
     - 8
     - 892 MHz
     - 20.72 dB
     - 0.14 mV
   * - tt
     - -25 dBm (CI)
     - 8
     - 8
     - 901 MHz
     - 20.97 dB
     - 0.14 mV
   * - tt
     - -22 dBm
     - 8
     - 8
     - 901 MHz
     - 20.97 dB
     - 0.19 mV
   * - ss_cold
     - -28 dBm
     - 5
     - 5
     - 892 MHz
     - 19.89 dB
     - 0.15 mV
   * - ss_cold
     - -25 dBm (CI)
     - 5
     - 5
     - 892 MHz
     - 19.89 dB
     - 0.15 mV
   * - ss_cold
     - -22 dBm
     - 5
     - 5
     - 892 MHz
     - 19.89 dB
     - 0.19 mV
   * - ff_hot
     - -28 dBm
     - 13
     - 13
     - 901 MHz
     - 21.45 dB
     - 0.09 mV
   * - ff_hot
     - -25 dBm (CI)
     - 13
     - 13
     - 901 MHz
     - 21.45 dB
     - 0.13 mV
   * - ff_hot
     - -22 dBm
     - 13
     - 13
     - 901 MHz
     - 21.45 dB
     - 0.19 mV
   * - ss, 85 C, 1.08 V
     - -25 dBm
     - 5
     - 5
     - 890 MHz
     - 19.24 dB
     - 0.22 mV

The earlier runs below used gear at the configuration's reltol of 1e-4.

``make cal-tone`` ran the cal testbench with the tone at -28 and -22 dBm at each locked
corner, and at -25 dBm at ss, 85 C, 1.08 V (the ss_cold corner at 85 C, passives wcs),
on commit 8333274 (lna_core extracted, the detector, holds and latch as schematics, run
folders build/run-cal-tone/CORNERTONE). Every run took 53 cycles and met every cal row;
none failed. The in-band gain after calibration was 20.97 dB at tt, 20.08 dB at ss_cold,
21.45 dB at ff_hot and 19.74 dB at ss, 85 C, 1.08 V.

.. list-table::
   :header-rows: 1

   * - corner
     - tone
     - code
     - AC best code
     - gain peak
     - held_error
   * - tt
     - -28 dBm
     - 8
     - 8
     - 901 MHz
     - 0.13 mV
   * - tt
     - -25 dBm (CI)
     - 8
     - 8
     - 901 MHz
     - 0.14 mV
   * - tt
     - -22 dBm
     - 8
     - 8
     - 901 MHz
     - 0.18 mV
   * - ss_cold
     - -28 dBm
     - 4
     - 5
     - 902 MHz
     - 0.14 mV
   * - ss_cold
     - -25 dBm (CI)
     - 4
     - 5
     - 902 MHz
     - 0.14 mV
   * - ss_cold
     - -22 dBm
     - 4
     - 5
     - 902 MHz
     - 0.17 mV
   * - ff_hot
     - -28 dBm
     - 13
     - 13
     - 901 MHz
     - 0.09 mV
   * - ff_hot
     - -25 dBm (CI)
     - 13
     - 13
     - 901 MHz
     - 0.13 mV
   * - ff_hot
     - -22 dBm
     - 13
     - 13
     - 901 MHz
     - 0.19 mV
   * - ss, 85 C, 1.08 V
     - -25 dBm
     - 4
     - 5
     - 900 MHz
     - 0.22 mV

The rows marked CI, with the tone at the specification's -25 dBm, come from the cal
testbench in the CI run of commit fb27a8a (build/signoff/halow_lna/spec/cal of that
clone), whose circuits and benches are those of 8333274. The same
``make cal-tone`` runs on the snapshot b4ee858, before the dummy of the holds was
narrowed, chose the same codes with held_error from 0.46 to 0.89 mV.

Detector start-up
~~~~~~~~~~~~~~~~~

The start-up testbench (benches/startup.sp) ramps vdd and vdd_cal from zero with
cal_en low, raises cal_en at 1 us through the top level's own buffer, applies no tone,
and divides the calibration supply current 300 ns after cal_en by its value at 3 us. It
ran once at slow process and at fast process, each at 1.08 V and 85 C, with the
start-up device on the mirror gate (``signoff sim signoff/halow_lna.toml startup
--corner ss_cold --at temp=85`` and ``--corner ff_hot --at vdd=1.08``, runs
build/run-startup-ss-85c and build/run-startup-ff-1v08, lna_core extracted, the
detector as a schematic). Both are inside the 0.95 to 1.05 of ``detector_startup``.

.. list-table::
   :header-rows: 1

   * - case
     - current ratio
     - settled current
   * - ss, 1.08 V, 85 C
     - 0.9988
     - 58.4 uA
   * - ff, 1.08 V, 85 C
     - 0.99994
     - 92.8 uA

Before the start-up device was added, the ratio at ss_cold was 0.19, because the mirror
gate was released from vdd_cal only by the detector's idle current (doc/failures.rst).

Cal transient start
~~~~~~~~~~~~~~~~~~~

The cal testbench now solves the operating point at the configuration's reltol of 1e-4
(benches/cal_op.sp), and the trapezoidal transient at 1e-6 holds every node at those
voltages for its own operating point. These runs started with ``uic`` instead, which
began the coils with no current (the tt comparison below).
The earlier start solved the operating point at 1e-6 and failed at ss, 1.32 V, -20 C,
at tt, 1.08 V, 85 C and at ss_cold with a mismatch seed. On the new start the operating
point converged in about 3 s at each of these (``signoff sim signoff/halow_lna.toml cal
--corner ss_cold --at vdd=1.32``, ``--corner tt --at vdd=1.08 --at temp=85`` and
``--corner ss_cold --samples 2``, runs build/run-cal-ss-1v32, build/run-cal-tt-1v08-85 and
build/run-cal-ss2, lna_core extracted and the calibration path schematic, on commit
f6c237e), and each transient started. None of those transients finished: fourteen
simulations shared the 8 cores, each got about three quarters of a core and ran slower
per second of it, and the cal bench's limit of 90 minutes stopped every one of them after
about 68 minutes of processor time. They are failures of the run, not of the circuit,
and the three points have still to be run to the end. ``make cal-tone`` now holds the
first two.


At tt the cal testbench ran with both starts on the same circuit, every block as a
schematic (``signoff sim signoff/halow_lna.toml cal --corner tt --schematic``): the
earlier start from a worktree of commit 8bfc7b2 with the cal decks of the earlier start
(run build/run-cal-old-tt of that worktree), and the start with ``uic`` (run
build/run-cal-uic-tt). Both transients took about 610 k time points and 5040 to 5090 s of
analysis beside six to eight other simulations; signoff had been stopped by hand before
its limit so that ngspice could finish. The table gives det over the 5 ns before each
strobe, in mV.

.. list-table::
   :header-rows: 1

   * - code
     - earlier start
     - uic
     - difference
   * - 0
     - 232.577
     - 229.780
     - -2.797
   * - 1
     - 256.267
     - 254.324
     - -1.942
   * - 2
     - 284.767
     - 283.335
     - -1.432
   * - 3
     - 318.852
     - 317.753
     - -1.099
   * - 4
     - 360.388
     - 359.526
     - -0.862
   * - 5
     - 408.680
     - 407.999
     - -0.681
   * - 6
     - 464.667
     - 464.129
     - -0.539
   * - 7
     - 526.292
     - 525.870
     - -0.422
   * - 8
     - 597.987
     - 597.656
     - -0.332
   * - 9
     - 656.003
     - 655.756
     - -0.247
   * - 10
     - 697.837
     - 697.659
     - -0.179
   * - 11
     - 712.985
     - 712.861
     - -0.124
   * - 12
     - 700.635
     - 700.551
     - -0.083
   * - 13
     - 658.963
     - 658.909
     - -0.053
   * - 14
     - 600.457
     - 600.423
     - -0.034
   * - 15
     - 534.973
     - 534.953
     - -0.020

Both chose code 11, the AC best code of that run. The difference falls by about a
quarter a code from 2.8 mV at code 0, as a slow node settling from a wrong start would,
so the deck no longer uses ``uic``. The committed deck, whose transient holds every node
at cal_op's voltages for its operating point, ran by hand on the same circuit and
operating point as the ``uic`` run up to 1.12 us, the strobe of code 4 (a scratch
folder, 257 k time points and 2046 s of analysis beside nine other simulations).
det at each of those five strobes lay within 0.001 mV of the earlier start's (232.576,
256.266, 284.767, 318.851 and 360.388 mV). The strobes after code 4 were not run with
the committed deck; the earlier start and ``uic`` agree there to 0.18 mV or better, and
the held start's error at code 4 is already under 0.001 mV. That held start, which held
the coils' inner nodes and the supplies too, still started the coils with no current
(doc/failures.rst, "Held start with the coils empty"); since commit 6497bb9 those nodes
are left free.

Cal transient convergence
~~~~~~~~~~~~~~~~~~~~~~~~~

The cal testbench ran at each locked corner with the trapezoidal rule at reltols of
1e-5, 1e-6 and 1e-7, set through ``HALOW_TRAN_OPTIONS="method=trap reltol=..."`` for
``signoff sim signoff/halow_lna.toml cal --corner CORNER`` (runs
build/run-conv-trapRELTOL-CORNER), on the circuits of commit e2fc02b, which lack the
start-up device on the detector's mirror gate. The 1e-7 runs outlasted the cal bench's
90 minutes beside the other runs, so signoff stopped them, and their decks were then run
to the end by ngspice in the same folders. Every earlier recorded run (the CI runs up to
commit 53cd037, ``make cal-tone`` on commit 8333274 and ``make case-startup`` on commit
fb27a8a) used gear at the configuration's reltol of 1e-4 with a 40 ps step limit and KLU.
The run times below were measured with six to ten other simulations on the 8 cores.

.. list-table::
   :header-rows: 1

   * - corner
     - reltol
     - time points
     - analysis time
     - cycles
     - code
     - held_error
   * - tt
     - 1e-5
     - 336 k
     - 1474 s
     - 53
     - 8
     - 0.141 mV
   * - tt
     - 1e-6
     - 601 k
     - 2873 s
     - 53
     - 8
     - 0.141 mV
   * - tt
     - 1e-7
     - 1235 k
     - 6623 s
     - 53
     - 8
     - 0.141 mV
   * - ss_cold
     - 1e-5
     - 342 k
     - 1548 s
     - 53
     - 5
     - 0.146 mV
   * - ss_cold
     - 1e-6
     - 613 k
     - 2952 s
     - 53
     - 5
     - 0.146 mV
   * - ss_cold
     - 1e-7
     - 1253 k
     - 6715 s
     - 53
     - 5
     - 0.146 mV
   * - ff_hot
     - 1e-5
     - 328 k
     - 1436 s
     - 53
     - 13
     - 0.132 mV
   * - ff_hot
     - 1e-6
     - 601 k
     - 2868 s
     - 53
     - 13
     - 0.132 mV
   * - ff_hot
     - 1e-7
     - 1238 k
     - 6688 s
     - 53
     - 13
     - 0.132 mV

The tables give det averaged over the 5 ns before each strobe, in mV, as
``python3 -m halow.cal compare`` prints it from each run's strobes.txt. At 1e-5 det lay
up to 1.87 mV (tt), 1.67 mV (ss_cold) and 2.17 mV (ff_hot) from the run at 1e-6, high
below the peak and low above it, as if the tank's resonance had moved by a small part of
a code, which fits the trapezoidal rule's frequency warping, falling with the square of
the step. At 1e-6 det lay within 0.43 mV at tt, 0.37 mV at ss_cold and 0.50 mV at ff_hot
of the run at 1e-7, inside the 1 mV that the convergence asks, and the cycles, the code
and held_error (to 0.01 mV) were the same at every setting at each corner. The cal
transient therefore runs at 1e-6.

The start-up device, added after these runs, moved det in the CI run of commit 1a9676e
by +0.94 to +1.14 mV at every code at ff_hot, through its leakage, and by under 0.03 mV
at tt and ss_cold, against the runs at 1e-6 here. The difference between neighbouring
codes, on which the search decides, moved by under 0.03 mV.

The self-timed latch clock (commit 51627a4) and the hold's wider dummy (commit be3082e)
moved det at every strobe by at most 0.005 mV (the clock alone) and 0.009 mV (both) at
each corner against the CI run of commit 1a9676e (``python3 -m halow.cal compare`` on
the strobes.txt of the CI runs of 1a9676e, 51627a4 and be3082e), and each chose the same
code in 53 cycles.

tt
^^

====  ==========  ==========  ==========  ===============
code  trap, 1e-5  trap, 1e-6  trap, 1e-7  1e-6 less 1e-7
====  ==========  ==========  ==========  ===============
0     271.98      271.19      271.03      +0.17
1     304.47      303.50      303.29      +0.21
2     342.93      341.73      341.47      +0.26
3     387.28      385.83      385.51      +0.32
4     438.48      436.76      436.38      +0.38
5     491.01      489.16      488.73      +0.43
6     541.25      539.38      538.95      +0.43
7     581.59      579.97      579.59      +0.37
8     608.29      607.35      607.13      +0.22
9     606.89      606.91      606.91      -0.00
10    583.50      584.38      584.58      -0.20
11    541.78      543.19      543.52      -0.33
12    491.12      492.78      493.16      -0.38
13    437.76      439.39      439.78      -0.39
14    387.29      388.87      389.22      -0.36
15    342.32      343.65      343.98      -0.33
====  ==========  ==========  ==========  ===============

ss_cold
^^^^^^^

====  ==========  ==========  ==========  ===============
code  trap, 1e-5  trap, 1e-6  trap, 1e-7  1e-6 less 1e-7
====  ==========  ==========  ==========  ===============
0     323.31      322.07      321.80      +0.28
1     375.43      373.95      373.61      +0.33
2     429.77      428.09      427.72      +0.37
3     478.29      476.71      476.35      +0.36
4     513.84      512.73      512.48      +0.26
5     520.95      520.76      520.71      +0.05
6     500.30      501.04      501.20      -0.16
7     458.53      459.77      460.06      -0.29
8     405.20      406.67      407.01      -0.34
9     350.51      351.92      352.26      -0.33
10    300.50      301.82      302.12      -0.30
11    257.40      258.51      258.77      -0.26
12    221.55      222.50      222.71      -0.21
13    192.41      193.19      193.37      -0.17
14    168.77      169.42      169.57      -0.15
15    149.41      149.96      150.08      -0.12
====  ==========  ==========  ==========  ===============

ff_hot
^^^^^^

====  ==========  ==========  ==========  ===============
code  trap, 1e-5  trap, 1e-6  trap, 1e-7  1e-6 less 1e-7
====  ==========  ==========  ==========  ===============
0     242.23      241.76      241.66      +0.10
1     259.86      259.30      259.18      +0.12
2     280.40      279.72      279.57      +0.15
3     304.43      303.61      303.44      +0.18
4     333.00      332.01      331.80      +0.21
5     365.74      364.55      364.29      +0.26
6     403.41      401.99      401.67      +0.31
7     445.96      444.29      443.92      +0.37
8     495.90      493.97      493.55      +0.43
9     545.48      543.40      542.93      +0.47
10    594.59      592.42      591.92      +0.50
11    636.89      634.84      634.38      +0.46
12    668.46      666.88      666.52      +0.36
13    681.04      680.29      680.11      +0.18
14    674.11      674.29      674.33      -0.04
15    648.38      649.36      649.59      -0.22
====  ==========  ==========  ==========  ===============

