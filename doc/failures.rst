Design failures
===============

Each entry is a design or bench failure met on the way, with its cause and the fix taken.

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
