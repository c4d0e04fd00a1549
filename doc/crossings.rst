Crossings
=========

The locked corners (tt, ss_cold and ff_hot) pair slow transistors with low supply, cold
and high passives, and fast transistors with high supply, hot and low passives. The
specification's ranges also allow the crossings below, which were run once outside CI
with ``make crossings CROSSINGS_OUT=build/run-crossings`` from crossings/halow_lna.toml,
with lna_core extracted from its layout and the detector, holds and latch as schematics.
That file holds the crossing corners, the same testbenches and the project's rows, and
includes the locked limits, so the specification's rows are judged as in CI. Every
figure below comes from that run, on the commit that put the extracted core into the
crossings. An earlier run on the schematic core (build/run-mirror) gave the same
verdicts, with a detector rise of 329 mV at ff_hot_low before the detector's mirror
ratio was raised to 28.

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

Results
-------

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
-------------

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
-----------------------------------------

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
----------------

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
-----------------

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
