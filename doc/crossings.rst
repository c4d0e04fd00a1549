Crossings
=========

The locked corners (tt, ss_cold and ff_hot) pair slow transistors with low supply, cold
and high passives, and fast transistors with high supply, hot and low passives. The
specification's ranges also allow the crossings below, which were run once on the
schematic, outside CI, with ``make crossings`` from crossings/halow_lna.toml. That file
holds the crossing corners, the same testbenches and the project's rows, and includes
the locked limits, so the specification's rows are judged as in CI. Every figure below
comes from run folder ``build/run-mirror``.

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
     - gain 20.44 dB, S11 -13.30 dB, reverse gain -47.4 dB
     - gain, s11
     - met
   * - ac
     - ss_cold_bcs
     - gain 21.07 dB, S11 -13.52 dB, reverse gain -50.5 dB
     - gain, s11
     - met
   * - ac
     - ff_hot_wcs
     - gain 19.51 dB, S11 -14.12 dB, reverse gain -48.8 dB
     - gain, s11
     - met
   * - noise
     - ff_hot_low
     - 3.65 dB
     - nf
     - met
   * - noise
     - ss_cold_bcs
     - 2.78 dB
     - nf
     - met
   * - noise
     - ff_hot_wcs
     - 4.15 dB
     - nf
     - met
   * - bank
     - ff_hot_low
     - span 154.6 MHz, steps 8.20 to 9.48 MHz
     - bank_span, bank_step_min, bank_step_max
     - met
   * - bank
     - ss_cold_bcs
     - span 154.9 MHz, steps 8.22 to 9.51 MHz
     - bank_span, bank_step_min, bank_step_max
     - met
   * - bank
     - ff_hot_wcs
     - span 146.7 MHz, steps 9.82 to 11.87 MHz
     - bank_span, bank_step_min, bank_step_max
     - met
   * - loop
     - ff_hot_low
     - 58.4 degrees at 11.9 MHz
     - bias_loop_margin
     - met
   * - loop
     - ss_cold_bcs
     - 63.6 degrees at 24.4 MHz
     - bias_loop_margin
     - met
   * - loop
     - ff_hot_wcs
     - 62.1 degrees at 11.6 MHz
     - bias_loop_margin
     - met
   * - power
     - ff_hot_low
     - 0.802 mW, ratio 15.86, calibration path 0.095 uA
     - cal_path_off
     - met
   * - power
     - ss_cold_bcs
     - 0.683 mW, ratio 13.36, calibration path 0.00011 uA
     - cal_path_off
     - met
   * - power
     - ff_hot_wcs
     - 1.113 mW, ratio 18.16, calibration path 0.113 uA
     - cal_path_off
     - met
   * - detector
     - ff_hot_low
     - rise 329.2 mV
     - detector_rise
     - missed
   * - detector
     - ff_hot_low
     - ripple 0.17 mV, settling 0.015 mV, acquisition 0.08 mV, pedestal 0.14 mV
     - other detector rows
     - met
   * - detector
     - ss_cold_bcs
     - rise 403.9 mV, ripple 0.24 mV, settling 0.010 mV, acquisition 0.14 mV,
       pedestal 0.02 mV
     - detector rows
     - met
   * - detector
     - ff_hot_wcs
     - rise 427.2 mV, ripple 0.09 mV, settling 0.24 mV, acquisition 0.24 mV,
       pedestal 0.21 mV
     - detector rows
     - met
   * - offset
     - sf_cold
     - -2.55 to 2.36 mV (mean plus and minus 3 sigma, sigma 0.82 mV, 12 seeds)
     - hold_offset_skew
     - met
   * - offset
     - fs_hot
     - -2.74 to 2.61 mV (mean plus and minus 3 sigma, sigma 0.89 mV, 12 seeds)
     - hold_offset_skew
     - met

Power is bounded by the specification at the typical corner only, so the 1.113 mW at
ff_hot_wcs is listed and judges nothing. It comes from the mirror ratio of 18.16 there,
which rises with the supply (see the design failures).

Misses
------

The detector rises 329 mV at ff_hot_low against the 400 mV of the ``detector_rise``
row, while it rises 404 to 427 mV at the other crossings. The rise is set by the
detector's bias and square-law gain at a supply of 1.08 V with fast, hot transistors
and low passives. The detector is not changed here, so the case is listed as unmet.

The whole circuit still calibrates at that crossing. The cal testbench at ff_hot with
the supply at 1.08 V (``signoff sim signoff/halow_lna.toml cal --corner ff_hot --at
vdd=1.08``) chose code 12, the best code of its AC sweep, in 69 cycles, with the gain
peak at 904 MHz and 20.93 dB of in-band gain. Every cal row was met.
