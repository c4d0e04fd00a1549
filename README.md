# ammis-halow

ammis-halow is a sub-milliwatt low-noise amplifier for the 863 to 930 MHz band of an
IEEE 802.11ah (Wi-Fi HaLow) receiver on IHP SG13G2. A telescopic cascode of sg13_lv
nMOS with inductive source degeneration drives an LC tank whose capacitance is a 4-bit
binary cap_cmim bank. At start-up a 900 MHz tone at -25 dBm enters the port, a
square-law detector reads the tank, a sample-and-hold keeps the best level so far, a
StrongARM latch compares the live level with the held one, and a SystemVerilog search on
a 20 MHz clock steps the codes and keeps the best. The calibration path then powers
down and the LNA runs alone.

```
            LG (Q 8)                      VDD ──┬─────────────┐
 port ─ Cdc ──┬──(((──── gate ┐               Ltank (Q 8)     │
 50 Ω   rfin  │               │  Cex          │               │
              │          M1 ──┤  ∥ Cgs   M2 ──┴── out ──┬── mixer load
              │               │                 │       ├── bank b[3:0]
 ibias ─ mirror ─ RG (rhigh) ─┘                 │       └── Cc ─ detector ─ det
              LS (Q 8) to VSS                   │                 │
                                                │       sample ─ hold ─ held
 clk ─ cal_search (SV) ─ code[3:0], sample, strobe, cal_en          │
            ▲                                   StrongARM (det, held) ─ dec
            └──────────────────────────────────────────────────────┘
```

## Results

RESULTS_TABLE

## Ports of halow_lna

| port | direction | function |
|---|---|---|
| rfin | in | RF input, reached from a 50 ohm port through a cap_cmim DC block of 15 pF |
| out | out | tank node, loaded by the mixer input |
| ibias | in | reference current into the pin, 44 uA |
| vdd, vss | supply | 1.08 to 1.32 V for the LNA, its bias and the code buffers |
| vdd_cal | supply | same level as vdd, for the detector, hold and latch only |
| code3 to code0 | in | bank code from the logic |
| sample, strobe, cal_en | in | hold track, latch clock, calibration path enable |
| dec | out | latch decision to the logic, high when the live level exceeds the held level |

rst_n of the search logic must stay low for at least 4 us after vdd and ibias are
valid. The gate of M1 charges the DC block and Ct through RG, and ten such time
constants (10 RG (Cdc + Ct), 3.3 us at typical) settle it within a millivolt at every
corner.

## Use

The project needs the sign-off command `signoff`, which is installed on the machine
and judges every row. Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`.

Calibration at the typical corner, printing the chosen code, the cycle count and the
in-band gain:

    make cal

Tests (the readouts' pytest suite, then `signoff run` on each configuration in
signoff/):

    make test

Other targets: `make case-cal78` runs the calibration with the search lengthened to 78
cycles, and `make case-startup` runs it at ss_cold from a supply and reference ramp
with reset held for 4.1 us.

CI_TIME
