# ammis-halow

ammis-halow is a sub-milliwatt low-noise amplifier for the 863 to 930 MHz band of an
IEEE 802.11ah (Wi-Fi HaLow) receiver on IHP SG13G2. A telescopic cascode of sg13_lv
nMOS with inductive source degeneration drives an LC tank whose capacitance is a 4-bit
binary cap_cmim bank. At start-up a 900 MHz tone at -25 dBm enters the port, a
square-law detector reads the tank, two identical sample-and-holds keep the best level
so far and the level of the code under test, a StrongARM latch compares them, and a
SystemVerilog search on a 20 MHz clock steps the codes and keeps the best. The hold that
tracks the code under test opens before the latch fires, and when that code wins the
search flips its pointer, so that no level is ever copied from one hold to the other.
The calibration path then powers down and the LNA runs alone.

```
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
```

## Results

All four analog blocks are drawn, and every bench of halow_lna simulates them extracted.
The table below comes from `.ci/run` on a clean clone of commit cf9fd57, which passed
(exit 0) in 4799 s, about 80 minutes, with an empty HOME and the locked limits beside
it. halow_lna, lna_core, detector, sample_hold and strongarm all ended at SIGNOFF PASS,
halow_lna with 41 of 41 rows met and its 4 faults caught, and lna_core with its fault
caught by LVS. signoff/pending then held one row outside CI, which the commit after it
removed (the crossing's tuning step, below). Each cal transient took 4612 to 4661 s of
analysis and 601 k to 605 k time points, with five other simulations beside CI at the
lowest priority, so the aim of 60 minutes a transient on an idle core is not shown.
In it lna_core, the detector and the latch were simulated with parallel fingers merged
(Drawn blocks below). The merged lna_core is not Magic's netlist at the input: at ff_hot
its S11 reads -12.28 dB against -13.77 dB on Magic's netlist, with the AC best code 14
against 13 (doc/failures.rst, "Input match moved with lna_core's remaining merges"), and
both meet every row. Each block's own configuration passed DRC, LVS, extraction and its
row at every corner in that run.

Every figure below is the worst of the corners tt, ss_cold and ff_hot, as `.ci/run` on a
clean clone of commit cf9fd57 printed it (build/signoff/halow_lna/report.json and
build/signoff/lna_core/report.json). In the column "netlist", "extracted" means that
every drawn block in the testbench was extracted from its layout (capacitance only,
coils attached as models, the kit's standard cells from their SPICE netlist), "model"
that the figure comes from the Verilog-A model fitted to those blocks at that corner,
"RTL" that it comes from the search in Icarus, and "routed" from the search after the
stock flow. The calibration rows come from the whole circuit as transistors with the
search logic in d_cosim through Verilator. signoff prints "met on the schematic" for a
row whose testbench holds the kit's standard cells, which have no layout here.
The detector rows run at -20 and 85 C at each corner, and their worst case names the
temperature.

| row | limit | worst | at | netlist |
|---|---|---|---|---|
| in-band gain after calibration, typical (function_tt) | at least 10 dB | 21.1383 dB | tt | extracted |
| in-band gain after calibration (function) | at least 10 dB | 20.7503 dB | ss_cold | extracted |
| calibration length (cal_cycles) | at most 80 cycles | 53 cycles | every corner | extracted |
| gain peak after calibration (cal_peak) | 870 to 925 MHz | 895 to 898 MHz | tt | extracted |
| calibrated code against the AC best code (cal_code) | at most 1 LSB | 0 LSB | tt | extracted |
| held level at the strobe against det settled before it, worst code (held_error) | at most 1 mV | 0.170752 mV | ff_hot | extracted |
| voltage gain, 863 to 930 MHz, best code and neighbours (gain) | at least 10 dB | 20.0563 dB | ss_cold | extracted |
| noise figure, 863 to 930 MHz (nf) | at most 6 dB | 3.65981 dB | ff_hot | extracted |
| input reflection, 863 to 930 MHz (s11) | at most -10 dB | -12.2823 dB | ff_hot | extracted |
| LNA and bias power, calibration path off (power) | at most 1.0 mW | 0.8912141 mW | tt | extracted |
| the same at 1.08 and 1.32 V (power_supply) | at most 1.0 mW | 0.79241 to 0.98756 mW | tt | extracted |
| stability factor mu, every code, 10 MHz to 20 GHz (stability) | at least 1 | 1.00172 | ss_cold | extracted |
| hold and latch offset, mean and 3 sigma of 40 seeds (hold_offset) | within 6 mV | -2.5949 to 3.0764 mV | ff_hot | extracted |
| the same with both inputs at 0.93 V, the top of the detector's range, 40 seeds (hold_offset_top) | within 6 mV | -3.5952 to 3.9934 mV | ss_cold | extracted |
| droop of a hold that keeps its level for 16 codes, 2.4 us, the other hold 5 mV below (hold_droop) | within 1.5 mV | -0.184 to 0.3561 mV | ff_hot | extracted |
| the same with the kept hold at the top and the other hold at 0.15 V (hold_droop_far) | within 1.5 mV | -0.313 to -0.0356 mV | ff_hot | extracted |
| IIP3, 899 and 901 MHz (iip3, stretch) | at least -15 dBm | -3.6159 dBm | tt | extracted |
| reverse gain, 863 to 930 MHz (reverse_gain, stretch) | at most -30 dB | -50.0895 dB | ff_hot | extracted |
| tuning span, code 0 to code 15 (bank_span) | at least 140 MHz | 151.173 MHz | ss_cold | extracted |
| in-band tuning step (bank_step_min, bank_step_max) | 8 to 12 MHz | 8.2709 to 11.7932 MHz | ff_hot | extracted |
| calibration supply with cal_en low (cal_path_off) | at most 1 uA | 0.2635755 uA | ff_hot | extracted |
| bank static current, code 15 less code 0 (bank_static) | -1 to 1 uA | -0.3609 to 0.0003 uA | ff_hot | extracted |
| mirror ratio (mirror_ratio) | 15.68 to 16.32 | 15.8376 | tt | extracted |
| power, mean plus 3 sigma of 40 seeds (power_mismatch) | at most 1.0 mW | 0.82769 to 0.97094 mW | tt | extracted |
| mirror ratio, mean and 3 sigma of 40 seeds (mirror_ratio_mismatch) | 14.4 to 17.6 | 14.634 to 17.348 | tt | extracted |
| bias loop phase margin, 1 pF on ibias (bias_loop_margin) | at least 45 degrees | 61.6429 deg | ff_hot | extracted |
| calibration supply 300 ns after cal_en over its settled value, from a supply ramp (detector_startup) | 0.95 to 1.05 | 1.0001 to 1.007 | ss_cold | extracted |
| detector rise at the best code (detector_rise) | at least 400 mV | 520.2201 mV | ff_hot, 85 C | extracted |
| detector ripple (detector_ripple) | at most 1 mV | 0.6976 mV | ff_hot, -20 C | extracted |
| error 100 ns after the largest code step (detector_settling) | at most 1 mV | 0.3526 mV | ss_cold, -20 C | extracted |
| tracking hold less det settled at the strobe (hold_acquisition) | at most 1 mV | 0.1106 mV | ss_cold, 85 C | extracted |
| hold pedestal, strobe to latch clock (hold_pedestal) | at most 0.5 mV | 0.1479 mV | ff_hot, 85 C | extracted |
| voltage gain at 900 MHz, core alone, code 8 (core_gain) | at least 10 dB | 20.5313 dB | ff_hot | extracted |
| model peak gain less the whole LNA's, AC best code (model_agreement) | -1 to 1 dB | -0.0019628 to 0.10178 dB | ss_cold | model |
| model search, vos_mv at -6 and 6 mV, against the AC best code (model_offset) | at most 1 LSB | 0 to 1 LSB | ss_cold, -6 mV | model |
| model bit error against one unit capacitance, model_bank testbench (model_bits) | at most 0.25 LSB | 0.00446906 LSB | ff_hot | model |
| model search at five resonance positions, vos_mv at -6 and 6 mV (model_positions) | at most 1 LSB | 1 LSB | every corner | model |
| model detector level less the transistors', best code and two neighbours each side (model_detector) | at most 2 mV | 1.24166 mV | tt | model |
| failures of the search's self-checking testbench, 768 trials (logic_bench) | 0 | 0 | no corner | RTL |
| unknown outputs after reset, Icarus (logic_reset) | 0 | 0 | no corner | RTL |
| routing and DRC violations of the stock flow (flow_violations) | 0 | 0 | slow, fast | routed |
| worst setup slack, 5% derate (flow_setup) | at least 0 ns | 38.1293 ns | slow | routed |
| worst hold slack, 5% derate (flow_hold) | at least 0 ns | 0.1069 ns | fast | routed |

In the same run lna_core passed DRC, LVS (97 devices and 14 ports) and extraction, with
an area of 24683 um2 and 1041 fF of wiring, the detector with 38 devices, 25241 um2 and
720 fF, the hold with 15 devices, 2310 um2 and 81 fF, and the latch with 60 devices,
10154 um2 and 580 fF. The five planted faults were caught: the missing bank via by LVS
of lna_core, the bank resistor returned to its bit by the bank_static row, one unit too
many in bit 1 by the model_bits row, and the inverted comparison and the pointer that
never flips by the logic_bench row. doc/faults.rst gives each figure with and without
its patch.

The calibration chose code 9 at tt, 5 at ss_cold and 14 at ff_hot, each in 53 cycles and
each the AC sweep's best code, with the gain peak at 895 to 898 MHz. held_error is met at
every corner: 0.063 mV at tt, 0.080 mV at ss_cold and 0.171 mV at ff_hot. With two equal holds each level is acquired in
the same way over two cycles and never copied, so the error is what remains of det's
settling and the pedestal. The cal transient runs the trapezoidal rule at a reltol of
1e-6 (see Solver settings below). The earlier runs, at gear and the configuration's
reltol of 1e-4, chose code 4 at ss_cold, and at ff_hot their det at a strobe lay up to
20.8 mV from a run with gear at 1e-6 (R28 of doc/design_review.rst). signoff/pending
is empty. The tuning step at the crossing of ff, 1.32 V, 85 C and wcs passives, 12.24 MHz
against at most 12 in a run of `make crossings` with lna_core merged whole, read
11.85 MHz once the tank's fingers were kept apart (doc/crossings.rst). The datasheet (doc/datasheet.rst) has the plots, and
doc/crossings.rst the calibration at -28 and -22 dBm (`make cal-tone`), the solver's
convergence runs and the detector start-up at the crossings.

## Calibration path

The search gives each code three cycles of its 20 MHz clock. The code steps, and the hold
that the pointer does not name tracks det for two cycles. On the third the strobe rises
and that hold's track falls on the same edge. The top level opens the hold one gate after
the edge and fires the latch one delay cell later, so the latch's kick lands on two
floating holds. A hold that starts tracking as the strobe ends closes its switch one more
delay cell later, once the latch has reset. At the next edge the search reads dec
through its pointer, and when the code under test won the pointer flips to the hold that
tracked it. Both holds acquire det in the same way over the same two cycles, and no level
is ever copied. With a start wait of four cycles the calibration takes 4 + 16 x 3 + 1 =
53 cycles.

The latch (cells/strongarm.sp) is a double-tail comparator with two integrating input
pairs. An nMOS pair discharges two precharged nodes and a pMOS pair charges two
discharged ones, both steer one regenerative stage, and an SR latch keeps dec. Both
integrators' tails are cut once the stage has decided, which ends the kick on the holds
early. One pair works wherever the other runs out of headroom, so the latch decides over
the detector's whole output range, from near 0 V to its mirror's compliance about 0.15 V
below vdd_cal. With the clock low every node is reset and only leakage flows. The
clock is self-timed inside the latch: a NAND of the two output inverters sets a done
flag, which the strobe's fall clears, and the latch's own clock falls once it is set, so
the whole latch resets about 0.65 ns after it has decided (8.7 to 11.1 ns after the clock
at the ss_cold trip, offset testbench at 0.93 V, schematic) and the SR latch holds dec for the rest of the strobe. Without it the
discharged nMOS integrator sat under both held gates for the whole strobe; with the kept
hold at the top of the range and the other at its bottom, the kept hold's input device
carried the whole tail and its gate current took about 0.23 mV a code from the hold at
ff_hot (``hold_droop_far`` -3.63 mV). With the self-timed clock that case reads
-0.262 mV at ff_hot in the CI run of commit be3082e (doc/failures.rst).

In reset the latch's pMOS tail floats a threshold above the lower input, and it couples
onto each floating hold through its input device's overlap, about 0.3% of the tail's
move. In the cal transients the kept hold, read 5 ns before each strobe, falls by up to
0.19 mV a code after the peak, where the tracking hold falls by about 50 mV a code (tt
and ss_cold of the CI runs of commits 1a9676e and 51627a4, read from cal_transient.txt
with a scratch script). The
droop testbench reads no such fall, because its tracking hold stays at one level. Run
once with the tracking hold stepped down 100 mV a code for eight codes and then back to
5 mV below the kept hold (tt, a scratch deck of the droop testbench's far case, run
build/droop-reversal), the kept hold fell 0.33 mV a code and came back to within
0.02 mV of where it started, so it is a shift and not lost charge. At a decision the
tail is driven again, and what stays is about 0.3% of the difference between the tail's
levels when the two holds were taken. For a close decision that is the step from the
best code before the kept one to the kept one: about 0.1 mV for a step of 30 mV, an
estimate from the coupling ratio above, not a run.

Both holds are the same cell (cells/sample_hold.sp): a bootstrapped nMOS switch of two
devices in series, whose middle node is pulled to vdd_cal while holding, onto 1 pF of
cap_cmim, with a 0.8 um pMOS dummy on the held node that gives back most of the switch's
charge as it opens. The pedestal is -0.11 to +0.08 mV at every corner at -20 and 85 C
(the detector testbench in the CI run of commit be3082e, calibration path schematic),
read once the switch has opened and before the latch's own clock rises. The dummy was
0.3 um wide until the latch's clock became self-timed: till then the latch clock's
rising edge, which kicks both holds up by about 1 mV, had reached half swing when the
testbench read the hold, and hid a pedestal of -0.32 to -0.75 mV (doc/failures.rst).
Both holds float for microseconds, so the offset bench runs its transient at a reltol
of 1e-5 and the droop bench at 1e-6 with a 100 ps step limit, instead of the
configuration's 1e-4, whose Newton residual stays on a floating node as charge
(doc/failures.rst), and every bench has 1 Tohm from each node to ground (rshunt),
without which the operating point of a floating hold was lost at ss_cold. With the
drawn holds and latch the offset transient's own operating point was lost at some
seeds of ss_cold even so, so the offset bench (halow/offset.py) first runs
benches/offset_op.sp: the current for level from operating points with the holds, latch
and gates unpowered, then every source ramped up from zero in 50 ns with both holds
forced at level, and its transient starts held at the voltages written 150 ns later.

The detector (cells/detector.sp) runs its square-law device from a bias that follows
absolute temperature, two branches that differ by one gate-source drop across an rppd,
with a start-up device that also pulls the mirror gate off vdd_cal, all switched by
cal_en. Its load is an rsil resistor whose
resistance rises with temperature. Both make up for the fall of a square-law device's
gain as the thermal voltage grows, so the rise holds 400 mV at slow process, 85 C and
1.08 V, where the earlier detector rose 288 mV. A cascode on the detector's drain, biased
by three gate-source drops, limits the drain only at high supply and when hot, where
drain-induced barrier lowering would raise the gain with the supply. The detector
testbench solves its transient with the trapezoidal rule at a 20 ps step, since gear
damps the tone at that step.

## Solver settings

The cal transient (benches/cal_transient.sp) runs the trapezoidal rule at a reltol of
1e-6 with KLU, about 600 k time points a corner. Gear damps the 900 MHz tone at the
steps that a reltol of 1e-4 allows, and the trapezoidal rule's frequency warping at a
coarser step shifts the tank's resonance by a fraction of a code, which skews det across
the codes: at 1e-5 det at a strobe lay up to 2.2 mV from a run at 1e-6. At 1e-6 det at every strobe lay within 0.50 mV of a run at 1e-7 at each corner (0.43 mV at tt, 0.37 mV at ss_cold, 0.50 mV at ff_hot), and the code, held_error and the peak did not change (doc/crossings.rst).
The operating point is not solved at that tolerance. At 1e-6 it failed at ss, 1.32 V,
-20 C, at tt, 1.08 V, 85 C and at ss_cold with a mismatch seed, so the cal testbench
first solves it at the configuration's reltol of 1e-4 in a deck of its own
(benches/cal_op.sp), which writes every node voltage into cal_op.ic with `wrnodev`.
halow/cal.py drops from that list the nodes that sources drive and the coils' inner
nodes, and the transient deck includes the rest as initial conditions, so its own
operating point at 1e-6 holds those nodes and solves the coils' and sources' currents
and the devices' inner nodes, which converges. Until commit 6497bb9 the list held every
node, and then the holding conductances carried the coils' and supplies' currents, so
the coils started with no current and at ss_cold the first steps failed
(doc/failures.rst, "Held start with the coils empty"). A start with `uic` also began
the coils with no current: at tt det lay 2.8 mV below the earlier start's at code 0,
falling to 0.02 mV by code 15 (schematic, run build/run-cal-uic-tt against a run of the
earlier decks). The detector testbench runs the trapezoidal rule at a 20 ps step,
the droop testbench a reltol of 1e-6 with a 100 ps step limit, and the offset testbench
1e-5 with 200 ps. In this landing the strobe levels of the cal transient and the
detector, droop, start-up and power figures were each checked once at half the step or
a tenth of the tolerance (doc/crossings.rst and doc/failures.rst; the power figures at
tt and ff_hot did not move at a 0.5 ns step, runs build/run-power-full and
build/run-power-half). The offset testbench's settings come from the earlier check that
doc/failures.rst records. The stretch row iip3 was not checked, nor the model
testbench's detector transient (benches/model_detector.sp), which still runs gear at the
20 ps step at which the detector testbench's rise moved 6.5 mV, so the transistor levels
that the model is fitted to and compared with are read through gear's damping.

## Drawn blocks

The core (lna_core) is drawn by layout/lna_core.py with the kit's PCells into
build/gds/lna_core.gds, which is never committed. The 15 bank units and one dummy unit
sit in a 4 x 4 common-centroid array inside a ring of dummy cap_cmim, with bit 0 and the
dummy in two of the centre cells. M1's 32 fingers are drawn as four groups of eight in
one row, with a dummy finger at each end. Each of the three gaps between the groups
holds three of the mirror's nine strings of three series fingers, so the row is
symmetric about its middle block and both devices share one centroid. M2 sits beside
M1, and the cascode gate's bias branch between the cascode gate capacitor and the loop
capacitor. signoff/lna_core.toml runs DRC, LVS and extraction on it and one row on the core
alone (benches/core.sp). Every bench of signoff/halow_lna.toml and of the crossings
simulates the extracted core.

![lna_core layout](doc/lna_core_layout.png)

The detector, the sample-and-hold and the latch are drawn the same way, each by one
script (layout/detector.py, layout/sample_hold.py, layout/strongarm.py) into build/gds/,
and each has a configuration of its own (signoff/detector.toml, signoff/sample_hold.toml,
signoff/strongarm.toml) that runs DRC, LVS and extraction and one row on the block
alone. Every bench of signoff/halow_lna.toml simulates all four blocks extracted; only
the kit's standard cells between the logic and the analog pins stay schematics.

| block | matching as drawn | extracted MOS devices | own row |
|---|---|---|---|
| lna_core | M1 and the mirror strings in one row about a common centre, bank in a 4 x 4 common-centroid array | 121 | core_gain |
| detector | xmd among the replica's 47 fingers of the same 3 um width, mirror diode between two halves of the mirror output, reference branches in common centroid, filter resistors and capacitors as PCells | 111 | detector_alone_rise |
| sample_hold | one cell placed twice, so both holds are copies; held node on metal2 away from the gate lines | 13 | pedestal_alone |
| strongarm | every pair a cross-quad (A B over B A), the whole latch mirror-symmetric about its centre line with the pair nets swapped | 84 | latch_decision |

Extraction makes each finger a device, so with every block extracted the whole circuit
holds 422 MOS devices, against 312 with the calibration path as schematics (both counted
from the netlists that signoff simulated: the listed cells, two holds, 78 in the kit's
standard cells and two in the mixer load). The cal transient's time follows that count.
Each current ratio of the detector keeps one finger width on both sides, since the
kit's current per um at these lengths changes with the finger's width, so the replica
stays 47 fingers (doc/failures.rst). halow_lna therefore simulates lna_core, the
detector and the latch from their extraction with parallel fingers merged
(halow/merge.py, run by `make layout` on the output of `signoff extract`): the same
nets, lengths and finger widths, with widths, junction areas and perimeters added, and
every wiring capacitor kept. The kit draws its length and width errors once a device,
so a merged device holds no more fingers than the schematic's device that it stands for
(lna_core's M1 stays four devices of eight fingers; merged whole it put the mirror ratio
at 13.87 to 18.18 over 40 seeds). The kit's model also gives a device of several
fingers other junction capacitance than as many devices of one, which the tank feels, so
lna_core's fingers on out and on the bank's bit lines (the cascode and the bank
switches) stay as extracted: merged, they moved code 0 from 958.6 to 966.1 MHz at
ss_cold and the largest step from 11.78 to 12.18 MHz. The detector's 111 fingers become
26 devices, the latch's 84 become 62 and, since commit cf9fd57, lna_core's 121 become 91,
so the whole circuit evaluates 285 (315 with lna_core unmerged). The holds have no parallel
fingers and are simulated as Magic extracts them, and each block's own configuration
judges its row on Magic's netlist. The offset testbench's seeds are thus drawn device by
device as in the schematic rather than finger by finger. The latch's mirror symmetry makes each net's wiring equal
to its twin's by construction: no coupling of the two sides differs by more than
0.05 fF or 2% in the extracted latch, and with 1 mV either way at its inputs the two
output inverters switch within 0.03 ns of each other at every corner.

![detector layout](doc/detector_layout.png)
![sample_hold layout](doc/sample_hold_layout.png)
![strongarm layout](doc/strongarm_layout.png)

The extracted core adds about 100 fF on out, so the fixed tank capacitor and the bank
unit were re-centred on it. Code 0 now sits at 996 MHz at tt, where the schematic put it
near 976 MHz, because only there do the in-band steps stay within 8 to 12 MHz at both
cap corners. The margins are thin (8.26 MHz at ff_hot, 11.76 MHz at ss_cold, in the CI run
of commit a0d4c7b).

    make layout        # the GDS of every drawn block
    make rules         # tie distance and wide-line spacing, measured on each GDS
    make layout-png    # doc/BLOCK_layout.png for every drawn block

layout/rules.py measures two rules of the kit on the GDS with the project's own code:
every part of an N+ active area outside an NWell lies within 20 um of a p+ substrate
tie (LU.b), and lines wider than 0.3 um on Metal1, 0.39 um on Metal2 to Metal5, 10 um on
Metal1 to Metal5 and 5 um on TopMetal2 keep 0.22, 0.24, 0.6 and 5 um to their
neighbours over parallel runs above 1, 1, 10 and 50 um. It exits non-zero on any
violation and on a missing or unreadable file. It found no violation on any of the four
layouts.

## Bias mirror

The mirror device is nine strings of three M1 fingers in series with a 220 ohm rppd, and
M1 is four devices of eight fingers, so the ratio sigma fell from 8% to about 3% over 40
seeds. The stacked strings follow their drain voltage less than M1 does, and in the DC
runs made while sizing the bias the ratio moved by about 8.5 per volt of the cascode
gate (`signoff sim` runs of the power testbench on the extracted core). The cascode gate
is therefore held by two diodes, each three fingers of M1's length in series, fed with
0.9 uA copied from the mirror gate through a pMOS pair, so M1's drain sits near 0.44 V
at tt over the whole supply range. In the same runs the gate sat at 0.968, 0.978 and
0.982 V at 1.08, 1.2 and 1.32 V at tt. At ss_cold the pMOS pair runs out of headroom and
the gate sits just below vdd, as it did when it was tied to vdd. In the CI run of commit
a0d4c7b the ratio at tt is 15.64, 15.84 and 15.96 at 1.08, 1.2 and 1.32 V, against 14.8,
15.9 and 17.1 with the gate on vdd, and the LNA and bias draw 0.792, 0.891 and 0.988 mW.
The power_supply row holds the two ends of the supply at tt. At ff_hot the LNA now runs
17% less current (0.919 mW against 1.111 mW in the CI run of commit be3082e), which
costs 0.63 dB of gain (20.35 dB worst in band) and adds 0.21 dB of noise figure (3.74
dB). The figure of merit G / ((F - 1) P), with G the in-band worst voltage gain as a
ratio, F the worst noise factor and P in mW, rose from 8.04 to 8.29 at ff_hot between
those two runs; with G as a power ratio it fell from 90.0 to 86.3. A 2 pF capacitor with
a 5.6 kohm zero resistor on mirror_gate keeps the bias loop's phase margin at 58 degrees
or more with 1 pF on the ibias pin (benches/loop.sp, Middlebrook's double injection).

## Model

model/halow_lna.va is a Verilog-A model of the LNA and its calibration path, compiled by
`make model` with OpenVAF into build/model/halow_lna.osdi. The input is a series R, L and
C with a transconductance, each moving with the tank's impedance at the tone (the Miller
path), and M1's current drives a parallel R, L and C(code) tank with one unit
capacitance for the bank. The detector level at the tone is taken on the envelope from
the tank amplitude through a local power law and one lag, so the search transient needs
no RF simulation. The holds and latch carry the offset vos_mv. The two holds are copies
of one cell, so a held-level error shifts both alike and the model carries none; the cal
testbench's held_error, each hold against det before its strobe, reads at most 0.13 mV
at every corner in the CI run of commit a0d4c7b, and what differs between the holds is
in hold_offset, which the model takes as vos_mv.

The model predicts, at each corner and code, the gain against frequency and its peak,
the resonance, the noise figure, the tank amplitude and the detector level at the tone,
and the code that the search ends on under an offset and at resonance positions between
codes, which the transistors cannot afford at every corner in CI.

The model testbench (`python3 -m halow.model`, a command bench) fits the model at its
corner from block runs only, and then compares it with the whole LNA. The fit's inputs
are listed below.

| run | deck | what the fit takes from it |
|---|---|---|
| blocks | benches/model_blocks.sp | lna_core alone at its operating point (44 uA on ibias, ideal DC feeds through the coils' series resistance), its three-port impedance at gate, src and out at every code; the load on out (detector with cal_en low, mixer load); the RF port alone; the gate's resistance to ground (the real part of the core's gate current with its three ports driven alike, at 900 MHz); the core's short-circuit output noise at 900 MHz at every code |
| detector_N | benches/model_detector.sp | the detector block with both holds at the tank amplitude of the block best code and its neighbours |
| model_amplitude | benches/model_static.sp | the model's own amplitude, for the detector law |
| hold | benches/model_hold.sp | one sample_hold alone: the capacitance and leak of the holding node, and its tracking lag at det's level |

The coils are taken from cells/halow_lna.sp and cells/coil.sp as they are drawn there
(LG, LS and LTANK with Q 8 at 900 MHz). The bench composes the whole LNA's AC response
from the core's admittance matrix, the coils, the load and the port, and fits the input
network, gm and the tank to it as before. gamma is the core's short-circuit output noise
less the thermal noise of its own output conductance, which the tank's R already carries,
over 4kT and the model's gm at the block best code. Every parameter and its source are
written to model_params.txt in the run folder. The whole-LNA runs, model_ac
(benches/model_ac.sp, gain at every code) and noise (benches/model_noise.sp, NF at the
AC best code), feed no parameter. The bench then runs the model's AC, its noise and the
same cal_search in d_cosim with vos_mv from the row, at the corner's resonance and at
five resonance positions over one LSB. It prints peak_error_db (model peak gain less the
whole LNA's at the AC best code), peak_error_worst_db (the code of the largest error),
nf_db, model_nf_db and nf_error_db. The model_bank testbench (`python3 -m halow.model
bank`) runs only the block runs and the tank fit, and prints the bank's bit errors, which
the model_bits row judges. doc/failures.rst records how the fit reached its present form.

In the CI run of commit a0d4c7b the model's peak gain lay 0.057, 0.101 and 0.016 dB above
the whole LNA's at the AC best code at tt, ss_cold and ff_hot, and 0.25, 0.16 and
0.26 dB at the worst code. Its noise figure lay 0.15, 0.13 and 0.17 dB above the
transistors' (3.41, 3.21 and 3.74 dB), and its detector level within 1.03 mV of the
detector block's.

## Search logic and flow

tb/cal_search_tb.sv checks the search in Icarus against a real-number model of the tank,
detector and latch over 768 seeded trials, and tb/cal_search_reset_tb.sv drives unknown
inputs into reset and counts unknown outputs after it (`make logic`). flow/flow.py runs
cal_search through the stock OpenROAD flow at 20 MHz with the slow and fast corners and a
5% derate, and prints violations and the worst setup and hold slack (`make flow`, into
build/flow). doc/logic.rst describes all three.

## Ports of halow_lna

| port | direction | function |
|---|---|---|
| rfin | in | RF input, reached from a 50 ohm port through a cap_cmim DC block of 15 pF |
| out | out | tank node, loaded by the mixer input |
| ibias | in | reference current into the pin, 44 uA, with up to 1 pF on the pin |
| vdd, vss | supply | 1.08 to 1.32 V for the LNA, its bias and the code buffers |
| vdd_cal | supply | same level as vdd, for the detector, hold and latch only |
| code3 to code0 | in | bank code from the logic |
| track_a, track_b | in | hold A or hold B follows det while high; never both |
| strobe | in | latch clock, delayed in the top level so that the tracking hold opens first |
| cal_en | in | calibration path enable |
| dec | out | latch decision to the logic, high when hold A's level exceeds hold B's |

rst_n of the search logic must stay low for at least 4 us after vdd and ibias are
valid. The gate of M1 charges the DC block and Ct through RG, and ten such time
constants (10 RG (Cdc + Ct), 3.3 us at typical) settle it within a millivolt at every
corner.

## Tools

The project needs the sign-off command `signoff`, which is installed on the machine and
judges every row, together with ngspice 45 with d_cosim, OpenVAF, Verilator, Icarus
Verilog, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts ($FLOW_HOME), KLayout
and its Python module, and Python 3 with the packages in requirements.txt. `.ci/run`
stops at once when one of the tools is missing. Only the last line of `signoff`,
`SIGNOFF PASS`, means signed off; `SIGNOFF OPEN` means that everything that failed stands
in `signoff/pending`, and the project's verdict is `SIGNOFF OPEN` while a row stands there.

## Use

Calibration at the typical corner, printing the chosen code, the cycle count and the
in-band gain:

    make cal

Tests (the readouts' pytest suite, then `signoff run` on every configuration in
signoff/ at once, each on its own cores with its log in build/ci/):

    make test

The datasheet (doc/datasheet.rst) takes its plots and its results table from a finished
run: `make datasheet RUN=build/signoff/halow_lna RUN_NAME="..."` runs halow/datasheet.py,
which reads the lna_core run from beside it.

The cal bench runs two plain ngspice decks, benches/cal_transient.sp and
benches/cal_sweep.sp, after putting the corner's header and cells in front of them.
Every bench includes the fixture benches/lna_bench.sp (supplies, reference, the
circuit and the mixer load), and adds its own input. To run a cal deck by hand, give it
a corner's models and run it from the project root after `make cosim`; `.param
startup=1 reset=4.1u` at its end gives the start from a supply and reference ramp.
`SIMFLAGS` passes more options to `signoff sim` in the targets below (for example
`SIMFLAGS="--out build/run-x -j 2"`).

Other targets: `make case-cal78` runs the calibration with the search lengthened to 78
cycles, and `make case-startup` runs it at ss_cold from a supply and reference ramp
with reset held for 4.1 us.

`make crossings` runs each block's short testbenches once at the crossings of the
specification's ranges that the three locked corners leave out, from
crossings/halow_lna.toml, one testbench at a time (about 25 minutes). It is not part
of CI. Give a run folder with `CROSSINGS_OUT=build/run-NAME`.

`make case-startup` ran at ss_cold from a supply and reference ramp with reset held for
4.1 us, on the circuits of commit fb27a8a with the cal transient at gear and a reltol of
1e-4 (run build/run-startup, extracted core, calibration path schematic, about 54
minutes alone on one core). It
chose code 4 with 20.08 dB of in-band gain in 53 cycles, the peak at 902 MHz and
held_error at 0.143 mV, the same as the CI run from a settled operating point, so the
start-up wait holds at the slow corner with two equal holds.

With the calibration path drawn, no CI run has finished yet. Two runs were ended by hand:
that of commit e5472d0 (every finger a device) after 34 minutes, and that of commit
7638c91 (merged fingers, the transient started with `uic`) after 26 minutes, once
their decks had been superseded. The run of commit 60e4e21 was still in its cal
transients after 58 minutes, at about nine tenths of a core each. The cal bench's
limit is now 110 minutes, inside CI's 120. `.ci/run` on a clean clone of commit f820be0
failed (exit 2) after 6846 s (1 hour 54 minutes) of wall time here: every block
configuration passed, and halow_lna failed on its six cal rows, whose transients were
stopped by the 110 minutes, and on hold_offset and hold_offset_top, which lost 2 of 80
and 4 of 40 operating points at ss_cold. No other row of halow_lna was reported as
failed. Measured on segments of the cal transient, each would take about 128 minutes
on an idle core of this machine at one thread, against the aim of 60 (doc/failures.rst,
"Cal transients over the 110-minute limit"). The offset testbench was changed after that
run. In `.ci/run` on a clean clone of commit 8d6169b, started here and still in its cal
transients after an hour when this was written, all 120 offset runs gave a figure (read
from their logs): the offset lay within -2.46 to 2.74 mV at ss_cold, -2.59 to 3.08 mV at
ff_hot and -3.60 to 3.99 mV at the top of the range (mean and 3 sigma of 40 seeds), and
every block configuration passed, each running one simulation at a time, within 20
minutes. That run was lost when the machine restarted, before its cal transients ended.
The CI run of commit 9fde3fd, the last submitted, failed (exit 2) after 6762 s; the
part of its output on record shows every block configuration at SIGNOFF PASS and none of
halow_lna's lines, so which of its rows failed is not known here. Its cal transients,
with lna_core unmerged, would take about 98 minutes each on an idle core of this
machine (9.6 ms a time point on a 20 ns segment), too close to the bench's 110 minutes
with other simulations beside them. Since commit e2ee3be lna_core is merged as well
(doc/failures.rst, "Cal transients over the 110-minute limit").

With every block drawn, `.ci/run` on a clean clone of commit cf9fd57 passed in 4799 s,
about 80 minutes, inside CI's 120 (Results above). Before the calibration path was drawn,
CI (`.ci/run` on a clean clone of commit a0d4c7b, with the locked limits beside it and an
empty HOME) passed in 2931 s, about 49 minutes, on 8 cores, against the aim of 30
minutes. Both lna_core and halow_lna ended at SIGNOFF PASS, with signoff/pending empty.
The three calibration transients set the time: at a reltol of 1e-6 each took 605 k to
610 k time points and 2814 to 2829 s of analysis in that run, beside one more ngspice
job of a power testbench for part of it. The CI run of commit be3082e took 2788 s, with
2639 to 2685 s for each transient, and that of commit 1a9676e took 3687 s on a loaded
machine. CI ran again on a clean clone of commit 4d3a5af, which changes only documents
after a0d4c7b, and passed in 2798 s with the same figure for every row, and on commit
4e14a7a (a shared lag helper in the model bench, and documents) in 2701 s, again with the
same figures. doc/failures.rst
records why no lever of the solver or the circuit reaches 30
minutes with the cal transient converged: the step is set by the LNA's own tone, and
the time per step follows the count of MOS devices.
The earlier transient at gear and 1e-4 took 164 k points and 17.5 to
19 minutes, and CI then took 1279 s (commit 53cd037). Measured levers of the cal
transient: the trapezoidal rule at 1e-5 takes 335 k points and 1474 s, but misses the
convergence of the solver settings below by up to 2.2 mV; KLU takes about 40% off a
transient of the extracted circuit (it stays in the deck, since KLU in the
configuration's options breaks .noise); the 40 ps step limit does not bind at 1e-6,
whose mean step is 4.6 ps. The saved vectors (14) were not varied. The cal rows come
first in the locked limits, so the three transients start first, and every other row of
halow_lna shares the other five jobs. The calibration rows judge the whole circuit as
transistors at every corner, so the cal transient cannot move into a make target; the
cal bench's limit is 110 minutes (90 until the calibration path was drawn). `make signoff` starts every configuration at once,
halow_lna on 8 jobs and every other configuration on 1 (`JOBS_<name>` in the Makefile;
2 each until the CI run of commit f820be0, in whose first 35 minutes sixteen
simulations shared the 8 cores), and prints each log whole once all have ended.
