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

   Fixed later by holding M1's drain rather than tracking it: the cascode gate, which
   was tied to vdd through its RC filter, is now set by two diode strings fed with a
   copy of the reference, so M1's drain no longer follows the supply. A first cut with
   one 0.5 um diode finger in each string gave the cascode gate a sigma of 22 mV over
   40 seeds, and the ratio moves by about 8.5 per volt of that gate; strings of three
   M1-length fingers give about 9 mV. rmb went from 27 to about 220 ohm to put the ratio
   back near 15.9 at the lower drain voltage. In the CI run of commit a0d4c7b the ratio
   at tt is 15.64 to 15.96 from 1.08 to 1.32 V and the power 0.792 to 0.988 mW
   (``power_supply``), on the extracted core. The 1.32 V figure read 0.98756 mW at the
   bench's 1 ns step, at 0.5 ns and at a reltol of 1e-5 alike (that run's deck, rerun by
   hand).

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
   resistor with a time constant near 80 ns. A 1:14 pMOS mirror into a 3.2 kohm load
   fixed it, and the ratio was later raised to 28 into 1.6 kohm (below).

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

Held level low after each strobe
   The sample pulse rose at the clock edge at which the strobe fell, so the live hold
   closed its switch onto det while the held hold acquired. The bootstrap of each switch
   draws charge from det as it closes, and det dipped 15 to 18 mV at the start of the
   sample. In the cal transient at tt (run build/run-cal-base, schematic) every held
   level ended 1.5 to 1.9 mV below det settled before its strobe, and the detector
   testbench with the search's strobe and sample read 1.90 mV of acquisition error at
   tt. The live hold is now held from the strobe to the end of a sample and lets go
   0.8 ns after it, once the held switch has opened (0.90 mV in the detector testbench
   at tt).

Live hold reconnected after the latch reset
   Letting the live hold go 0.4 ns after the strobe fell, once the latch had reset but
   with the sample still starting at that edge, left 1.78 mV of acquisition error at tt
   in the detector testbench. The latch's kick reverses on the floating hold when the
   latch resets, so it was not the cause; the charge drawn by the live switch was.

Held switch closed during the latch reset
   Holding the held switch open until 0.4 ns after the strobe fell, so that the latch's
   kick leaves the held level before it closes, read 0.92 mV against 0.90 mV at tt. It
   is kept, because it also keeps the kick off det. What remained is the next entry.

Output network too slow to recharge the hold
   Once a sample starts on a settled det, det and the held level still recover
   together from the charge that the held capacitor takes, with a time constant near
   15 ns at tt through the 3.2 kohm load and 3.5 pF. They ended about 2.2% of the step
   between the two sampled codes low at tt and 4% at ss_cold: 0.92 and 1.97 mV after
   the largest step in the detector testbench. The earlier acquisition figure, det
   against the held level at the end of the sample, could not see this common recovery.
   Halving the first filter capacitor gave 0.74 mV at tt with twice the ripple, not
   enough for ss_cold. The mirror ratio is now 28 into 1.6 kohm, the same transimpedance
   with half the time constant: 0.29 mV at tt and 0.86 mV at ss_cold, with a ripple of
   0.22 and 0.14 mV and a rise of 418 and 423 mV (the resistor's end resistance puts the
   load 3% above half).

Held level low at ss_cold
   With the fixes above, the cal transient at ss_cold (run build/run-cal-c, schematic)
   ended the held level 1.68 mV low at code 1, 1.29 mV at code 2 and 0.69 mV at code 3,
   about 3.3% of the step between sampled codes, against 0.48 mV at worst at tt (run
   build/run-cal). The detector testbench at ss_cold shows both parts: 0.86 mV of
   acquisition error after a 49 mV step, and det still 0.52 mV above its final level
   100 ns after a code step, which the strobe then takes as the settled level. That tail
   was 0.20 mV before the mirror change, in the earlier testbench where the live hold
   did not reconnect at the code step; the two causes were not separated. The
   held_error row is unmet at ss_cold and stands in the pending list.

First sample from an empty hold
   The first code is always sampled, and the held level acquired it from an empty hold
   in one cycle. In the cal transient at tt (run build/run-cal-base) it ended 4.1 mV
   low. The search now keeps sample high from the start wait up to the first code's
   strobe, so the held level tracks the first code and its sample starts from a small
   step. Tracking on through the strobe left 0.97 mV, because the latch's kick then
   lands on det and the held level together.

Detector rise short on the extracted core
   With the extracted core and the stacked mirror, whose ratio falls to about 14.8 at
   1.08 V, the tank swing at the best code fell, and the CI run on the commit that put
   the extracted core into every testbench (clean clone, build/signoff/halow_lna)
   printed a detector rise of 343.5 mV at ss_cold and 399.0 mV at tt against the 400 mV
   row, which the schematic core had met with 423 and 418 mV. The detector mirror ratio
   was raised from 28 to 34 with the replica to match, which scales the rise without
   touching the output network's time constants. The detector testbench then printed
   408.4, 471.6 and 567.3 mV at ss_cold, tt and ff_hot (build/run-det-CORNER, extracted
   core), with settling, acquisition, ripple and pedestal still met.

Detector rise short at fast, hot and low supply
   At the ff_hot_low crossing (ff, 1.08 V, 85 C, passives bcs) the rppd load of the
   output network sits at its lowest, and the detector testbench on the extracted core
   rose 334.0 mV with the mirror ratio at 28 and 393.9 mV at 34 (build/run-crossings-det)
   against the 400 mV of the detector_rise row. A ratio of 36 rose 412.9 mV there, but
   the operating point of every AC run in the testbench then failed with "timestep too
   small" at ss_cold_bcs, where ratio 34 had converged (485.6 mV). A ratio of 35, with the
   replica at 35 detector copies, rose 403.4 mV at ff_hot_low and 497.6 mV at
   ss_cold_bcs (runs build/run-det35-ffl and build/run-det35-ssb), and 418.9 mV at
   ss_cold with 0.54 mV of settling against 0.49 mV at ratio 34 (build/run-det35-ss).
   It is kept. The margin at ff_hot_low is 3.4 mV.
   The CI run of commit 2c43180 then printed a held-level error of 1.97 mV at ss_cold
   against 1.84 mV at ratio 34, since the larger step between codes leaves a larger
   share unrecovered (see above). The held_error row was already missed there.

Held level copied from an older code
   The sample copied det into the one held hold when a code won, starting from the level
   of an older code, and the output network had not recharged 1 pF by the end of the
   sample at ss_cold: 1.97 mV of held-level error in the CI run of commit b854455, after
   the three attempts above. The search now uses the two holds as equals. The hold that
   is not the pointer's tracks det from the code step to the strobe, two cycles, and
   opens one gate after the strobe's edge, a delay cell before the latch fires. When the
   code under test wins the pointer flips, so no level is copied. The cal bench at
   ss_cold (run build/run-cal-lead, extracted core, calibration path as schematics with
   the earlier latch and detector) gave 0.065 mV at worst over the 16 strobes, 53 cycles
   and code 4 against the AC best code 5.

Pedestal of an oversized dummy at ff_hot
   The detector bench on the sequence with two equal holds gave a pedestal of 0.66 mV
   at ff_hot and -20 C and 0.61 mV at 85 C, against the 0.5 mV of ``hold_pedestal``,
   and 0.42 to 0.44 mV at ss_cold. The held level rose at every corner: the pMOS dummy
   on the held node, 0.7 um wide, gave back more channel and overlap charge than the
   series switch took, most at ff, where its threshold is lowest. Run alone at ff_hot
   and -20 C, a dummy of 0.5 um gave 0.40 mV, 0.35 um 0.20 mV, and none 0.26 mV of the
   other sign. At 0.3 um the pedestal is 0.09 to 0.14 mV at every corner and both
   temperatures (schematic runs build/runs/det2-tt, det2-ss_cold and det2-ff_hot).

Pedestal hidden by the latch clock's edge
   With the latch's clock self-timed, the CI run of commit 51627a4 read ``hold_pedestal``
   at 0.32 to 0.75 mV (0.75 mV at ff_hot and 85 C, against 0.5 mV), and ``held_error``
   at 0.34 to 0.73 mV, against 0.09 to 0.14 and 0.13 to 0.15 mV in the CI run of commit
   1a9676e. The switch's pedestal had not
   changed: rerun with the hold's nodes saved (ff_hot, 85 C), hold b fell 0.75 mV as
   its switch opened in both circuits. The latch clock's rising edge then kicked both
   holds up by about 1 mV, and with the clock buffer driving the latch's tail and
   precharge devices directly, that edge had reached half swing when the testbench read
   the hold, which cancelled most of the pedestal. The self-timed clock loads the buffer
   with two small gates only, so its edge comes 0.06 ns sooner and the latch's own
   clock rises two gates later, and the testbench now reads the pedestal alone. The
   dummy had been sized against the cancelled figure. Widened from 0.3 to 0.8 um, it
   gives -0.11 to +0.08 mV over the corners at -20 and 85 C (0.6 um: -0.08 to -0.36,
   0.7 um: +0.00 to -0.24; scratch copies, detector testbench at every corner). At
   ff_hot and 85 C the pedestal read 0.1055 mV at the testbench's 20 ps step and
   0.1010 mV at 10 ps (the CI run of commit be3082e, and its deck rerun at half the step).

Detector settling judged from an operating-point level
   The branch CI run of the sequence with two equal holds read 1.23 mV of
   ``detector_settling`` at ss_cold and 85 C on the extracted core, against 1 mV. In
   the detector bench hold B first opened onto det at the code step with the level that
   the operating point had left on it, 0.6 V against det near 0.39 V, and the charge it
   shared raised det by 70 mV, which the mirror's diode node, with a time constant near
   16 ns at slow process and 85 C, had not worked off 100 ns later (0.92 mV on the
   schematic). In the search, the hold that tracks a code holds the level of a code
   compared before. Hold B now tracks the first code beside hold A before the step, so
   it opens from the level of the code before; the bench reads 0.60 mV at ss_cold and
   85 C on the schematic. The mirror's diode pole is left as it is: a smaller capacitor
   on it raises the ripple at ff_hot and -20 C (0.73 mV of 1 mV), and a wider diode
   lowers the rise at slow process and 85 C (422.8 mV of 400 mV).

Mirror gate released late at start-up
   The start-up testbench read a calibration supply current of 0.19 of its settled
   value 300 ns after cal_en at ss_cold (0.97 at tt). The reference branches settled
   within about 25 ns, but the mirror gate, which a pMOS holds at vdd_cal while cal_en
   is low, was then discharged only by the detector's idle current, about 0.75 uA into
   0.75 pF, and took about 400 ns. A 1/1 um nMOS driven by the start-up node now pulls
   the mirror gate down during the start-up pulse, and the ratio is 0.998 at ss_cold.
   A 2/0.5 um device overshot to a 189 uA spike, and a 1/2 um device gave 0.963. The
   device leaks about 12 nA at ff_hot, which raises the idle level at the filter input
   by 1.2 mV and ``cal_path_off`` to 0.248 uA (runs build/run-startup-CORNER and
   build/run-power-ff_hot).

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

Kept hold drained by the input pair's gate current
   With the kept hold at the top of the detector's range and the other hold at 0.15 V,
   the kept hold's nMOS input device carries the whole integrator current. Once the
   integrators stopped, its source and drain stayed discharged under the held gate for
   the 50 ns that the latch clock was high, and the gate current of that 32 um2
   thin-oxide device took about 0.24 fC a code from the 1 pF hold at ff_hot (0.034 at
   tt, 0.006 at ss_cold). The droop testbench's far case (``hold_droop_far``) read
   -3.63 mV at ff_hot against 1.5 mV (run build/run-droop-1e6-ff-100p). Read at 360 ns,
   as the other cases are, it also held a step of about -2.2 mV from the latch's
   floating pMOS tail, which follows the lower input down and couples onto the kept
   hold through the overlap of its input device, so the far case reads the kept level
   at 440 ns, once the tracking hold has settled. Three attempts:

   1. A latch clock of three delay cells from the strobe (0.83 ns at ff_hot) in place
      of the whole strobe. The far case read -0.15 mV at ff_hot, but the offset
      testbench at ss_cold decides in 10 to 14 ns at its trip, longer than any such
      pulse, and with eight cells its operating points at ss_cold failed. Not kept.
   2. Two pMOS that pull the nMOS integrator's tail up once the latch has decided
      (gates set_b and reset_b). The far case read +0.25 mV at ff_hot, but
      ``hold_offset_top`` at ss_cold moved from -0.99 to 5.80 mV to -0.72 to 7.12 mV
      (mean and 3 sigma of the same 4 seeds), past its 6 mV limit: the pull-up starts
      while the outputs are still regenerating. Not kept.
   3. A self-timed latch clock (kept). Inside the latch, clki is the strobe's clock
      gated by a done flag that a NAND of set_b and reset_b sets and the clock's fall
      clears; clki falls once either output inverter has switched and resets the whole
      latch, tails and input devices included, for the rest of the strobe. The SR
      latch holds the decision. In the offset testbench at ss_cold and 0.93 V (seeds
      3 and 9, every strobe, transients rerun with the latch's nodes saved) dec and
      dec_b were at their rails when the reset began, 0.65 ns after the NAND switched,
      with decisions of 8.7 to 11.1 ns. The far case read
      -0.265 mV at ff_hot (-0.262 mV with a 50 ps step limit), -0.046 mV at tt and
      -0.026 mV at ss_cold; the near cases -0.161 to 0.490 mV at ff_hot (runs
      build/run-droop-st-CORNER-FAR). The new devices come after the latch's other
      devices in the netlist, so that every other device draws the same mismatch for
      a given seed: over the same 40 seeds at 0.93 V and ss_cold, 37 offsets were
      unchanged and 3 fell by one 0.8 mV step of the ramp (-0.47 to 5.28 mV, against
      -0.58 to 5.51 mV before; runs build/run-offset-base40-top and
      build/run-offset-st2-top, the latter on a scratch copy). A first cut, which took clkb from the gate before clki
      so that clkb fell first, and a copy with the new devices first in the netlist
      drew other mismatch for each seed. Over those two other sets of 40 seeds the
      top-of-range offset read two seeds past the ramp's 6 mV, and -2.11 to 6.60 mV
      (build/run-offset-st1-top and build/run-offset-st3-top, scratch copies);
      the second of them has the same circuit as the kept one. The new devices' leakage
      raised ``cal_path_off`` at ff_hot from 0.248 to 0.274 uA (CI runs of commits
      1a9676e and 51627a4). The 12-seed row reads
      -0.53 to 4.67 mV, so its margin depends on the draw (design review, notes).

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

Detector drawn with a wide mirror finger
   The first cut drew the mirror output xmp2 as two fingers of 94 um. The detector's own
   testbench then rose 0.86 mV, because a pMOS finger that wide carries far less current
   per um than the 4 um diode at L = 0.3 um, so the mirror fell below the replica's
   current. In the kit's models the current per um of an nMOS at 0.13 um near
   threshold changes by three to four and a half times between 1 and 24 um fingers, and
   that of a pMOS at 0.3 um falls steeply above about 12 um. Every current ratio of the
   detector now uses one finger width on both sides: xmd is one 3 um finger among the
   replica's 47, xnb eight 4 um fingers beside xna, xmp1 one 4 um finger between two
   halves of xmp2. xmp2 is 20 fingers of 9.78 um (195.6 um against 188 um), which makes
   up the 4% less current per um of its wider finger and puts det's idle level within
   4 mV of the earlier schematic at every corner. xmd's 3 um finger raised the
   detector's conversion by 14 to 18% over its 1 um fingers (detector testbench at tt,
   566 to 647 mV of rise at -20 C and 462 to 529 mV at 85 C, the detector a schematic).

Drawn detector slowed its settling
   Extracted, the detector's output x ran beside the replica's gate bias for about
   163 um (20.6 fF) and the mirror gate pg beside the reference nets nref and pref
   (11.9 and 11.2 fF), so each code step kicked the replica's bias and the self-biased
   reference. ``detector_settling`` read 1.077 mV at ss_cold and -20 C against its 1 mV,
   with the step between codes 8 and 9 at 68.5 mV (run build/run-ext-det). Moving those
   three capacitors to ground in a copy of the extracted netlist gave 0.516 mV. The
   tracks were reordered with supply tracks between them, which brought the couplings to
   1.4, 0.01 and 0.44 fF and the settling to 0.753 mV (the detector work's
   build/run-det-ss). What is left was not traced to one coupling.

Detector extracted with 111 devices
   Extraction makes each finger a device, and the cal transient's time follows the MOS
   count. With every current ratio on one finger width the replica alone is 47 fingers,
   so the drawn detector extracts to 111 MOS devices against 25 instances in the
   schematic, which had 324 fingers. The whole circuit has 422.

Resistor lengths refused by LVS
   LVS compares a resistor's length to 1%, and the output network's rsil (240 um) and
   rppd (7.7 um) were drawn as folded segments whose heads shorten the body (236 um).
   The schematic now gives xrl as four segments of 59 um and xr2 as two of 3.715 um,
   the same resistance. xrp and xrg keep their lengths, since their heads stay within
   1%.

Buried layer notched beside the n-taps
   The kit's rule deck grows a buried layer 1 um inside every wide n-well, and its union
   with the ntap PCell's own left notches under 1 um (NBL.a), in the detector and in the
   latch's pMOS rows. The n-taps now sit 1.3 um or more inside the well's edge.

Dummy of the hold switch took the held node's junction
   Magic gives a device whose source is also its drain the node's whole metal1 area as
   its junction. The hold's pMOS dummy, whose both sides are the held node, came out with
   10.1 um2 of source area and 29.8 um of perimeter on the held node. The held node's bar and
   stack are now on metal2, so its metal1 is only the contact pads (0.61 um2 and
   5.9 um extracted, against 0.27 um2 in the schematic).

Latch pairs drawn in one row lost their symmetry
   A first cut drew each pair as mirror-image halves, which matched the two sides'
   wiring by construction but is no common centroid. Interleaving the nMOS input pair in
   one row (A B B A) then coupled inp to tail_n with 5.90 fF against 1.84 fF for inn,
   and a one-row centroid (A A B B B B A A) left inp and inn at 0.31 and 0.59 fF to
   clkb with their gate tracks at unequal distances from the row. The extracted latch
   decided the wrong way at ff_hot with 1 mV on its inputs, an offset of 1 to 4 mV
   (latch testbench, ``signoff run signoff/strongarm.toml``). A one-row centroid has no
   mirror that swaps the pair's nets, so its wiring is symmetric only by care. Every
   pair is now a cross-quad, A B over B A, and the whole latch is drawn mirror-symmetric
   about its vertical centre line with the pair nets swapped, so each net's parasitics
   equal its twin's by construction. The one-finger latch pairs became two fingers of
   2 um to fill a quad. Where a net's quadrants sit on both sides it crosses its twin at
   a twist, and the two nets take the upper layer in turn from one twist to the next.
   No coupling of the two sides now differs by more than 0.05 fF or 2%, and set_b and
   reset_b fall within 0.03 ns of each other with 1 mV either way at every corner.

Latch too slow with its pair tracks run to side buses
   The first cross-quad ran each pair's tracks the full width of the latch to buses at
   its sides, which put 34, 32 and 56 fF on fall, mid and out, against 22, 14 and 40 fF
   before. At ss_cold the latch had not decided 20 ns after its clock with 1 mV on its
   inputs. The pair risers now run beside the centre line, and the pMOS input pair's
   dummies are tied to tail_p rather than to the rise nodes. The decision at 1 mV is
   14.7, 20.9 and 11.7 ns at tt, ss_cold and ff_hot, against 7.9 ns at tt for the
   schematic with its estimated wire loads; the clock and tail nets extract to 49, 48
   and 46 fF, against the 10, 10 and 6 fF that the schematic estimated.

Model
-----

The figures below come from the model bench on the extracted core, run by hand with the
corner's header and the extracted cells of a signoff run folder, unless a run folder is
named.

Charge form of a switched capacitance lost the capacitance
   Written as ``ddt(c_in * V(gate))``, with ``c_in`` depending on the code pins, the
   capacitor vanished from the AC analysis after OpenVAF compiled it: the input impedance
   read 20 kohm, the gate bias resistor alone. Every capacitance and inductance of the
   model is now written as the value times ``ddt`` of the voltage or current. The
   search transient carries no RF, so the charge lost at a code change does not matter.

One gm for every code tilted the gain
   A single gm fitted to the in-band gain of every code left the model's peak gain
   0.37 dB high at code 0 and 0.54 dB low at code 15 at ss_cold, because v(rfin) moves
   with the tank and the drain current per volt at rfin moves with it. The detector
   level at the best code and its neighbours was 26 mV off. gm is now fitted code by
   code, like the input network, and the peak error is under 0.13 dB at every code.

Detector level not a function of the small-signal amplitude
   At ss_cold codes 3 and 7 put 210.0 and 208.0 mV on the tank in the AC runs, but the
   detector gave 412 and 376 mV. The detector's gate capacitance grows at the peaks of
   the tone and lowers the resonance by about 18 fF of tank capacitance, which raises
   the amplitude of codes below the best and lowers it above. No power law of the AC
   amplitude can rank both sides. The model now carries that capacitance (``c_det``,
   fitted from the tank amplitude that each detector run reaches), and the law is
   fitted against the model's own amplitude at each code. The detector error fell to
   10.9 mV.

Input network fitted over a span wider than the band
   Fitted from 800 to 1000 MHz, the series r, l and c missed the input impedance at
   900 MHz by up to 0.5 ohm, and the tone amplitude through the 50 ohm port drifted by
   0.45% from code 3 to code 7 against the transistors. With the detector's exponent of
   2.1 that is 3 mV of detector level. Fitted over the band, the detector error at
   ss_cold is 1.08 mV.

Quadratic in the code could not follow the Miller path
   At tt the in-band l and c of the input rise by 7% towards code 7, where the tank
   resonates at the tone, and fall beyond it. A quadratic in the code left 2.5% of
   error, and the detector error was 1.92 mV against the 2 mV of its row. The input
   elements and gm now move with the real and imaginary parts of the tank impedance at
   the tone, three coefficients each as before. The detector error is 1.23 mV at tt,
   1.44 mV at ss_cold and 1.63 mV at ff_hot, where the quadratic had given 1.08 and
   0.30 mV, so the worst corner gained 0.3 mV (build/run-model, signoff sim of the
   model bench).

Channel noise straight into the tank
   With M1's channel noise injected at the drain alone, the model's noise figure at
   ss_cold was 5.21 dB against the transistors' 3.41 dB. The noise current also flows
   through LS and feeds back into the input loop, which cancels part of it. The model
   now passes the same noise through the source coil's share of the loop, and gives
   3.90 dB. The rest of the gap is left in gamma, held at 1 and not fitted.

Model fitted to the runs it was compared with
   gm, the input network and the tank were fitted to the whole-LNA AC (model_ac) with
   which model_agreement then compared the model, so the row read -0.004 to 0.006 dB and
   could hardly fail. They now come from lna_core alone, the load on out and the port,
   composed with the coils as drawn. On the circuit of commit 4a02b49 at tt the composed
   gain peaked within 0.17 dB and 1 MHz of the whole LNA's at every code; the ideal code
   drivers and DC feeds of the block runs are the likely rest, which was not traced. In the CI run of commit a0d4c7b the model's peak error at the
   AC best code is 0.06 dB at tt, 0.10 dB at ss_cold and 0.02 dB at ff_hot, and 0.26 dB
   at worst over the codes. gamma now comes from the core's short-circuit output noise,
   and the model's noise figure lies 0.13 to 0.17 dB above the transistors'. A first
   cut of the block fit still took the gate bias resistor as the drawn 20 kohm; it now
   comes from the block run as the gate's conductance to ground (18.7 kohm at tt).

Two fault builds at once broke the PCell library
   The CI run of commit 2c43180 built the layouts of two planted faults at the same
   time, and one build stopped in the kit's PCell library, which writes its preprocessed
   modules under fixed names in the temp folder and removes them after import. The layout
   script now gives the library a temp folder of its own. Three builds at once then
   ended without error and gave the same layout as before.

Bytecode cache left in the layout's temp folder
   A CI run of the reworked calibration path, in an environment that did not set
   PYTHONDONTWRITEBYTECODE, stopped at the last line of layout/lna_core.py. That line
   removed the script's own temp folder with ``os.rmdir``, and the PCell library's
   imports had left a ``__pycache__`` folder in it. The script now removes the folder
   whole, and the layout built in that run's next attempt.

Benches
-------

Offset ramp too short for the kickback
   The first offset bench ramped the live level 0.9 mV either side of the held level
   (a parameter slip of 2.5m for 25m), and then 9 mV, with a strobe every 50 ns. One
   ff_hot seed never tripped inside the ramp and gave no figure. The ramp now runs
   12 to 15 mV either side over 48 strobes, with the strobe high for 50 ns as the
   search holds it.

Offset ramp longer than its resolution needs
   The ramp of 12 to 15 mV either side over 48 strobes took 5.1 us for each of the 80
   samples, about 100 CPU-minutes of a CI run, and stepped 0.55 mV a strobe with the
   trip taken at the first strobe above it, a bias of half a step. The ramp now runs
   from 2.5% below the held level to 3.5% above over 32 strobes, the trip is taken
   midway between the last strobe below and the first above, and the run stops at the
   decision. The step of 0.6 to 0.75 mV adds about 0.2 mV in quadrature to a sigma near
   1.1 mV, about 0.05 mV on mean plus 3 sigma, and the half-step bias is gone. The held
   level creeps up about 0.1 mV a strobe with the latch's kick (two ff_hot seeds in run
   build/run-cal-off), so the ramp covers an offset from about -8 to +7 mV, and a seed
   whose trip lies outside it fails its run.

KLU found no operating point with the new latch
   With ``.options klu`` in the cal transient and the double-tail latch, dynamic and true
   gmin stepping and source stepping all failed, with singular-matrix warnings on the
   latch clock and on hold B, which floats at the operating point. Without KLU the same
   deck converged by dynamic gmin stepping (operating point alone, run folder
   build/run-cal-22 of a scratch copy). Setting unknown logic outputs to 0 instead of
   mid-supply did not help. ``rshunt=1e12`` beside KLU, 1 Tohm from every node to
   ground, converged by dynamic gmin stepping. It droops a 1 pF hold at 0.5 V by about
   1 uV in 2.4 us, so it is kept, and KLU with it.

Operating point lost with both holds floating
   The branch CI run of the reworked calibration path (3694 s) gave no figure for the
   stability bench at ss_cold, for the droop bench at ss_cold and for 5 of the 80 seeds
   of the offset bench: ngspice's operating point failed with "timestep too small", and
   every node went to NaN. Both holds float at the operating point behind switches that
   leak femtoamperes. The stability and droop benches at ss_cold failed the same way
   when run alone. ``rshunt=1e12`` in the configuration's simulator options, as in the cal
   transient, gives every node 1 Tohm to ground; both benches then converged at ss_cold
   (mu 1.0017, the figure of the earlier landing; droop -0.22 to 0.66 mV), and the 8
   offset runs at ss_cold (4 seeds at two levels) all converged.

Newton residual left on the floating holds
   At the configuration's reltol of 1e-4, a Newton solution may stop 93 uV from the
   true node voltage at 0.93 V, and on a hold that floats the residual stays as
   charge. The droop bench at ss_cold read -0.22 to 0.65 mV at 1e-4, -0.13 to -0.03 mV
   at 1e-5 and -0.05 to -0.02 mV at 1e-6 (scratch copies of the deck run through
   ``signoff sim``). The offset of seeds 1 to 4 at ss_cold read one ramp step, 0.8 mV,
   lower at 1e-5 than at 1e-4 for five of the eight runs, and the same at 1e-6 as at
   1e-5 for seven of them. Both benches now run their transients at 1e-5 with a 200 ps
   step limit, which also halves their time (8 offset runs in 45 s on 8 cores against
   94 s). The operating points stay at 1e-4: a second operating point at 1e-5 or 1e-6,
   after the bench's current is set, failed with "timestep too small".

CI over its 30 minutes with the holds reworked
   A whole ``signoff run`` of halow_lna with the two equal holds, the detector rows at
   two temperatures and the new offset and droop rows took 1949 s on 8 cores with
   nothing else running (build/signoff/halow_lna of commit bdb662f): 1645 s of rows,
   200 CPU-minutes, and 303 s of planted faults, most of it the bit-1 fault rerunning
   the whole model bench at three corners for its bank fit. The bank's bit errors now
   come from a bench of their own, ``model_bank``, which runs only the transistor AC and
   the tank fit (38 s at tt against about 150 s for the model bench). The detector,
   offset and droop rows, which start last in the order of the rows, now come first
   among the project's rows. The offset bench lets hold A track for 80 ns instead of
   250 ns, since its operating point already holds det and both holds at level, which
   took 7% off its CPU time and left the eight runs at ss_cold on the same ramp step.
   The detector bench steps to the best code at 600 ns instead of 700 ns and ends at
   900 ns. A step limit of 40 ps instead of 20 ps in the detector bench, tried first,
   lowered the rise at ss_cold and 85 C from 422.8 to 388.3 mV, since the square law
   reads the tone's peaks, and took little time off; it was not kept.

Start-up case without the layout
   ``make case-startup`` on a checkout with no build folder gave no figure for any cal
   row: the target built only the cosim library, and the cal bench found no
   build/gds/lna_core.gds for the extracted core. The cal, cal-tone, case-cal78 and
   case-startup targets now depend on the layout as well.

Crossings without the 1 Tohm shunts
   The crossings configuration kept the simulator options of before the shunts, and the
   detector testbench at ss_hot_low had not ended after 16 minutes, and the run was
   stopped; with the shunts it ended in under 8 minutes. crossings/halow_lna.toml
   now carries ``rshunt=1e12`` as signoff/halow_lna.toml does, and the run gave the CI
   figures.

Detector rise read through gear's damping
   The detector testbench solved its transient with gear at a 20 ps step, which damps
   the tone, and at ss, 85 C the rise moved from 422.8 to 429.3 mV when the step was
   halved, more than a tenth of its 22.8 mV margin. With the trapezoidal rule the rise
   read 429.9 mV at 20 ps and 430.2 mV at 10 ps (runs build/run-det-trap20 and
   build/run-det-trap10), and at ff_hot the ripple read 0.745 and 0.744 mV at -20 C.
   The testbench now solves its transient with trap at 20 ps.

Cal transient levels moved with the solver
   The cal transient ran gear at the configuration's reltol of 1e-4 with a 40 ps step
   limit, and at ff_hot det at a strobe lay up to 20.8 mV from a run with gear at 1e-6,
   more than the 6 mV offset budget that protects the decisions near the peak. With the
   trapezoidal rule at 1e-5 (335 k time points) det still lay up to 1.87 mV (tt),
   1.67 mV (ss_cold) and 2.17 mV (ff_hot) from a run at 1e-6, high below the peak and
   low above it, as the trapezoidal rule's frequency warping at a mean step of 8 ps
   would give. The cal transient now runs the trapezoidal rule at 1e-6 (about 600 k
   points); doc/crossings.rst holds its check against 1e-7. At ss_cold every trapezoidal run
   chose code 5, the AC best code, where gear at 1e-4 chose code 4.

CI over its 30 minutes with the cal transient converged
   Each cal transient at the trapezoidal rule and a reltol of 1e-6 takes about 606 k
   time points and 2650 s, so CI cannot end in 30 minutes. The levers were measured on
   20 ns segments of the tt deck of the CI run of commit be3082e, run by hand on one core
   each. About 75% of the time is the kit's PSP evaluation (perf), and the time follows
   the device count: with the holds and latch taken out (86 of 303 MOS devices) a
   segment took 13.7 s against 18.7 s, with the same 4466 time points. The step is set
   by the LNA's own tone. Taking out the detector, the holds and latch, the mixer load
   or the code buffers, or simulating the core from its schematic, left 4460 to 4508
   points. trtol 1 and 7 at 1e-6 gave the same 4466 points, because ngspice sets trtol
   to 1 in any deck that holds XSPICE devices (found later, in the entry "Cal transients
   over the 110-minute limit"), so those runs did not vary trtol. reltol 1e-5 with trtol
   0.1 also gave 4466 points, with 12947 Newton iterations against 13129; that run's deck
   was not kept, and why its step did not grow was not found. Gear took 6111 points at 1e-6, the same
   with maxord set to 2, 4 or 6. chgtol at 1e-12 took 13% of the points off and was not
   checked for accuracy. None of these reaches the 40% that 30 minutes would need
   without loosening the step, which the convergence check against 1e-7 forbids, so the
   cal transient keeps its settings and CI its time.

Cal transients stopped by the bench's limit
   With the detector and latch drawn, extraction makes each finger a device and the whole
   circuit 422 MOS devices against 312. Cal transients run by hand with fourteen
   simulations on the 8 cores got about three quarters of a core each and ran slower per
   second of it; every one, on the schematic calibration path too, reached about 68
   minutes of processor time and was stopped by the cal bench's 90 minutes. A first CI
   run of the extracted blocks (commit e5472d0, ten simulations on the 8 cores while two
   of those transients went on) was ended by hand after 34 minutes, since its three cal
   transients, at about 1.3 times the device count, could not have ended inside the
   limit either. The detector and latch are now simulated from their extraction with
   the parallel fingers of each device merged (halow/merge.py), 315 devices in all.
   Merging changes nothing but the count: the detector testbench at ss_cold read the
   same rise (605.54 against 605.52 mV at -20 C, 502.62 against 502.61 mV at 85 C) and
   step (68.49 against 68.54 mV), ripple within 0.02 mV and acquisition and pedestal
   within 0.03 mV (runs build/run-merged-det and the detector work's build/run-det-ss).
   Its settling read 0.32 against 0.75 mV at -20 C and 0.34 against 0.30 mV at 85 C; the
   latch was also merged in the first run and not in the second, and which of the two
   moved it was not separated. A run of the held start at tt, with ten simulations on
   the cores, took 7.9 ms a time point, so the cal bench's limit went from 90 to 110
   minutes, inside CI's 120.

Cal transients over the 110-minute limit
   In the CI run of commit f820be0 (a clean clone here, started alone on the 8 cores)
   each of the three cal transients was stopped by the bench's 110 minutes, at 93
   minutes of processor time each, and every cal row failed with no value. 400 ns
   segments of the tt deck, run side by side by hand, took the same 89.7 k to 89.9 k time
   points, 264.6 k to 266.2 k Newton iterations and 913 to 945 s with all three blocks
   extracted, with each of them as its schematic and with all three as schematics, and
   the earlier free start took the same points too (runs in /tmp, not kept). So neither
   the extraction nor the held start sets the time. A 150 ns segment alone on an idle
   machine took 34.0 k points and 428 s, 12.6 ms a point and 4.2 ms an iteration,
   against 1.4 ms an iteration in the 20 ns segments measured for commit be3082e above;
   perf puts 47% of it in the kit's PSP evaluation and 14% in libm. At 610 k points a
   transient would take about 128 minutes on an idle core on this machine, twice the aim
   of 60. With four threads the segment ran 1.9 times faster, but a simulation keeps one
   thread here.

   Most of the threefold cost per iteration is the machine's, not the circuit's. The tt
   deck of the CI run of commit be3082e, rebuilt from a clone of that commit and run here
   alone as a 20 ns segment, took the recorded 4466 time points and 13129 Newton
   iterations, but 38.2 s against the 18.7 s recorded for it. The same segment of the
   deck of commit 8d6169b, every block extracted, took 4648 points, 13679 iterations and
   44.7 s, 1.17 times be3082e's on the same machine. At 610 k points be3082e's own cal
   transient would take about 87 minutes on an idle core here, not the 47 of its CI run,
   so the 60 minutes of the aim, set from that record, are out of reach on this machine
   for the calibration path as schematics too.

   The step count does not move with trtol in this deck: ngspice sets trtol to 1 in any
   deck that holds XSPICE devices (its log prints "Reducing trtol to 1 for xspice 'A'
   devices"), and the cal deck's bridges and d_cosim instance are such devices. The same
   segment with the bridges and logic taken out took 2660 points, steps 1.9 times longer,
   as ngspice's default trtol of 7 gives. Its option xtrtol would restore a larger trtol,
   but that loosens the local error bound about sevenfold, near the reltol of 1e-5 that
   the convergence check rejected, so it is not used. Every convergence run of the cal
   transient in doc/crossings.rst ran at trtol 1.

   The lever taken: lna_core's extraction is merged like the detector's and latch's
   (halow/merge.py, commit e2ee3be), 121 fingers as 58 devices, so the whole circuit
   evaluated 252 MOS devices instead of 315. The 20 ns segment of the 8d6169b deck with
   lna_core merged took 35.1 s against 59.6 s for the unmerged deck run beside it (4705
   against 4648 points, det within 0.14 uV at the segment's end), 41% less, more than the
   device count alone would give. Merged so, the tank's tuning moved (the entry "Tuning
   moved with lna_core merged" below), and lna_core now keeps its fingers on out and on
   the bank's bit lines, 91 devices, the whole circuit 285. The CI run of commit 6497bb9
   (61 devices in lna_core, the cores shared with seven simulations of mine at low
   priority) took 3820 to 3868 s for each cal transient, and that of commit cf9fd57 (91
   devices in lna_core, five simulations beside it at the lowest priority) 4612 to 4661 s,
   with CI at 4799 s. The aim of 60 minutes a transient on an idle core is not shown.
   Levers weighed and not tried: two clock cycles a code instead of three (about 29% less
   simulated time, but it moves the search's timing and the race between a code's step
   and the hold's opening), and fewer devices in the standard cells (78 of the 285).

Mirror ratio spread with lna_core merged whole
   With lna_core's 121 fingers merged into 58 devices, M1's 32 fingers became one device,
   and the power testbench at tt over 40 seeds (``signoff sim signoff/halow_lna.toml power
   --corner tt --samples 40``, commit e2ee3be) put the mirror ratio at 13.87 to 18.18 and
   power at 0.787 to 1.015 mW (mean and 3 sigma), failing mirror_ratio_mismatch and
   power_mismatch, which the unmerged extraction meets. The kit draws its length and
   width errors once a device, so one device of 32 fingers carries a single finger's
   length error at full size; the schematic splits M1 into four devices of eight for
   that reason. The merge script now makes no device larger than the schematic's device
   that it stands for (M1 as four devices of eight, 61 devices in lna_core), and the
   same run then read 14.65 to 17.38 for the ratio and 0.829 to 0.972 mW (commit dbd5249),
   against 14.72 to 17.07 and 0.956 mW on the unmerged extraction in the CI run of commit
   a0d4c7b: both met, the ratio's upper margin 0.22 against 0.53. The detector and
   latch merge to the same devices as before under that rule.

Tuning moved with lna_core merged
   In the CI run of commit 6497bb9, with lna_core merged (M1 as four devices of eight,
   the cascode M2 and each bank switch as one device), bank_step_max failed at ss_cold
   with 12.18 MHz, against 11.78 MHz on Magic's netlist of the same layout. The bank
   testbench at ss_cold put code 0 at 966.06 MHz merged and 958.62 MHz unmerged, code 15
   at 810.67 and 807.59 MHz. With the bank switches alone kept apart code 0 read 963.58
   MHz, with the cascode alone 961.67 MHz, and with both 959.22 MHz and 11.79 MHz for the
   largest step. The kit's model gives a device of several fingers other junction
   capacitance than as many single fingers with the same summed areas and perimeters,
   and on the tank's node that moves the tuning. The merge script now keeps every finger
   on out and on the bank's bit lines as extracted (--apart in the Makefile). At the
   crossing of ff, 1.32 V, 85 C and wcs passives the largest step, 12.24 MHz with
   lna_core merged whole (commit e2ee3be), then read 11.85 MHz (commit cf9fd57). The
   detector's and latch's merges stay as they were; the detector testbench's check of
   them is in the entry "Cal transients stopped by the bench's limit".

Input match moved with lna_core's remaining merges
   Not fixed. With the tank's fingers apart, lna_core still merges M1 into four devices
   of eight fingers and its shorted dummies, which sit on the input's gate and source.
   The ac and noise testbenches at ff_hot on commit cf9fd57 (a clean clone, run by hand
   beside the CI run) read S11 -12.28 dB, gain 20.70 dB, NF 3.66 dB and AC best code 14
   merged, against -13.77 dB, 20.33 dB, 3.74 dB and code 13 with lna_core as Magic
   extracts it. Every row is met on both, but the merged netlist is not the extracted
   one at the input. The cause is taken to be the same as the tank's, the kit's model of
   a device of several fingers against as many single fingers, and was not shown. Kept
   apart as well, M1 would take nearly all of lna_core's merge and the time it saves.
   Next: find which of the model's per-finger terms differs (junction perimeters, gate
   resistance), so that a merged device can carry the same values.

Operating points lost with the drawn holds and latch
   In the unfinished CI run of commit 60e4e21 the offset testbench's transient, whose own
   operating point is solved at a reltol of 1e-5, failed with "timestep too small" for 4
   of 40 seeds at ss_cold and 12 of 40 at the top of the range, and the droop
   testbench's at 1e-6 for the top of its range at ss_cold, after gmin and source
   stepping. Raising itl1 and itl6 to 2000 for those transients made six of the failed
   offset seeds converge when rerun by hand from the run's own decks (ss_cold seeds 9,
   13, 18 and 33, and seeds 1 and 2 at the top), and the droop case read 0.117 mV; the
   other failed seeds were not rerun.

Offset operating points lost again with the drawn holds and latch
   The iteration limits above did not hold. The CI run of commit f820be0 (``.ci/run`` on
   a clean clone here, 2026-12-26) failed hold_offset at 2 of 80 seeds and
   hold_offset_top at 4 of 40, all at ss_cold: the transient's operating point at 1e-5
   failed with "timestep too small" even with 2000 iterations (seeds 19 and 34 at the
   top), and at other seeds (1 and 12 at 0.45 V, 12 and 38 at the top) an operating
   point of the current's calibration at 1e-4 failed first, with every node at NaN, so
   that two runs measured det near 0.32 V instead of 0.93 V before signoff voided them
   for the ngspice error. Each drawn block alone, with the other as its schematic,
   converged at seed 34; both together did not. Tried on those seeds and dropped, since
   each failed at one of them: a diode from x to vdd_cal (the mirror drain's junction),
   a nodeset of x and det at level, 1 Gohm shunts for the calibration, KLU, ngspice's
   node damping, and both holds forced at level by sources in the operating point.
   The offset bench now starts from its own deck, benches/offset_op.sp, run first by
   halow/offset.py: the current for level is found from two operating points with the
   holds, latch and gates unpowered (det then sees only reverse biased junctions and the
   circuit has no floating node), then every source ramps up from zero in 50 ns with
   both holds forced at level and the output network charged to it, and after 150 ns
   every node is written for the transient, which starts held at them at 1e-5. Run by
   hand on the netlists and headers of that CI run, all 120 seeds converged. Of the 118
   that had a figure in CI, 108 read within 0.01 mV of it and 10, all at ss_cold and 8 of
   them at the top, one ramp step (0.8 mV) away; among those 10 are the two runs at the
   wrong level and one whose first calibration point had failed. Mean and 3 sigma of 40
   seeds: -2.46 to 2.74 mV at ss_cold, -2.59 to 3.08 mV at ff_hot (as in CI), and -3.60
   to 3.99 mV at the top, against -3.46 to 4.19 mV for the 38 that CI read there.

Held start with the coils empty
   The cal transient's operating point held every node at cal_op's voltages, the
   supplies' and the coils' inner nodes among them. Held at both ends, a coil's current
   and a supply's current went to the holding conductances instead, so at t = 0 the
   coils carried nothing and the supplies nothing. Released, M1's 0.7 mA charged its
   source node from 2.7 to 70 mV in 20 ps, the start that uic gives and that the held
   start was meant to avoid. The first steps barely converged: in the CI run of commit
   f533d91 the transient at ss_cold stopped at 0.4 ps with "timestep too small" on the
   current of vsup_cal, and the check at a reltol of 1e-7 stopped the same way at
   ss_cold (with itl4 at 100, abstol at 1e-11, abstol at 1e-13 with vntol at 1e-7, and
   Sparse instead of KLU too). The same deck run by hand to 2 ns passed, because a
   shorter run takes a smaller first step. halow/cal.py now leaves the nodes that
   sources drive and the coils' inner nodes to the transient's own operating point
   (FREE_NODES): every coil and supply then starts with its DC current (vsup 0.72 mA
   at t = 0), M1's source stays at 2.7 mV, and the first 2 ns ran at the three start
   points, at tt, ss_cold and ff_hot, on both mismatch seeds at ss_cold and at 1e-7.
   The earlier runs at the three points (doc/crossings.rst) started the old way.

No operating point at a tight reltol with KLU
   Rerun at a reltol of 1e-5, the cal transient's operating point at ss_cold failed with
   "timestep too small" after gmin and source stepping. Without KLU it converged by
   dynamic gmin stepping, and with KLU once the iteration limits were raised: itl1 and
   itl6 at 500 served at 1e-5 but not at 1e-6, and at 2000 they served at 1e-6 and
   1e-7. The cal transient deck sets 2000.

Droop moved with the step limit
   At a reltol of 1e-5 the droop testbench's cases moved by up to 0.18 mV when the step
   limit was halved from 100 to 50 ps (mid-range at ff_hot, -0.204 against -0.383 mV),
   and by 0.16 mV from 200 to 100 ps at tt, more than a tenth of their margin. The
   Newton residual on the floating hold scatters the figure by about that much. At 1e-6
   the same cases at ff_hot read 0.459, -0.044 and -0.601 mV at 100 ps and 0.451 and
   -0.078 mV at 50 ps. The droop transient now runs at 1e-6 with a 100 ps step limit.

A parameter named limit
   ngspice rejects a parameter named ``limit`` with an expression error, because
   ``limit`` is one of its functions. The droop testbench's step limit is
   ``step_limit``.

Search logic
------------

Detector model kept the previous trial's level
   In the first runs of the logic testbench 7 of 192 trials chose code 0 while the
   sampling checks all passed. The model stepped its detector level only when the code
   changed, so a trial whose reset left the code at 0, as the previous trial had ended,
   kept the previous tank's level at code 0, and no later code beat it. The model now
   restarts the detector from its idle level whenever reset is asserted.

Clean antenna report read as a missing one
   The first flow run through signoff stopped because drt_antennas.log had no count in
   it. check_antennas writes only the violators to its report file, so a clean design
   leaves it empty. The antenna counts are now read from the route metrics
   (5_2_route.json), and the report must exist and be empty exactly when they are zero.
