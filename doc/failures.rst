Design failures
===============

Each entry is a design or bench failure met on the way, with its cause and the fix taken.
Unless an entry names a sign-off run, its figures were printed by design runs of the scripts in
design/ on the cells of that time, or by short exploratory runs whose decks were not kept.

Bias and trim
-------------

NMOS triode stack leaked through its gates
   An NMOS stack gated near VDD drew about 2.1 nA/um2 of gate current at ff, 70 C, 1.26 V,
   and even at low gate drive it stayed over 0.5% of its branch. The pair and the stack are
   PMOS (about 25 times less tunnelling) with an NMOS mirror. IOSC is still sourced by PMOS
   trim units, so the chain keeps its polarity.

Wide weak-inversion NMOS mirror
   The first mirror left its diode node NG at 0.05 V at ff_hot, so the diode side lost current
   to its low drain voltage (1.7 to 1 imbalance), and IOSC spread 3.2% with mismatch. Narrow,
   long series strings now hold NG near 0.3 V.

Three stacked NMOS diodes for the rail segment's gate
   Good slopes at tt, but the supply slope spread from 49 to 347 %/V over the process corners,
   because three thresholds sat in the drive. One long diode replaced them.

Gate-switched trim was not monotonic at ff_hot
   Code 15 gave more current than code 16. The off units' gates, parked at VDD, tunnelled into
   IOSC through their drain overlap, and the switch inverters drew about 14 nA. Each branch now
   has its unit gates always on PB and an NMOS series switch, with a PMOS device holding an off
   branch at VDD.

Floating nodes of off trim branches
   An off branch's inner node floated and stopped transients near zero supply with a time step
   too small. The PMOS hold devices fixed it.

Weak start-up
   The start-up device's gate coupled up to about 0.45 VDD through its own gate capacitance
   (54 fF of hold capacitor against 45 fF of gate), so it fired weakly, turned off early and the
   loop crawled without settling within 1 ms. A 150 fF hold capacitor and a smaller device
   fixed it.

The live operating point was hard to find
   The op of the core_start bench sometimes landed in the zero-current state at ss, 0 C,
   1.14 V. Nodesets near the live levels fixed it for the first cut.

Strings of short triode devices
   The first stack had a 16-device derived segment of 0.47 um devices and the mirror used
   strings of four 77 um devices. Their inner nodes sat millivolts apart on femtofarads, and
   core plus ring took 175 s for 600 us. Two- and four-device segments and single long mirror
   devices brought the whole oscillator to about 40 s. Single stack devices were faster still
   but raised IOSC's mismatch to 4.4%, because the width sigma of a 0.15 um device no longer
   averaged.

Slow bias settling
   The loop's slow pole was the 1540 um2 of gate on the mirror node NG, with the derived gate's
   diode as a second pole. A mirror of half that area and a narrow diode settle IOSC within
   0.14% by 200 us at every corner. The smaller mirror doubled its mismatch (IOSC 2.4% against
   1.55%), which sigma_untrimmed still carries.

Static start-up latched
   A start-up whose hold node was pulled down by a long NMOS latched at 958 nA. Its rail gate
   rose to 1.05 V, cut off the rail segment, and the start-up device fed the loop for good. The
   capacitor-held start-up stayed.

Shorter pair to cut PB's capacitance
   An MP2 of 5 um length dropped IOSC by 7% and steepened its temperature slope, so the pair kept
   its 10 um units.

Ring and buffer
---------------

Time step too small on the reference nodes
   Transients stopped now and then with a time step too small at IOSC or VBN. The same deck
   passed with the kit's gate-current model switched off, which we used only to find the cause,
   never in a bench. It came more often with 20 um units and with fast edges on the buffer's
   first node. The units are 10 um long and every deck uses gear integration at reltol 1e-4.

A symmetric candidate ring never started
   A five-stage candidate with bench diodes sat at its balance point in the noiseless run.
   The candidate bench puts 5 fF on one node. In the product the buffer on OSC breaks the
   symmetry, and start-up is checked from a supply ramp with no initial condition.

Deciding NMOS of the buffer too wide
   At 0.3/30 the buffer tripped near 0.33 V on the ring's slow rising edge, so OUT ran at
   47.6% duty, and its gate loaded OSC enough to move the frequency by 4.6%. At 0.15/30 the duty
   is 49.95%.

Reference stack out of saturation at ff_hot
   With 8/10 NMOS units the diode sat at 0.13 V and its three-high stack left saturation at
   ff, 70 C, so the copy ran 27% high and the ff frequency bent up 7.5% from 27 to 70 C. The
   2/10 units hold the reference branch at 31 to 33 nA at every corner, at the cost of ring
   mismatch rising from 0.47% to 0.72%.

Starving ratio chosen on the wrong units
   With 4/20 units a 3 to 1 starving ratio looked best, but with the final 2/10 units its
   temperature slope turned positive (+0.065 %/K), so the ring went back to 2 to 1, which keeps
   both slopes of the sign that the bias cancels.

Whole circuit
-------------

Frequency still moving in the record
   With the first core the bias settled with a time constant near 120 us, so the frequency
   fell from 38.9 to 35.0 kHz between 250 and 600 us and a four-cycle reading moved by 0.5%
   with the phase of the first edge. PB carried about 40 pF. The second core cut the gate area
   on the loop's slow nodes.

One transient took a minute
   The first whole-oscillator transient of 600 us took 58 to 100 s, against 13 s for ring and
   buffer alone. A 20 ns print step forced 30,000 time points, and the first core's strings of
   short series devices held millivolt nodes on femtofarads. Both were removed.

Trim span short at ss
   With code 16 at 33.77 kHz at tt, code 31 reached only 8.18% above 32.768 kHz at ss with wcs
   MIM (sign-off run on commit b8a32a7), against the 9% that trim_span asks. IOSC falls to about
   49 nA at ss because the rail segment's drive loses both thresholds there, and the wcs MIM takes
   another 9%. The ring's timing capacitors went from 8.51 to 8.45 um a side, which puts code 16
   at 34.16 kHz at tt, inside function_tt's 34.41 kHz, and code 31 at ss 9.47% above target
   (sign-off run on commit f22a3ad).
   The ff end keeps 21.7% below target at code 0.
