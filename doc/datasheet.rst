Padtick datasheet
=================

Padtick is a 32.768 kHz timebase for the always-on domain of a sensor hub on IHP SG13G2. It runs
from the always-on rail (1.14 to 1.26 V) on sg13_lv devices, draws about 280 nA with its output
driving the counter input, and is trimmed once at 27 C and 1.2 V by a 5-bit code on pins.

Every measured figure under Results comes from the sign-off run named there, on the extracted
core with the ring and buffer as schematic netlists with the kit's estimated wire loads. The
currents quoted in the text come from design/bias_checks.py and design/delay.py. The model is
not written yet.

How it works
------------

The bias is a PMOS beta multiplier. Its pair (16 units against 64 units of 2/10) works in weak
inversion, so the voltage across the degeneration is Vt ln 4, about 36 mV at 27 C. The
degeneration is a stack of minimum-width PMOS devices in triode, in two segments:

* The rail segment (two devices of 0.15/2.6) is gated one long NMOS diode above VSS, so its drive
  follows VDD and the loop current rises with the supply.
* The derived segment (four devices of 0.15/2.49) is gated from a long PMOS diode that hangs below
  VDD and carries half the loop current. Its drive has no supply slope, and its temperature slope
  is set by the diode's length.

The loop carries about 23 nA a branch. Its NMOS mirror is built from long devices (two
parallel halves of 1.4/216 a side, with the derived segment's copy as a fifth half), because the
mirror's mismatch moves IOSC more than any other group. A capacitor-held start-up device injects
into the mirror's diode node during the supply ramp and is turned off by a copy of the loop
current.

The trim mirror copies the pair's reference unit: 28 base units are always on, and branches of 1,
2, 4, 8 and 16 units join IOSC through NMOS switches driven by TRIM0 to TRIM4. IOSC is 65 nA
at code 16 at tt. Code 0 gives 28/44 of that and code 31 gives 59/44.

The ring has seven stages. Each stage's pull-down is starved at IOSC and its pull-up at IOSC/2,
from reference diodes built as 3 by 3 arrays of stage-size units, and each stage output carries a
120 fF MIM capacitor. The buffer's first stage is starved 2 to 1 with a long deciding NMOS, so it
switches cleanly near the ring's own threshold, and a restoring stage and a driver follow.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - Always-on rail, 1.14 to 1.26 V
   * - TRIM4 to TRIM0
     - in
     - Static CMOS trim code, TRIM4 weighs 16; high adds units
   * - OUT
     - out
     - Full-swing 32.768 kHz clock for the counter input (30 fF)

Results
-------

The figures below come from CI's ``make test`` (``signoff run -j 8`` on signoff/ptk_core.toml and
signoff/padtick.toml) on commit 18abb07, on this machine's 8 cores. The drawn core signs off alone
(SIGNOFF PASS) and the whole oscillator is SIGNOFF OPEN, with every binding miss a part not built
yet, listed in signoff/pending. Every row below simulates the extracted core (capacitance only)
with the ring and buffer as schematic. The model rows (trim_step, model_agreement) and the
trim-search logic's rows have no figure yet.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
     - Worst at
     - From
   * - function_tt: frequency at code 16, tt
     - 31.13 to 34.41 kHz
     - 33.853 kHz, 1.6% under the upper limit
     - tt
     - extracted core
   * - function_corners: output swing
     - at least 95%
     - 99.997%
     - ff_hot, 70 C, 1.14 V
     - extracted core
   * - trim_error: error at the best code, 27 C, 1.2 V
     - at most 2.5%
     - 1.24%
     - ff_hot
     - extracted core
   * - trim_error_mismatch: the same, worst of 30 samples
     - at most 2.5%
     - 1.20%
     - tt, sample 14
     - extracted core
   * - trim_span: reach of codes 0 and 31 beyond 32.768 kHz
     - at least 9%
     - 10.84%, 1.84 points over
     - ss_cold
     - extracted core
   * - drift: error over 0 to 70 C and 1.14 to 1.26 V after trim
     - at most 10%
     - 6.26%
     - ss_cold
     - extracted core
   * - drift_temp (stretch): error over 0 to 70 C at 1.2 V
     - at most 6%
     - 2.80%
     - ss_cold
     - extracted core
   * - supply_sensitivity (stretch)
     - at most 40 %/V
     - 60.4 %/V (missed), 2.3 to 23.4 %/V at the other corners
     - ss_cold
     - extracted core
   * - sigma_untrimmed: 1-sigma spread over mean, 30 samples
     - at most 3%
     - 2.64%
     - tt
     - extracted core
   * - supply_current at the trimmed code, 30 fF load
     - at most 500 nA
     - 281 nA
     - tt
     - extracted core
   * - duty cycle
     - 40 to 60%
     - 48.9 to 51.5%
     - ss_cold, 70 C, 1.14 V
     - extracted core
   * - startup: first full-swing edge after a 100 us ramp
     - at most 1000 us
     - 95 us
     - ss_cold, 0 C, 1.14 V
     - extracted core
   * - bias_start: core alone, IOSC within 10% of its live level
     - at most 1000 us
     - 264 us
     - fs, 70 C, 1.14 V
     - extracted core

The drawn core alone has no DRC error in the kit's KLayout deck, matches its schematic in LVS and
starts (core_start) in 219 to 262 us at tt, ss_cold and ff_hot over 0 and 70 C and 1.14 and
1.26 V.

Layout and area
---------------

The core is drawn by layout/ptk_core.py. Its PMOS units (the pair, the rail and start-up copies,
the 28 base units and the five trim branches) form one array of 9 by 17 units of 2/10, each
group placed by point symmetry about the centre, with the 1-unit branch at the centre and a ring
of dummies around it. The NMOS mirror halves sit ABBA about MNB between dummies, the triode stack
lies in one row and one orientation beside the array, and the start-up device and its capacitor
stand at the edge. Substrate ties run between the NMOS rows and a tie ring closes the core.

.. image:: ptk_core_layout.png
   :width: 100%

The drawn core measures 14699 um2 (ptk_core.area_um2 of the sign-off run above). The ring and
buffer are not drawn. They hold 810 um2 and 47 um2 of gate, and the ring's seven MIM capacitors
(80 um2 each) go over its devices, so we estimate them near 3000 um2 and the whole oscillator
near 17700 um2. That is an estimate, not a measured area.

Not yet covered
---------------

The model with its period-jitter estimate and its rows (trim_step, model_agreement), the
trim-search logic with its bench, reset test and flow, and their planted faults are not built
yet. They stand in signoff/pending, which CI prints, with the supply-sensitivity stretch miss.
