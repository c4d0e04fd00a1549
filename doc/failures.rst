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
