Design review
=============

The plan was reviewed before design work by reading and hand calculation. Each row
gives the failing case that was shown, its severity, the fix now in the design, and the
bench, row or test that covers it. A row whose cover is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A single-pole detector filter cannot hold 1 mV of ripple on a 300 mV rise and
       also settle a 30 mV code step to 1 mV in 100 ns. The hold shares charge with the
       filter node while it tracks.
     - high
     - Two RC sections near 9 ns each, 60 dB or more at 900 MHz, and a hold that
       acquires within 1 mV in one sample cycle.
     - detector bench (ripple, settling, acquisition rows) and the ``cal_code`` row.
   * - R2
     - With the tone midway between two codes at ff_hot, the second and third best
       codes differed by 8.7 mV against an error stack of about 11 mV, so a running
       maximum walked two codes past the best.
     - high
     - A detector whose bias current is subtracted by a replica, rising 400 mV or more,
       and a level fall of 11 mV or more from the second to the third best code.
     - detector bench rise row, and the ``model_positions`` row of the model testbench
       (worst code error of the model search at five resonance positions over one LSB
       with vos_mv at -6 and 6 mV, at most 1 LSB).
   * - R3
     - The latch input pair gives up 5 to 30 fC when it fires, which moves a 1 pF hold
       and a larger filter node by different amounts, an offset that a stiff ramp
       source never shows.
     - high
     - Both latch inputs are held on equal 1 pF capacitors while the latch decides: a
       second sample-and-hold holds the live level during the strobe. The offset bench
       drives the live input through the detector's own output network.
     - offset bench, ``hold_offset`` row at ss_cold and ff_hot.
   * - R4
     - Bank bias resistors tied from the supply to ground through an on switch drew
       84 to 420 uA at the typical best code and broke the power row.
     - high
     - Each unit's resistor returns to the complement of its bit, so no current flows
       in either state.
     - power bench at code 0 and code 15, ``power`` row.
   * - R5
     - A 3.8 us calibration run is 76 cycles, so a legal calibration of 73 to 80 cycles
       never showed done and a logic fault that adds cycles crashed the bench.
     - medium
     - The cal bench runs reset plus 90 cycles, counts clock edges, and prints 91 when
       done never rises.
     - ``tests/test_cal.py`` (cycle count), and ``make case-cal78``, the search
       lengthened to 78 cycles, which must print 78 and pass.
   * - R6
     - The offset budget counted only the input pair; a small latch pair adds several
       millivolts before gain.
     - medium
     - Input pair near 8 um2 each and latch pair of 4 to 8 um2 each, with a 3 sigma aim
       of 4.5 mV.
     - offset bench, ``hold_offset`` row.
   * - R7
     - With the cascode gate at the supply, the mirror diode saw a lower drain voltage
       than M1, so the ratio of 16 drifted with supply.
     - medium
     - A replica of M2 in the reference branch, with a pMOS level shift that holds the
       replica saturated.
     - power bench, ``mirror_ratio`` row at tt.
   * - R8
     - Code 0 at 970 MHz and code 15 at 830 MHz left 136 MHz of span at cap wcs and
       steps of 7.8 MHz at cap bcs.
     - medium
     - Code 0 near 976 MHz, code 15 at 830 MHz, unit of 52.8 fF, LSB near 9.9 MHz on
       the schematic. On the extracted core the step window holds at both cap corners
       only with code 0 near 996 MHz at tt, so the tank and unit were re-centred there
       (unit 5.86 um, about 52.4 fF).
     - bank bench, ``bank_span``, ``bank_step_min`` and ``bank_step_max`` rows.
   * - R9
     - The gain peak from the pin sits 10 to 14 MHz below the tank resonance, which
       crowds the 870 MHz peak limit at ss_cold, and S11 at 863 MHz at ff_hot is thin.
     - medium
     - Input resonance held at the band centre; both margins are recorded.
     - ``cal_peak`` row at ss_cold, ``s11`` row at ff_hot.
   * - R10
     - The cal transient takes minutes a corner, and a planted fault reruns its row at
       every corner.
     - medium
     - Faults aim at the short benches; the CI wall time is recorded in the README.
     - CI log. The four planted faults aim at the power, lna_core LVS, model and logic
       testbenches, none at the cal transient.

A second review of the plan added three cases.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Reset could be released together with the supply and the reference current. The
       M1 gate charges the DC block and Ct through RG, so with the gate still low the
       level rises with time and code, and the search picks codes too high. A cal run
       from a settled operating point never shows it.
     - medium
     - rst_n must stay low for at least 4 us after vdd and ibias are valid, which
       covers ten RG (Cdc + Ct) at typical and the slower settling at ss_cold. The
       port table states it.
     - ``make case-startup``, the cal bench at ss_cold from a supply and reference
       ramp with reset held for 4.1 us.
   * - S2
     - The only configuration is of kind models, which judges the core as a schematic,
       while gain, noise figure, S11 and power are bound on extracted transistors.
     - high
     - A configuration of kind analog for lna_core, with DRC, LVS and extraction, that
       holds gain, nf, s11, power and reverse_gain on the extracted core with the coils
       attached.
     - signoff/lna_core.toml (kind analog) with DRC, LVS, extraction and the
       ``core_gain`` row, and every testbench of halow_lna on the extracted core.
   * - S3
     - No bench showed that the calibration path powers down: a replica branch left on
       after calibration would pass every row.
     - medium
     - The power bench also measures the vdd_cal current with cal_en low, with the
       hold at 0, 0.3 and 0.6 V.
     - ``cal_path_off`` row at every corner, at most 1 uA.

A review of the first landing, with a 12-seed power run, whole-circuit calibration
transients and the netlists, added these cases.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R11
     - A mirror device of two 3.75/0.13 um fingers gave a ratio sigma of 8% over 12
       seeds at tt, so power at mean plus 3 sigma reached 1.09 mW against the
       specification's 1.0 mW.
     - high
     - Nine strings of three M1 fingers in series as the mirror device, and M1 as four
       devices of eight fingers, so that the length error is not one draw for all of
       M1. The ratio now rises 7% from 1.2 to 1.32 V, which the failures list records.
     - power testbench at tt with 40 seeds, ``power_mismatch`` (0.964 mW) and
       ``mirror_ratio_mismatch`` (14.52 to 17.26) rows; ``mirror_ratio`` row.
   * - R12
     - The sample rose at the clock edge at which the strobe fell, so the live hold
       closed onto det while the held hold acquired. The held level ended 1.5 to 2.3 mV
       below the settled level of the code it sampled, always in favour of the later
       code, and the detector testbench, which never strobed, did not show it.
     - medium
     - The live hold stays held through the sample and lets go 0.8 ns after it, once
       the held switch has opened, and the held switch closes only once the latch has
       reset. The held level tracks the first code up to its strobe, so no sample
       starts from an empty hold. The detector's mirror ratio of 28 into 1.6 kohm
       halves the time in which its output network recharges the held capacitor.
     - detector testbench with the search's strobe and sample (``hold_acquisition``
       row), and ``held_error``, the worst held level after a sample against det
       settled before its strobe, from the cal bench at every corner, at most 1 mV.
       It is met at tt and ff_hot and missed at ss_cold (1.68 mV), where it stands
       in the pending list with its attempts in the failures list.
   * - R13
     - The mirror loop has a second pole at the high-impedance ibias pin. With 1 pF on
       the pin the phase margin was 21 degrees at tt.
     - medium
     - A 5.6 kohm rhigh in series with a 2 pF mirror_gate capacitor puts a zero near
       14 MHz. The margin with 1 pF is 57.8 degrees or more at every corner.
     - loop testbench (Middlebrook double injection at mirror_gate, 1 pF cap_cmim on
       ibias), ``bias_loop_margin`` row at every corner.
   * - R14
     - The detector compresses near the peak, so a square-law model ranks codes unlike
       the circuit, which chose code 3 at ss_cold where the AC sweep's best is 4.
     - high
     - The model takes its detector law from runs of the detector block alone at the
       tank amplitude of the best code and its neighbours (a power law around the best
       code, fitted against the model's own amplitude, with the detector's large-signal
       input capacitance on the tank), and its input network and gm follow the tank's
       impedance at the tone. Its search is judged against the transistors' AC best
       code.
     - ``model_detector`` row (model against transistor detector level at the best code
       and its neighbours at one and two codes, at most 2 mV), ``model_offset`` with
       vos_mv at -6 and 6 mV at ss_cold and ff_hot, and the model search at 0 mV at
       every corner (``model.code_error``), all in the model testbench.
   * - R15
     - A bank resistor returned to vss changes nothing, and a patch to the schematic
       alone shows up only as an LVS mismatch once every testbench simulates the
       extracted core.
     - high
     - Faults on the drawn core patch the layout script and the schematic together
       (build ``make layout``), and the power testbench prints the bank's static
       current, code 15 less code 0.
     - ``bank_static`` row (-1 to 1 uA) with the ``bank_resistor_to_bit`` fault
       (6.08 uA with the patch), and the ``missing_bank_via`` fault caught by LVS of
       lna_core. Both are described in the planted faults document.
   * - R16
     - A fit with a free capacitance for each bit copies a bank with one unit too many
       in bit 1, so no model figure moves.
     - medium
     - The model fits one unit capacitance and prints each bit's error in LSB, from a
       least-squares fit of each bit against the one-unit law over the 16 codes.
     - ``model_bits`` row (at most 0.25 LSB) with the ``bank_bit1_extra_unit`` fault,
       which patches the layout script and the schematic together (0.923 LSB with the
       patch, 0.0085 LSB without, at tt), described in the planted faults document.
   * - R17
     - CI took 1131 to 1794 s. The offset samples took about 100 CPU-minutes and the
       configurations ran one after another, so a second configuration, the model
       bench and the logic flow would not fit in about 20 minutes.
     - medium
     - ``make signoff`` runs every configuration at once, each in its own folder and
       log, with halow_lna on eight jobs so that the short testbenches run beside the
       three cal transients. The offset ramp is shorter, its trip is taken midway
       between strobes, and its run stops at the decision. The model testbench drives
       the detector block alone rather than the whole circuit, and takes about 100 s of
       one core a run. The flow of the search takes about 80 s on two cores.
     - the CI wall time in the README at each landing.

A review of the third landing, with the detector, ac and noise testbenches at slow
process, 85 C and 1.08 V, and the whole-circuit cal testbench at ss_cold with the tone
3 dB above -25 dBm, added these cases. R23 and R24 belong to the input bank, which is
not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R18
     - The model's gm for each code is fitted to the same whole-LNA AC runs with which
       ``model_agreement`` compares its peak gain.
     - high
     - The model testbench fits gm, the input network and the tank to lna_core alone at
       every code (its admittance matrix at gate, src and out), the load on out and the
       port, composed with the coils as drawn. The whole LNA's AC and noise feed no
       parameter.
     - ``model_agreement`` at every corner on the whole LNA's AC, with the worst code's
       error (``peak_error_worst_db``) and the noise figure error (``nf_error_db``)
       printed beside it.
   * - R19
     - CI took 2368 s against its aim of 1800 s, set by the three cal transients.
     - medium
     - The search takes 53 cycles instead of 69 (R21), and the cal transient deck solves
       with KLU. The cal testbench at ss_cold took 16.5 minutes (run
       build/run-cal-lead), against about 35 before. The bank's bit errors come from the
       short model_bank testbench, the detector, offset and droop rows start first, and
       the offset and droop transients run at a reltol of 1e-5 with a 200 ps step. CI on
       a clean clone of commit 53cd037 took 1279 s on 8 cores.
     - the CI wall time in the README.
   * - R20
     - The LNA and bias draw 1.05 mW at tt and 1.32 V, since the mirror ratio follows
       the supply.
     - medium
     - The cascode gate is held by two diodes fed from a copy of the reference rather
       than tied to vdd, so M1's drain and the mirror ratio hold against the supply
       (15.64 to 15.96 from 1.08 to 1.32 V at tt), and rmb is retrimmed for the lower
       drain voltage.
     - ``power_supply``, the power testbench at tt with the supply at 1.08 and 1.32 V,
       at most 1.0 mW, beside ``power``, ``mirror_ratio``, the 40-seed rows and
       ``bias_loop_margin``.
   * - R21
     - The sample copied det into the held hold from an older code's level, and the
       held level ended 1.97 mV low at ss_cold.
     - medium
     - Two equal holds: the hold that is not the pointer's tracks det from the code step
       to the strobe and opens before the latch fires, and the pointer flips when the
       code under test wins. No level is copied, and a code takes three cycles.
     - ``held_error`` (each hold as the latch fires against det settled before the
       strobe, at every corner), the detector testbench on the new sequence
       (``hold_acquisition``, ``hold_pedestal``), the logic testbench, and the
       ``search_pointer_unflipped`` fault.
   * - R22
     - A model parameter, the held-level error, is a figure typed in from a CI run.
     - low
     - The term is dropped. Both holds are copies of one cell, so a held-level error
       shifts both alike, and held_error reads at most 0.13 mV at every corner in the CI
       run of commit a0d4c7b. Every
       other parameter comes from a run of the model testbench at its corner, a known
       component value or a bench condition.
     - model_params.txt in each model run folder, which names the source of every
       parameter, and the unit test that fails on a parameter with no source.
   * - R23
     - A detector-driven input pass would run to the bank's smallest capacitance and
       fail S11.
     - high
     - Not built yet: the input code is set from pins.
     - not built yet (the input bank).
   * - R24
     - An input code change upsets M1's gate for about 330 ns.
     - high
     - Not built yet: the input code is static from reset.
     - not built yet (the input bank).
   * - R25
     - A calibration of 77 cycles would keep CI near 43 minutes.
     - medium
     - No input pass, 53 cycles, KLU in the cal transient.
     - ``cal_cycles`` at every corner, and the CI wall time in the README.
   * - R26
     - The detector rose 288.3 mV at ss, 85 C, 1.08 V (passives wcs) against the
       400 mV of ``detector_rise``.
     - high
     - The detector's bias follows absolute temperature and its load is an rsil resistor
       whose resistance rises with temperature, so the square-law gain no longer falls
       when hot; a cascode keeps it from following the supply. The detector testbench
       at ss, 85 C, 1.08 V rose 422.8 mV with passives wcs (build/run-det-ss85 of the
       detector work, extracted core), and 443.9 mV with passives bcs (crossing
       ss_hot_low_bcs, doc/crossings.rst).
     - ``detector_rise``, ``detector_ripple``, ``detector_settling``,
       ``hold_acquisition`` and ``hold_pedestal`` at -20 and 85 C at every corner, and
       the cal testbench once at ss, 85 C, 1.08 V outside CI (``make cal-tone``,
       doc/crossings.rst).
   * - R27
     - The pMOS-input latch misjudged levels above about 0.65 V at ss_cold with the tone
       at -22 dBm, and the search chose code 8 against the AC best code 5.
     - high
     - A double-tail latch with an nMOS and a pMOS integrating pair that steer one
       regenerative stage, so that one pair works wherever the other has no headroom.
       The cal testbench at ss_cold with the tone at -22 dBm then chose code 4 against
       the AC best code 5 (build/run-cal-22 of a scratch copy, with an earlier sizing of
       the same latch), and so did ``make cal-tone`` on commit 8333274 at -28 and -22 dBm
       (doc/crossings.rst).
     - ``hold_offset_top`` (offset testbench with both inputs at 0.93 V at ss_cold, 12
       seeds), ``hold_offset`` (40 seeds at ss_cold and ff_hot), ``hold_droop``
       (droop testbench at every corner), and the cal testbench at -28 and -22 dBm at each corner outside CI
       (``make cal-tone``, doc/crossings.rst).
   * - R28
     - The cal transient's det levels at ff_hot moved by up to 18 mV between reltols of
       1e-4 and 1e-5, more than the 6 mV offset budget, and the best code's margin over
       its neighbour with them.
     - high
     - The cal transient runs the trapezoidal rule at a reltol of 1e-6. At each corner
       det at every strobe lay within 0.50 mV of a run at 1e-7, and the code,
       ``held_error`` and the peak did not change (doc/crossings.rst). The droop
       testbench adds the case with the other hold far below the kept one
       (``hold_droop_far``); a self-timed latch clock meets it at -0.26 mV at ff_hot,
       after two attempts that were not kept (doc/failures.rst).
     - the cal rows in CI at trap and 1e-6, the convergence runs in
       doc/crossings.rst, ``hold_droop`` and ``hold_droop_far``.
   * - R29
     - The detector's rise at ss, 85 C, 1.08 V moved from 422.8 to 429.3 mV when gear's
       20 ps step was halved, because gear damps the tone.
     - low
     - The detector testbench solves its transient with the trapezoidal rule at 20 ps:
       429.9 mV, and 430.2 mV at 10 ps (doc/failures.rst).
     - ``detector_rise`` at -20 and 85 C at every corner.
   * - R30
     - The detector's self-biased reference had no start-up row.
     - medium
     - The start-up testbench found the mirror gate released late (0.19 of the settled
       current at the first strobe at ss_cold), and a start-up device on the mirror
       gate mends it.
     - ``detector_startup`` (start-up testbench at every corner), and the same
       testbench at ss and ff with 1.08 V and 85 C outside CI (doc/crossings.rst);
       ``bias_loop_margin`` for the bias mirror's loop.
   * - R31
     - A static input code fails S11 at the ends of the LG range at the cap corners.
     - high
     - Not built yet: the input code will be the strap plus an offset from the
       calibrated tank code.
     - not built yet (the input bank).
   * - R32
     - A second reference of the present size would give the low-power mode a mirror
       ratio near 9 and 0.51 to 0.54 mW at tt.
     - medium
     - Not built yet: the low-power reference will be sized from a DC run at its own
       operating point.
     - not built yet (the low-power mode).
   * - R33
     - Nothing holds full power while the search runs.
     - medium
     - Not built yet: the low-power pin will take effect only once the search is done.
     - not built yet (the low-power mode).
   * - R34
     - At 0.75 times the nominal LG the detector rises under 400 mV at ss_cold and 85 C.
     - medium
     - Not built yet: about 28% more detector conversion, with the top of its range
       checked against the latch.
     - not built yet (the input bank).

A review of the fifth landing, with the cal testbench at held-out points of supply,
temperature and mismatch and the cal transient's operating point at several tolerances,
added these cases.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R35
     - The cal transient's operating point, solved at the transient's reltol of 1e-6,
       failed at ss, 1.32 V, -20 C, at tt, 1.08 V, 85 C and at ss_cold with a
       mismatch seed, and the run stopped before its first time point.
     - high
     - The cal testbench solves the operating point in a deck of its own
       (benches/cal_op.sp) at the configuration's reltol, writes every node voltage
       as initial conditions. The transient deck (benches/cal_transient.sp) holds every
       node at them but the sources' and the coils' inner nodes for its own operating
       point at 1e-6, which then converges, and starts the trapezoidal transient from
       it, with each coil at its DC current. The operating point at 1e-4 converged
       in seconds at each of the three points, and the held one at 1e-6 at ss, 1.32 V,
       -20 C.
     - the cal rows in CI on the new start; ``make cal-tone``, which now runs the cal
       testbench at ss, 1.32 V, -20 C and at tt, 1.08 V, 85 C. The comparison with the
       earlier start at tt and the runs at the three points on the drawn blocks (each
       ran to the end and chose the AC best code) are recorded in doc/crossings.rst,
       with the check at a reltol of 1e-7, which did not start.
   * - R36
     - The crossings configuration no longer loaded, because it kept its own row named
       like a locked one.
     - medium
     - The row is gone, and ``make test`` reads every configuration outside signoff/
       with ``signoff validate`` (``make validate``).
     - that step in CI.
   * - R37
     - ``hold_offset_top`` judged 12 seeds, and 40 seeds of the same circuit drawn in
       another netlist order reached 6.60 mV. About 2 mV of the mean was a step that
       both holds take at the latch's first firing since the operating point.
     - high
     - The row judges 40 seeds. In the offset testbench at ss_cold and 0.93 V (nominal
       and seed 1) the latch's first firing since the operating point steps both
       floating holds by 1.9 mV, and every later firing by 0.16 mV, read 40 ns after the
       latch clock. The search fires the latch first at code 0's strobe: in the cal
       transient at tt (schematic, run build/run-cal-old-tt of the start comparison) the
       holds stepped 0.50 to 0.55 mV at code 0's strobe, 0.35 mV at code 1's and 0.11
       to 0.22 mV at every later one, read 45 ns after the latch clock, so no decisive
       strobe meets the first firing's step. The offset testbench now gives B one code
       and its strobe before A tracks, as the search does. On the schematic the offsets
       of seeds 1 and 2 moved from +1.60 and +1.61 mV to -0.80 and -0.80 mV.
     - ``hold_offset_top`` and ``hold_offset`` with 40 seeds in CI, on the drawn holds
       and latch.
   * - R38
     - The detector drawn as it stood would have doubled the whole circuit's MOS count
       and the cal transient's time.
     - medium
     - The detector's fingers are 3 um in the square-law device and its replica, 4 um
       in the reference and about 10 um in the mirror, so it extracts to 111 devices
       against 324 fingers. Every current ratio keeps one finger width on both sides,
       because the kit's current per um changes with the finger's width. The latch
       extracts to 84 and each hold to 13, and the whole circuit to 422 against 303.
       halow_lna simulates lna_core, the detector and the latch with parallel fingers
       merged into devices no larger than the schematic's (halow/merge.py), 285 MOS
       devices in all.
     - the cal transients' times in the README, from the CI run.

Notes
-----

The review of the first landing (R14) put the detector's exponent at 1.25 to 1.3 at
the peak, from the rises of codes 0, 1 and 4 at ss_cold. That no longer holds for the
present detector: the model bench fits it with 2.1 to 2.2 around the best code. The
logic testbench's committed trials draw the exponent from 1.8 to 2.4. The testbench of
the earlier search, which copied det into one held hold, was run once by hand with 1.25
to 1.3 (neighbours 4 to 5 mV apart) and had no failure; that run is not part of CI and
was not repeated for the search with two equal holds.

The offset with both inputs at the top of the detector's range has less margin than the
12-seed ``hold_offset_top`` row suggests. The self-timed latch clock was checked with its
new devices after the latch's others in the netlist, so that each seed draws the same
mismatch as before: over 40 seeds at ss_cold and 0.93 V, 37 offsets were unchanged and 3
fell by one 0.8 mV step (-0.47 to 5.28 mV, mean and 3 sigma). The same circuit with the
new devices first draws other mismatch for each seed and read -2.11 to 6.60 mV over 40
seeds, past the 6 mV bound; a first cut of the clock, with its own order, had two of 40
seeds past the ramp's 6 mV. So the top-of-range 3 sigma lies near the bound whichever
draw is taken, and the row's 12 seeds do not show it. About 2 mV of the mean is a
one-off step of hold A rather than the latch: in the transient of seed 9 at 0.93 V the
latch's kick reached about -50 mV on the strobed hold during the decision; after the
latch's first firing since the operating point, at A's strobe, A ended 1.9 mV above det,
while B, held at code 1 with the latch already cycling, ended 0.1 mV below det. At the
trip of seeds 3 and 9 the latch flipped at held differences of +1.7 and -1.4 mV, against
offsets of 4.0 and 0.8 mV read from det. The offset testbench fires the latch for the
first time at A's strobe; whether the search's first strobe leaves its kept hold the same
step, and whether firing the latch before A's strobe in the testbench is the closer
stimulus, was not checked. It is the first lever for this margin.

The power_supply row has little margin at 1.32 V, and cannot have much more. At a fixed
ratio the power grows with the supply, and the LNA's 44 uA reference times a ratio plus
one of 17 at 1.32 V is already 0.987 mW, so the lower edge of the mirror_ratio band
(15.68) would leave about 30 uW. Over 40 seeds at tt and 1.32 V the LNA and bias draw
1.059 mW at mean plus 3 sigma (``signoff sim`` of the power testbench at tt with vdd at
1.32 V, on the circuit of commit c5e71a9), which no row bounds, since the 40-seed rows
run at 1.2 V.
At ss_cold and 1.32 V, which no locked corner takes, the nominal circuit draws 1.011 mW,
and with both holds at 0.6 V and cal_en low its calibration supply draws 30 uA, because
the operating point leaves the latch's output SR latch at a balanced state (dec_b at
0.64 V) that the transient keeps, while each of the 40 mismatch samples settles to a rail
and draws about 1 nA (run build/run-power-ss132, ``signoff sim`` of the power testbench
at ss_cold with vdd at 1.32 V). A latch in silicon leaves such a balanced state through
noise, and none of these was changed.
