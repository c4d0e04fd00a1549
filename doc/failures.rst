Design failures
===============

Each failure met while designing, with its cause and fix. Figures are from schematic
simulations of the block in its own testbench unless a bench is named.

LNA core
--------

Mirror follower let the replica leave saturation
   An nMOS follower that shifted the reference loop down from ``ibias`` let the M2
   replica fall into triode at ff_hot (ratio 17.7, 1.09 mW) and pushed ``ibias``
   above the supply at ss_cold. Fixed with a pMOS level shift (``xmq``) referenced to
   the replica drain, so ``ibias`` tracks the supply one source-gate drop above it.

DC drop across the source coil cut the current
   The 4 ohm series resistance of LS drops about 3 mV at DC, which cut M1's current by
   3 to 4%. An rppd of about 80 ohm in the mirror device's source restores the ratio
   to 15.8.

Input resonance too high
   With LG at 15 nH the input resonated at 938 MHz and S11 was -13.5 dB at the band
   edges. LG of 17 nH moves the resonance to 896 MHz.

Bank step window missed at a cap corner
   The first bank stepped 9.4 MHz with code 0 at 983 MHz, which cannot keep every
   in-band step within 8 to 12 MHz at both cap corners. The unit was resized to
   52.8 fF and the fixed tank capacitor to 1.47 pF.

M1 transconductance below the plan
   M1 at 120 um and 700 uA gives 10.5 mS, not the 11 to 13 mS of the plan. LS was
   raised to 5.7 nH to hold the real part of the input impedance near 50 ohm.

Mirror mismatch broke the power limit
   With a mirror device of two 3.75/0.13 um fingers, 12 seeds of the power testbench at
   tt gave a ratio sigma of 8% and a power of 1.09 mW at mean plus 3 sigma. Two causes
   were found by switching off the mismatch of one device at a time. The small mirror
   device gave 7.3% alone, and M1 gave 3.4%, because the PDK draws one length error
   for a whole device and M1 was a single 32-finger device. The mirror is now nine
   strings of three M1 fingers in series, and M1 is four devices of eight fingers. At
   40 seeds (schematic, run folder build/run-mirror) the ratio sigma is 2.9%, power at
   mean plus 3 sigma is 0.964 mW and the ratio lies within 14.52 to 17.26.

Source resistor made the ratio follow the resistor
   A first matched mirror of 24 parallel fingers needed about 1.7 kohm of rppd under
   them to bring their current at M1's gate voltage down to 44 uA. The ratio then
   followed the resistor, from 13.5 at res bcs to 18.6 at res wcs, and fell from 16.9
   at -20 C to 14.4 at 85 C (operating point, tt). The stacked strings hold it within
   0.2% over the resistor corners, and between 15.16 at -20 C and 16.60 at 85 C.

Single-finger input devices cost gain
   M1 drawn as 32 devices of one finger each gave the smallest mismatch, but lost
   0.4 dB of in-band gain and moved S11 at tt from -19.8 to -17.2 dB in the ac
   testbench. Four devices of eight fingers give the single device's figures
   (20.37 dB, -19.9 dB).

Stacked mirror lost the supply tracking
   The stacked strings respond less to their drain voltage than M1, so the ratio at tt
   rises from 14.79 at 1.08 V to 17.05 at 1.32 V, where the two-finger mirror held
   15.76 to 15.83. At 1.32 V and tt the LNA and bias draw 1.048 mW. The specification
   bounds power at the typical corner (1.2 V) only, where the design draws 0.894 mW,
   so this is recorded and not fixed. A source resistor keeps the tracking but moves
   the ratio with the resistor corner, as above. At ss_cold (1.08 V) the lower ratio
   costs 0.4 dB: the cal testbench started from a supply and reference ramp chose
   code 3 with 20.23 dB of in-band gain, against 20.63 dB before.

Bias loop margin with a capacitive reference pin
   The mirror loop (mirror_gate, mirror device, replica, ibias, level shift) has a
   second pole at the ibias pin. With 1 pF on the pin the loop testbench gave a phase
   margin of 21 degrees at 20 MHz at tt, and 38 degrees with 0.1 pF. A 5.6 kohm rhigh
   in series with the mirror_gate capacitor, now 2 pF, puts a zero near 14 MHz. The
   margin is 63.6, 61.3 and 57.8 degrees at tt, ss_cold and ff_hot with 1 pF, and 57
   degrees with 15 fF (schematic, run folder build/run-mirror). The noise figure is
   3.41, 3.36 and 3.49 dB at tt, ss_cold and ff_hot.

Detector and hold
-----------------

Hold charged too slowly through a large load
   A 31 kohm detector load made the hold charge through the load and the second filter
   resistor with a time constant near 80 ns. A 1:14 pMOS mirror now drives a 3.2 kohm
   load.

Matched filter capacitor slowed the output
   Making the last filter capacitor equal to the hold capacitor doubles the output
   node while tracking, and a 4 kohm second resistor gave a 20 ns slow mode. The
   resistor is now 2 kohm, and the lost rejection is made up by a 600 fF pole on the
   mirror diode.

Transmission gate off at the top of the range
   A transmission gate at 1.08 V barely conducts for levels of 0.5 to 0.6 V and left
   24 mV of acquisition error at ss_cold. The switch is now an nMOS with its gate
   bootstrapped one supply above the input.

Droop through an off switch
   One switch at zero gate-source voltage leaks about 15 pA/um, about 75 mV of droop
   in 5 us. Two switches in series, with the middle pulled to vdd_cal while holding,
   reverse-bias the held-side device.

Pedestal of a wide switch
   The wide switch injected -1.26 mV of pedestal. The held-side device is now 0.5 um
   wide, with a 0.7 um pMOS overlap dummy.

Detector rise short of 400 mV
   With about 1.8 uA in the bias diode, the detector rose 343 mV at the typical best
   code in the detector testbench, against the 400 mV needed for the level fall
   between the second and third codes. The bias resistor was shortened from 160 um to
   90 um, which raises the idle current and the square-law gain together while the
   replica still cancels the idle level.

Acquisition judged from an empty hold
   The first detector testbench sampled from an empty hold, which charge-shares 1 pF
   with the output node and read 1.4 mV of acquisition error. The search never
   acquires that step after its first code, so the testbench now samples after the
   largest code-to-code step, as the search does.

StrongARM latch
---------------

Offset of the first cut
   The first cut (tail 4/0.13 um, inputs 16/0.5 um, latch pairs 4/1 um) had a sigma of
   2.5 mV at ss_cold. Its strong tail put the input pair in strong inversion, so the
   latch nMOS pair moved the trip 1.75 mV per mV. A current-limiting 1/1 um tail and
   32/0.25 um inputs fixed it.

Long latch nMOS moved the offset to the pMOS pair
   A 2/4 um nMOS latch pair moved the offset onto the pMOS pair and slowed decisions at
   0.6 V at ss_cold to 33 ns. The pairs are now nMOS 4/2 um and pMOS 8/1 um.

Offset of a floating held input
   Both inputs kick up by 13 mV at tt and by up to 68 mV at ff_hot when the strobe
   rises. The live input recovered through the detector's output network before the
   latch decided, and the held input on its floating 1 pF did not. The offset bench
   read a mean of +2.9 mV at ss_cold and +2.6 mV at ff_hot over 40 seeds, with mean
   plus 3 sigma of 6.5 and 6.6 mV against the limit of 6 mV, and one ff_hot seed past
   the end of the ramp. Equal capacitance on the inputs does not remove it. A second
   sample-and-hold now holds the live level while the strobe is high, so both latch
   inputs float on 1 pF during the decision and take the same kick.

Layout
------

Folded bias resistors too close
   The bank's 180 kohm rhigh is folded in four 15 um segments. At a segment pitch of
   1.3 um the salicide blocks of neighbouring segments were 0.40 um apart, under the
   0.42 um of Sal.b. The pitch is now 1.4 um.

Overlapping via stacks
   The stack from RG down to the gate bar overlapped the stack on M1's gate, and the two
   cut arrays, each centred on its own pad, fell closer than V2.b, V3.b, V4.b and TV1.b
   allow. RG and its stack are now placed from the right end of the M1 row, clear of
   the gate stacks.

Drawing slips
   A hand-drawn Via1 on the rmb head was 0.19 by 0.23 um (V1.a), and md's gate bar
   stopped 0.06 um short of the metal that ties it to the drain (M1.a). Both were
   redrawn.

Duplicate strips of the pmos PCell
   The pmos PCell draws each source and drain strip twice. The script took the copy for
   the next strip, so mq's drain strap was drawn over its source strip, 0.21 um from
   the gate via (M2.b). Strips are now taken once by position.

Mirror nets shorted to vss
   LVS refused the layout with vss and ibias shorted. A device with an odd finger count
   (m2r, md, mq) had its last strip counted as a dummy end and joined to the source
   bar, so each was shorted drain to source, and the diode md then tied every mirror
   net to vss. Only strips outside the drawn fingers now count as dummy ends.

Bank steps off the window on the extracted core
   Extracted, the core carries about 100 fF of wiring on ``out`` (66 fF of it to vss)
   and 3.9 fF on each switch node. Code 0 fell to 967 MHz at tt, and the smallest
   in-band step at ff_hot was 7.74 MHz against the limit of 8 (bank bench,
   build/run-layout, extracted core). At one frequency the step moves by about 26%
   between the cap corners (the MIM by 10% each way, and more through the off switch in
   series). A fit of the three corners showed that with code 0 near 976 MHz no pair of
   tank and unit sizes keeps every in-band step within 8 to 12 MHz at both ss_cold and
   ff_hot. The fixed tank capacitor went from 31.25 to 30.15 um and the unit from 5.88
   to 5.86 um, in the layout and the schematic. Code 0 is now at 996 MHz at tt, the span
   150.8 to 154.3 MHz and the steps 8.20 to 11.76 MHz over the three corners.

Benches
-------

Offset ramp too short for the kickback
   The first offset bench ramped the live level 0.9 mV either side of the held level
   (a parameter slip of 2.5m for 25m), and then 9 mV, with a strobe every 50 ns. One
   ff_hot seed never tripped inside the ramp and gave no figure. The ramp now runs
   12 to 15 mV either side over 48 strobes, with the strobe high for 50 ns as the
   search holds it.
