Padtick datasheet
=================

Padtick is a 32.768 kHz timebase for the always-on domain of a sensor hub on IHP SG13G2. It runs
from the always-on rail (1.14 to 1.26 V) on sg13_lv devices, draws about 260 nA with its output
driving the counter input, and is trimmed once at 27 C and 1.2 V by a 5-bit code on pins.

Every measured figure under Results comes from the sign-off run named there, on the schematic
netlists with the kit's estimated wire loads. The currents quoted in the text come from
design/bias_checks.py and design/delay.py, and the areas from the netlists' device sizes. The core is not drawn yet, so no figure is from an
extracted layout, and the model is not written yet.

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

The figures below come from ``signoff run -j 8 signoff/padtick.toml`` on commit f22a3ad, on this machine's 8 cores (SIGNOFF OPEN: every binding miss is a part not built yet, listed in signoff/pending). Every figure is from the schematic netlists, simulated as transistors with the kit's estimated wire loads. No core layout is drawn yet, so the rows that the specification judges extracted are still judged on the schematic, and the model rows have no figure yet.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
     - Worst at
     - From
   * - function_tt: frequency at code 16, tt
     - 31.13 to 34.41 kHz
     - 34.156 kHz
     - tt
     - schematic
   * - function_corners: output swing
     - at least 95%
     - 99.997%
     - ff_hot, 70 C, 1.14 V
     - schematic
   * - trim_error: error at the best code, 27 C, 1.2 V
     - at most 2.5%
     - 1.13%
     - ff_hot
     - schematic
   * - trim_error_mismatch: the same, worst of 30 samples
     - at most 2.5%
     - 1.15%
     - tt, sample 23
     - schematic
   * - trim_span: reach of codes 0 and 31 beyond 32.768 kHz
     - at least 9%
     - 9.47%
     - ss_cold
     - schematic
   * - drift: error over 0 to 70 C and 1.14 to 1.26 V after trim
     - at most 10%
     - 7.47%
     - ss_cold
     - schematic
   * - drift_temp (stretch): error over 0 to 70 C at 1.2 V
     - at most 6%
     - 5.97%
     - sf
     - schematic
   * - supply_sensitivity (stretch)
     - at most 40 %/V
     - 48.5 %/V (missed)
     - ss_cold
     - schematic
   * - sigma_untrimmed: 1-sigma spread over mean, 30 samples
     - at most 3%
     - 2.49%
     - tt
     - schematic
   * - supply_current at the trimmed code, 30 fF load
     - at most 500 nA
     - 259 nA
     - tt
     - schematic
   * - duty cycle
     - 40 to 60%
     - 48.8 to 51.3%
     - ss_cold, 70 C, 1.14 V
     - schematic
   * - startup: first full-swing edge after a 100 us ramp
     - at most 1000 us
     - 101 us
     - tt, 70 C, 1.14 V
     - schematic
   * - bias_start: core alone, IOSC within 10% of its live level
     - at most 1000 us
     - 115 us
     - ss_cold, 70 C, 1.14 V
     - schematic
   * - trim_step, model_agreement
     - 5%, 1.5%
     - not built
     - 
     - model
   * - logic_bench, logic_reset, logic_slack_slow, logic_slack_fast, logic_routed
     - 0
     - not built
     - 
     - RTL and layout

Area
----

The layout is not drawn yet, so only the device areas are known. The core (bias and trim mirror)
holds 3280 um2 of gate and a 100 um2 MIM capacitor. The ring holds 810 um2 of gate and 7 MIM
capacitors of 71 um2, which the plan places over its devices, and the buffer 47 um2 of gate.
With the usual spacing, wells and guard ring of a matched analog layout we expect the drawn core
near 6000 um2 and the whole oscillator near 9000 um2. This is an estimate, not a measured area.

Not yet covered
---------------

The model, the period-jitter estimate, the drawn and extracted core, the trim-search logic and
the planted faults are not built yet. They stand in signoff/pending, which CI prints.
