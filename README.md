# ammis-halow

ammis-halow is a sub-milliwatt low-noise amplifier for the 863 to 930 MHz band of an
IEEE 802.11ah (Wi-Fi HaLow) receiver on IHP SG13G2. A telescopic cascode of sg13_lv
nMOS with inductive source degeneration drives an LC tank whose capacitance is a 4-bit
binary cap_cmim bank. At start-up a 900 MHz tone at -25 dBm enters the port, a
square-law detector reads the tank, a sample-and-hold keeps the best level so far, a
StrongARM latch compares the live level with the held one, and a SystemVerilog search on
a 20 MHz clock steps the codes and keeps the best. A second hold keeps the live level
while the latch decides, so that the latch's kickback lands alike on both inputs, and
until a sample has ended, so that its switch never closes onto the detector while the
held level is acquired. The calibration path then powers down and the LNA runs alone.

```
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
```

## Results

Every figure below is from the schematic, before the core was drawn, at the worst of the
corners tt, ss_cold and ff_hot, as `signoff run signoff/halow_lna.toml` printed it in
build/signoff/halow_lna/spec/table.md on the commit that added this table. The
calibration rows come from the whole circuit as transistors with the search logic in
d_cosim through Verilator.

| row | limit | worst | at |
|---|---|---|---|
| in-band gain after calibration, typical (function_tt) | at least 10 dB | 21.05 dB | tt |
| in-band gain after calibration (function) | at least 10 dB | 20.63 dB | ss_cold |
| calibration length (cal_cycles) | at most 80 cycles | 69 cycles | every corner |
| gain peak after calibration (cal_peak) | 870 to 925 MHz | 894 to 905 MHz | tt, ff_hot |
| calibrated code against the AC best code (cal_code) | at most 1 LSB | 1 LSB | ss_cold |
| voltage gain, 863 to 930 MHz, best code and neighbours (gain) | at least 10 dB | 19.90 dB | ss_cold |
| noise figure, 863 to 930 MHz (nf) | at most 6 dB | 3.62 dB | ff_hot |
| input reflection, 863 to 930 MHz (s11) | at most -10 dB | -13.09 dB | ff_hot |
| LNA and bias power, calibration path off (power) | at most 1.0 mW | 0.887 mW | tt |
| stability factor mu, every code, 10 MHz to 20 GHz (stability) | at least 1 | 1.0025 | ss_cold |
| hold and latch offset, mean and 3 sigma of 40 seeds (hold_offset) | within 6 mV | 4.28 mV | ff_hot |
| IIP3, 899 and 901 MHz (iip3, stretch) | at least -15 dBm | -3.31 dBm | tt |
| reverse gain, 863 to 930 MHz (reverse_gain, stretch) | at most -30 dB | -48.1 dB | ff_hot |
| tuning span, code 0 to code 15 (bank_span) | at least 140 MHz | 146.6 MHz | ss_cold |
| in-band tuning step (bank_step_min, bank_step_max) | 8 to 12 MHz | 8.24 to 11.84 MHz | ff_hot, ss_cold |
| calibration supply with cal_en low (cal_path_off) | at most 1 uA | 0.113 uA | ff_hot |
| mirror ratio (mirror_ratio) | 15.68 to 16.32 | 15.80 | tt |
| detector rise at the best code (detector_rise) | at least 400 mV | 407 mV | tt |
| detector ripple (detector_ripple) | at most 1 mV | 0.28 mV | ff_hot |
| error 100 ns after the largest code step (detector_settling) | at most 1 mV | 0.20 mV | ss_cold |
| hold acquisition after the largest code step (hold_acquisition) | at most 1 mV | 0.45 mV | ss_cold |
| hold pedestal (hold_pedestal) | at most 0.5 mV | 0.26 mV | ff_hot |

The rows of the model (model_offset, model_agreement), of the logic bench and reset test
(logic_bench, logic_reset) and of the OpenROAD flow (flow_violations, flow_setup,
flow_hold) are not measured yet, because those parts are not built. They stand in
signoff/pending with the layout, its configuration of kind analog, the planted faults
and the datasheet. The specification binds gain, noise figure, S11 and power on
extracted transistors, which waits for the layout.

The calibration chose code 8 at tt, 3 at ss_cold (the AC sweep's best is 4) and 12 at
ff_hot. `make case-cal78` ran the search lengthened to 78 cycles at tt: the bench counted
78 cycles and every calibration row was met.

## Drawn core

The core (lna_core) is drawn by layout/lna_core.py with the kit's PCells into
build/gds/lna_core.gds. The 15 bank units and one dummy unit sit in a 4 x 4
common-centroid array inside a ring of dummy cap_cmim, with bit 0 and the dummy in two
of the centre cells. M1's 32 fingers are drawn as four groups of eight in one row, with
a dummy finger at each end. Each of the three gaps between the groups holds three of
mb's nine strings, so the row is symmetric about its middle block and both devices
share one centroid. A string is three adjacent fingers of one diffusion whose two inner
strips carry no wiring. M2 sits beside M1. signoff/lna_core.toml
runs DRC, LVS and extraction on it and one row on the core alone (benches/core.sp, code
8, coils, port and mixer load attached). Every bench of signoff/halow_lna.toml simulates
the extracted core.

| figure (extracted core, run build/run-layout2) | limit | value | at |
|---|---|---|---|
| voltage gain at 900 MHz, core alone, code 8 (core_gain) | at least 10 dB | 20.36 dB | ss_cold |
| tuning span, code 0 to code 15 (bank_span) | at least 140 MHz | 150.8 MHz | ss_cold |
| in-band tuning step (bank_step_min, bank_step_max) | 8 to 12 MHz | 8.20 to 11.76 MHz | ff_hot, ss_cold |
| code 0 | | 996.1 MHz | tt |
| voltage gain, best code and neighbours (gain) | at least 10 dB | 19.19 dB | ss_cold |
| input reflection (s11) | at most -10 dB | -13.46 dB | ss_cold |
| reverse gain (reverse_gain, stretch) | at most -30 dB | -46.5 dB | ff_hot |
| power (power) | at most 1.0 mW | 0.894 mW | tt |
| mirror ratio (mirror_ratio) | 15.68 to 16.32 | 15.92 | tt |
| wiring capacitance (lna_core.wiring_fF) | | 1029 fF | |
| area (lna_core.area_um2) | | 24683 um2 | |

The gain, s11 and reverse gain rows come from the ac bench, the bank rows from the bank
bench and the power and mirror rows from the power bench (no mismatch samples), each run
alone at each corner with `signoff sim`. The loop bench gives no figure on the extracted
core, because it finds mb's devices by their schematic instance names, which the
extracted netlist does not keep. The rows of the results
table above that are not repeated here were measured on the schematic.

    make layout        # the GDS
    make rules         # tie distance and wide-line spacing, measured on the GDS
    make layout-png    # doc/lna_core_layout.png

layout/rules.py measures two rules of the kit on the GDS with the project's own code:
every part of an N+ active area outside an NWell lies within 20 um of a p+ substrate
tie (LU.b), and lines wider than 0.3 um on Metal1, 0.39 um on Metal2 to Metal5, 10 um on
Metal1 to Metal5 and 5 um on TopMetal2 keep 0.22, 0.24, 0.6 and 5 um to their
neighbours over parallel runs above 1, 1, 10 and 50 um. It exits non-zero on any
violation and on a missing or unreadable file.

The cal bench also prints the held level at the end of each sample against det settled
before its strobe (held_error, design review R12). After the live hold was held through
the sample, the held switch made to close after the latch reset, the first code tracked
up to its strobe and the detector's mirror ratio raised to 28, `signoff sim
signoff/halow_lna.toml cal` printed 0.48 mV at tt (run build/run-cal, code 8, 69 cycles,
21.05 dB), 1.68 mV at ss_cold (run build/run-cal-c, code 3 against the AC best 4,
20.63 dB) and 0.11 mV at ff_hot (run build/run-cal, code 12, the AC best, 21.03 dB), all
on the schematic. The ss_cold figure misses the 1 mV row and stands in signoff/pending. The detector testbench, which now strobes and samples as the search
does, printed an acquisition error of 0.29, 0.86 and 0.11 mV at tt, ss_cold and ff_hot,
a rise of 418, 423 and 448 mV, a ripple of 0.22, 0.14 and 0.45 mV and a pedestal of
0.04, 0.03 and 0.18 mV. The power bench at ff_hot printed 0.19 uA on vdd_cal with cal_en
low. The table above predates these changes.

## Ports of halow_lna

| port | direction | function |
|---|---|---|
| rfin | in | RF input, reached from a 50 ohm port through a cap_cmim DC block of 15 pF |
| out | out | tank node, loaded by the mixer input |
| ibias | in | reference current into the pin, 44 uA |
| vdd, vss | supply | 1.08 to 1.32 V for the LNA, its bias and the code buffers |
| vdd_cal | supply | same level as vdd, for the detector, hold and latch only |
| code3 to code0 | in | bank code from the logic |
| sample | in | held level tracks det while high |
| strobe | in | latch clock; the live level is held from its rise to the end of the next sample |
| cal_en | in | calibration path enable |
| dec | out | latch decision to the logic, high when the live level exceeds the held level |

rst_n of the search logic must stay low for at least 4 us after vdd and ibias are
valid. The gate of M1 charges the DC block and Ct through RG, and ten such time
constants (10 RG (Cdc + Ct), 3.3 us at typical) settle it within a millivolt at every
corner.

## Use

The project needs the sign-off command `signoff`, which is installed on the machine
and judges every row. Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`. The project's verdict is
`SIGNOFF OPEN` until the parts listed there are built.

Calibration at the typical corner, printing the chosen code, the cycle count and the
in-band gain:

    make cal

Tests (the readouts' pytest suite, then `signoff run` on every configuration in
signoff/ at once, each on its own cores with its log in build/ci/):

    make test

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
4.1 us. It chose code 3 with 20.63 dB of in-band gain in 69 cycles, the same as the run
from a settled operating point, so the start-up wait holds at the slow corner. On the
commit that made the held level a row it printed a held_error of 1.45 mV (run
build/run-cal-c, schematic), so the target fails on that row as the steady run does.

CI (`.ci/run` on a clean clone, with the locked limits beside it) took 1794 s, about
30 minutes, on 8 cores with nothing else running, before the configurations ran side by
side. The three calibration transients take 12 to 20 minutes each and set most of it.
`make signoff` now starts every configuration at once, halow_lna on 6 cores and every
other on 2 (`JOBS_<name>` in the Makefile), and prints each log whole once all have
ended. The offset samples, about 100 of the 136 CPU-minutes, now ramp over 32 strobes
instead of 48 and stop at the decision, about half the simulated time. The cal transient
already stops when done rises. Its step averages 16 ps, never reaches the 40 ps maximum,
and does not move with trtol. Trapezoidal integration cut it by 30% (8.1 against 11.5
minutes at tt, before the detector's mirror change) but moved held_error from 0.996 to
0.943 mV and one code's error by 0.23 mV, so the transient keeps gear and the header's
reltol.
