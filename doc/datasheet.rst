Padtick datasheet
=================

Padtick is a 32.768 kHz timebase for the always-on domain of a sensor hub on IHP SG13G2, in place
of the watch crystal that clocks the hub's elapsed-time counter and wake-up timer. It runs from
the always-on rail (1.14 to 1.26 V) on sg13_lv devices, draws about 280 nA with its output
driving the counter input, and is trimmed once at 27 C and 1.2 V by a 5-bit code on pins. EN,
from the always-on domain, turns it off to a few nanoamps and back on, and every start, from
power-up, from EN and after a supply dip, gives full-swing edges with no runt pulse. A small
synchronous block, the trim-search logic, finds the trim code at test against a reference
clock.

Every figure under Results comes from the sign-off run named there. Each row says where its
figure comes from:

* extracted: the two drawn leaves, the core and the oscillator (ring and buffer), each
  extracted by Magic (capacitance only) and joined as the top cell joins them. The macro's own
  joining wires are in the whole macro's extraction, on which macro_startup is judged;
* model: padtick/model.py, whose parameters come from block simulations of those same netlists
  at the row's corner;
* RTL: rtl/ptk_trim_search.sv, or the behavioural model rtl/padtick_behav.sv, in Icarus
  Verilog;
* RTL and extracted: the trim-search logic in Icarus inside ngspice (d_cosim), on the trim pins
  and OUT of the extracted leaves;
* layout: the trim-search logic placed and routed by the kit's stock OpenROAD flow.

The currents quoted in the text come from design/bias_checks.py and design/delay.py, the
model's long records and the full trim search on transistors from the make targets named in
The model and Trimming at test. Figures under Modes and Enable and start-up come from the same
sign-off run as the Results.

How it works
------------

The bias is a PMOS beta multiplier. Its pair (16 units against 64 units of 2/10) works in weak
inversion, so the voltage across the degeneration is Vt ln 4, about 36 mV at 27 C. The
degeneration is a stack of minimum-width PMOS devices in triode, in two segments:

* The rail segment (three devices of 0.15/2.05) is gated at a quarter of VDD, from four equal
  PMOS diodes of 1/13 in weak inversion, each in a well of its own tied to its source. Its drive
  3/4 VDD - \|VTp\| follows the supply, so the loop current rises with VDD and cancels the ring's
  own slowing, and it carries only the PMOS threshold, so that cancellation holds at every
  process.
* The derived segment (four devices of 0.15/2.51) is gated from a long PMOS diode that hangs below
  VDD and carries half the loop current. Its drive has no supply slope, and its temperature slope
  is set by the diode's length.

The loop carries about 23 nA a branch. Its NMOS mirror is built from long devices (two
parallel halves of 1.4/216 a side, with the derived segment's copy as a fifth half), because the
mirror's mismatch moves IOSC more than any other group. A start-up device injects a current of
about the loop's own into the mirror's diode node until copies of the loop current release it;
Enable and start-up below gives the sequence.

The trim mirror copies the pair's reference unit: 28 base units are always on, and branches of 1,
2, 4, 8 and 16 units join through NMOS switches driven by TRIM0 to TRIM4, and the sum reaches
IOSC through one more NMOS switch, which EN opens. IOSC is 64.4 nA at code 16 at tt, 27 C,
1.2 V (the model bench's operating point of the extracted core into the ring's diode, in the
sign-off run under Results). Code 0 gives 28/44 of that and code 31 gives 59/44.

The ring has seven stages. Each stage's pull-down is starved at IOSC and its pull-up at IOSC/2,
from reference diodes built as 3 by 3 arrays of stage-size units, and each stage output carries a
MIM capacitor of about 113 fF and 7.6 to 8.2 fF of its own wiring (extracted, in the sign-off
run under Results). The buffer's first stage is
starved 2 to 1 with a long deciding NMOS, so it switches cleanly near the ring's own threshold,
and a restoring stage and a driver follow. The restoring stage is a NAND with RDY from the core,
so OUT is low while RDY is low, and one PMOS holds OSC high while RDY is low.

Modes
-----

The macro has two steady modes, enabled and standby, and three ways into the enabled one. Each
start runs the same sequence (Enable and start-up below), so OUT stays low until the loop has
settled and its first pulse is a full one. The figures are at tt, 27 C, 1.2 V, or over every
corner at 0 and 70 C and 1.14 and 1.26 V where a range is given, on the extracted leaves, from
the sign-off run named under Results.

.. list-table::
   :header-rows: 1

   * - Mode
     - Entered by
     - OUT
     - Figure
   * - Enabled
     - EN high on a settled rail
     - 32.768 kHz at the trimmed code, duty 49.0 to 52.0% (code 16, every corner)
     - 278.3 nA at the trimmed code, 282.3 nA at code 16 (core 126.4 nA, oscillator 155.5 nA)
   * - Standby
     - EN low
     - Low within about 20 ns of EN's fall, with no rising edge after it
     - 3.07 nA, at most 42.3 nA (ff_hot, 70 C, 1.26 V)
   * - Power-up
     - The rail ramping up in 100 us with EN high
     - Low, then the first full-swing edge
     - 197 to 330 us from the ramp's start
   * - Enable
     - EN rising on a settled rail
     - Low, then the first full-swing edge
     - 135 to 258 us from EN
   * - Dip
     - The rail held at 0.5 V for 2 ms with EN high, then back
     - Stops with the rail, then the first full-swing edge after its return
     - 64 us (ff_hot) and 197 us (ss_cold) from the rail's return
   * - Deep dip
     - The rail held at 0.3 V for 2 ms with EN high, then back
     - Follows the ring at the dipped rail, then the first full-swing edge after the return
     - 121 us (ff_hot) and 217 us (ss_cold) from the rail's return

Enable and start-up
-------------------

EN is a CMOS level from the always-on domain, active high. With EN low every branch is off: PB
is pulled to VDD, which stops the loop and every PB copy, the rail gate's divider is opened at
its bottom, the trim array is cut from IOSC by its series switch and IOSC is clamped to VSS, so
the ring's reference branches and all seven stages are off. The start-up path is opened by a
series switch, its hold node X is discharged to VSS, RDY is low, one PMOS holds OSC high and the
buffer's NAND holds OUT low.

When EN rises, the start-up device drives current into the mirror's diode node NG through two
0.15/150 limiters, about the loop current at full drive, so the loop rises from below rather
than overshooting. X is pulled up by eight PB copies through a PMOS whose gate is the derived
segment's gate GB. GB stays at VDD until the mirror carries current, so X cannot release the
kick while PB still trails a supply ramp. X is read by an inverter skewed to trip near
VDD - \|VTp\|, whose pull-down is a small copy of the loop's NMOS mirror, so it carries no
current while the loop is stopped and X itself carries no NMOS gate. Once X is high, a delay node
charged by four PB copies into a 216 fF MIM capacitor releases RDY, 8.7 to 18.8 ring stage delays after IOSC is back
within 20 mV of its settled level (enable bench, every corner at 0 and 70 C and 1.14 and
1.26 V). While RDY was low the ring's stages settled to alternate rails with OSC held high, so
the ring starts with one edge, and OUT's first rising edge comes on the first ring edge.

EN falling pulls RDY low at once, so OUT goes low within nanoseconds and a high pulse cut short
adds no rising edge. The same sequence runs after power-up, where the hold capacitor keeps X low
through the ramp, and after a supply dip, where X sits near the dipped rail on the rail's return,
below its sense threshold, so RDY falls and the kick fires again. Neither X nor D is latched:
both are held up only by PB copies, so a loop that stops takes them down with it, and the
devices that leak against them are stacked so that both stay within 15 mV of the rail
up to 125 C (Operating range below).

.. image:: enable.png
   :width: 80%

EN, RDY and OUT in one run of the enable bench at tt, 27 C, 1.2 V, code 16, on the extracted
core and oscillator (``make enable-plot`` on the cells and layout of commit 02bd55d): EN rises
at 60 us and the first full-swing edge at OUT follows 185 us later. EN falls after twenty
cycles, near 880 us, and takes RDY and OUT low at once.

The timing below is from the sign-off run named under Results, at every corner at 0 and 70 C and
1.14 and 1.26 V unless a row says otherwise, on the extracted core and oscillator. The rows are
the project's own (signoff/padtick.toml), judged with the specification's.

.. list-table::
   :header-rows: 1

   * - Event
     - Row and limit
     - Result
     - Worst at
   * - Standby current, EN low, tt, 27 C, 1.2 V
     - standby_tt, at most 5 nA
     - 3.07 nA
     - tt
   * - Standby current, EN low, every corner
     - standby_corners, at most 50 nA
     - 0.37 to 42.3 nA
     - ff_hot, 70 C, 1.26 V
   * - EN rising to the first full-swing edge, settled rail
     - enable_start, at most 1000 us
     - 135 to 258 us
     - ss_cold, 70 C, 1.14 V
   * - Shortest high or low pulse over the first 20 cycles after EN, share of the settled period
     - enable_pulse, at least 25%
     - 45.4 to 50.0%
     - fs, 0 C, 1.26 V
   * - RDY's rise after IOSC is back within 20 mV, in ring stage delays
     - enable_ready, at least 6
     - 8.7 to 18.8
     - sf, 70 C, 1.14 V
   * - EN falling to OUT below 10% of the rail
     - disable_low, at most 1 period
     - at most 0.00068 periods (about 21 ns)
     - fs, 70 C, 1.14 V
   * - Rising edges at OUT after EN falls
     - disable_edges, 0
     - 0
     - 
   * - First full-swing edge after EN low for 1 us, 30 us or 1 ms, at tt, ss_cold and ff_hot
     - restart, at most 1000 us
     - 81 to 264 us
     - ss_cold, 1 ms low
   * - First full-swing edge after a 100 us supply ramp, from the ramp's start
     - startup (the specification's), at most 1000 us
     - 197 to 330 us
     - ss_cold, 0 C, 1.14 V
   * - Shortest pulse over the first 20 cycles after power-up
     - startup_pulse, at least 25%
     - 48.1 to 50.0%
     - ss_cold, 70 C, 1.14 V
   * - First full-swing edge after 2 ms at 0.5 V, from the rail's return, at ss_cold and ff_hot
     - dip_restart, at most 1000 us
     - 64 us (ff_hot), 197 us (ss_cold)
     - ss_cold
   * - Time with RDY high while the loop is stopped during that dip
     - dip_ready, 0
     - 0
     - 

The dip row reads zero because the loop never stops at 0.5 V: IOSC falls by 95 mV at ss_cold and
by 58 mV at ff_hot, against the 150 mV (about two decades of current) that the bench counts as
stopped, so there was no stopped loop for RDY to be judged against. On the rail's return the
start-up fires again and the first edge comes within 200 us. The deeper dip to 0.3 V, in the
rows under Operating range, leaves IOSC 147 and 95 mV down, still short of that count.

After power-up RDY rises 0.8 to 18.9 ring stage delays after IOSC is back within 20 mV at 0 C
and at 70 C, 1.26 V, but ahead of it at 70 C, 1.14 V at sf (6.0 stage delays early) and at 125 C
(8 at ff_hot, 28 at tt), and after the 0.3 V dip (3 at ss_cold, 19 at ff_hot). In those runs the
loop's last approach to its settled level is slow, the ring starts on the current it has, and
the shortest pulse over the first 20 cycles still stays at 43.9% of the period or more (startup
and dip benches, same run; no row).

The period settles within 1% of its settled value (the time after which every later period of
the first 20 cycles stays within 1%) after these times, from EN's rise and from the ramp's
start, over 0 and 70 C and 1.14 and 1.26 V at each corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - After EN
     - After power-up
   * - tt
     - 259 to 520 us
     - 237 to 624 us
   * - ss_cold
     - 326 to 587 us
     - 313 to 697 us
   * - ff_hot
     - 238 to 418 us
     - 230 to 513 us
   * - sf
     - 241 to 486 us
     - 225 to 598 us
   * - fs
     - 281 to 529 us
     - 250 to 621 us

Where the settling time equals the first edge (tt, ss_cold, sf and fs at 0 C and 1.14 V), every
period from the first is within 1%. The loop rises from below, so the early periods run slow,
not fast.

Standby current at each point (standby bench, nA):

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 C, 1.14 V
     - 0 C, 1.26 V
     - 70 C, 1.14 V
     - 70 C, 1.26 V
   * - tt
     - 1.39
     - 2.05
     - 10.3
     - 12.0
   * - ss_cold
     - 0.37
     - 0.56
     - 3.74
     - 4.29
   * - ff_hot
     - 5.16
     - 7.34
     - 37.4
     - 42.3
   * - sf
     - 1.12
     - 1.59
     - 8.12
     - 9.28
   * - fs
     - 2.24
     - 3.32
     - 16.7
     - 19.3

Standby current grows about tenfold from 0 to 70 C at every corner, as off current does, and
is largest at ff_hot, 70 C, 1.26 V (42.3 nA against 50 nA). At tt, 27 C, 1.2 V it is 3.07 nA:
the 5 nA row is met, the plan's target of 1 nA is not. The re-arm and ready-reset stacks are on
while EN is low, and with the X sense they add about 0.3 nA at tt and 3 nA at ff_hot, 70 C,
1.26 V to release 2's figures (2.77 and 39.3 nA).

Supply current by block, enabled, code 16, 30 fF on OUT, tt, 27 C, 1.2 V (current bench, one
supply source a block, same run): core with IOSC 126.4 nA, oscillator 155.5 nA, in all 282.3 nA
(supply_enabled, at most release 1's 281 nA plus 10 nA). Release 2's core drew 129.1 nA. At the
trimmed code the specification's supply_current row reads 278.3 nA, against 281.0 nA in
release 2. The plan's target of 250 nA is not reached. The start-up path, whose limiters' gates
are inverted while enabled, draws 2.97 nA of that from VDD at tt (design/bias_checks.py).

Operating range
---------------

The specification's rows hold from 0 to 70 C. The hub's own range runs from -40 to 85 C, and
Padtick is also run at 125 C to show where it ends. Past 70 C the weak nodes of the start-up
and ready path compete with off currents that double every 10 to 12 C, so those nodes are
sized against the leakage table that design/leakage.py writes (design/leakage_summary.txt): at
ff and tt, 85 and 125 C, 1.26 V, the current of every device on those nodes and on the loop's
nodes, against the current that drives each node.

The start-up hold node X is fed by eight PB copies and the ready node D by four. At ff, 125 C
they carry 26 and 13 nA, and what leaks against them is now the re-arm and the ready reset,
each a stack of four 0.15/0.5 NMOS (3.4 and 3.5 nA), so X and D sit 5 and 13 mV under the
rail. Each stack has the gate area of the single 0.3/0.5 device it replaces, because both are on
while EN is low and longer devices tunnelled into the standby current. No latch holds either
node, so both fall with the loop in a dip, as before. The inverter that reads X pulls its output
down through a 0.15/4 copy of the loop's NMOS mirror on NG, cut by EN while disabled, not
through an NMOS on X. The 0.15/20 NMOS that read X before tunnelled 9 to 18 nA out of X at ff,
85 to 125 C, through its 3 um2 of gate. With release 2's devices X sat 180 mV under the
rail at ff, 125 C, D stayed near VSS, RDY never rose and OUT never moved, and at ff, 85 C D
rested at 0.9 V, where its inverter drew 0.36 uA.

The loop's own leakage sets the error at 125 C. From 27 to 125 C IOSC at code 16 rises from
72.5 to 156.8 nA at ff and from 67.8 to 146.1 nA at tt (1.26 V). Handing each leakage entry back
in turn splits that rise: 58.5 nA (ff) and 59.0 nA (tt) come from the junctions of the pair's
64 wide-side drains, which put 14.3 nA into the mirror's diode node NG at ff, 125 C against the
37.7 nA through that diode. The mirror copies the extra current into PB, which raises the
pair's current ratio, and the derived gate's feedback adds more. The 28 base trim units' drains
add 6 to 7 nA straight into IOSC. Without any leakage entry the loop would rise by 29 nA (ff)
and 17 nA (tt). Three ways to cut the wide side's share were tried and none was kept (Design
failures, section Past the specification's range), so the error at 125 C stays near 90 to
100% and drift_125 stands in signoff/pending.

The record below is ``make range`` (padtick/range_record.py, doc/range_record.txt) on the
extracted leaves of commit 4968a8f, whose cells and layout commit 77267f2 keeps. At each
corner, at its own supply and passives, the code is trimmed at 27 C, 1.2 V and held, and the
whole oscillator runs at each temperature.

First full-swing edge after a 100 us supply ramp (us):

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 C
     - 0 C
     - 27 C
     - 70 C
     - 85 C
     - 125 C
   * - tt
     - 242
     - 253
     - 255
     - 248
     - 240
     - 156
   * - ss_cold
     - 314
     - 329
     - 332
     - 323
     - 310
     - 190
   * - ff_hot
     - 197
     - 203
     - 203
     - 198
     - 192
     - 139
   * - sf
     - 230
     - 239
     - 241
     - 238
     - 233
     - 147
   * - fs
     - 256
     - 267
     - 269
     - 259
     - 248
     - 165

Supply current enabled at the trimmed code, 30 fF on OUT (nA):

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 C
     - 0 C
     - 27 C
     - 70 C
     - 85 C
     - 125 C
   * - tt
     - 250.8
     - 266.2
     - 278.3
     - 310.9
     - 338.9
     - 655.5
   * - ss_cold
     - 211.9
     - 224.2
     - 233.4
     - 255.6
     - 275.7
     - 521.0
   * - ff_hot
     - 310.6
     - 335.5
     - 358.2
     - 427.9
     - 483.6
     - 967.0
   * - sf
     - 251.1
     - 268.3
     - 281.6
     - 313.9
     - 339.9
     - 643.7
   * - fs
     - 249.4
     - 263.9
     - 276.2
     - 313.4
     - 345.9
     - 688.9

Frequency error against 32.768 kHz at the trimmed code (%):

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 C
     - 0 C
     - 27 C
     - 70 C
     - 85 C
     - 125 C
   * - tt
     - -1.36
     - -0.19
     - +0.07
     - +1.09
     - +5.39
     - +95.03
   * - ss_cold
     - -2.18
     - -0.66
     - +0.02
     - +2.58
     - +7.80
     - +100.89
   * - ff_hot
     - -1.28
     - +0.08
     - -0.09
     - -1.29
     - +2.36
     - +89.84
   * - sf
     - -3.54
     - -1.75
     - -1.04
     - +1.12
     - +5.84
     - +97.47
   * - fs
     - -0.73
     - -0.14
     - -0.41
     - -0.90
     - +2.74
     - +88.92

From -40 to 85 C the error stays within +7.8 and -3.5% at the corners' own supplies. The rows
of our own take the worst supply as well (range bench, every corner's code from a search at
27 C, 1.2 V). drift_range's worst point is read from the range bench's log, which prints every
point's frequency, in the CI run on commit f3d4765, whose three figures equal those below:

.. list-table::
   :header-rows: 1

   * - Row and limit
     - Corners
     - Result
     - Worst at
   * - startup_cold: first full-swing edge after a 100 us ramp, -40 C, 1.14 V, at most 1000 us
     - ss_cold, tt
     - 261 to 316 us
     - ss_cold
   * - startup_hot: the same at 125 C, 1.26 V, at most 1000 us
     - ff_hot, tt
     - 139 to 154 us
     - tt
   * - drift_range: error after the 27 C trim over -40, 0, 27, 70 and 85 C at 1.14, 1.2 and
       1.26 V, at most 10% (target 5%)
     - ss_cold, sf, ff_hot
     - 8.64% (sf 6.48%, ff_hot 2.37%)
     - ss_cold, 85 C, 1.26 V
   * - drift_125: error at 125 C, 1.2 V after the 27 C trim, at most 10%
     - ss_cold, ff_hot
     - 103.3% (ff_hot 88.6%), not met, in signoff/pending
     - ss_cold
   * - current_hot: enabled supply at the trimmed code, 85 C, 1.26 V, at most 600 nA (target
       500 nA)
     - ff_hot (code 11)
     - 483.6 nA
     - ff_hot
   * - dip_deep: first full-swing edge after 2 ms at 0.3 V with EN high, from the rail's return,
       at most 1000 us
     - ss_cold, ff_hot
     - 121 to 217 us
     - ss_cold
   * - dip_deep_pulse: shortest pulse over the 20 cycles after that return, at least 25% of the
       settled period
     - ss_cold, ff_hot
     - 48.4 to 50.0%
     - ss_cold
   * - dip_deep_ready: time with RDY high while IOSC is more than 150 mV under its live level,
       0 us
     - ss_cold, ff_hot
     - 0 us (IOSC falls 147 and 95 mV, so the loop never counts as stopped)
     - 

The rows come from the CI run named under Results (commit 77267f2), on the extracted leaves.
dip_deep_ready has nothing to judge, because even at 0.3 V the loop does not stop by the dip
bench's count.

A dip below the loop's headroom does not hold OUT low. At 0.3 V for 2 ms, with EN on the rail,
the ring runs on at the dipped rail and OUT follows it with a 0.3 V swing. At ss_cold it toggles
every 0.4 to 0.6 ms through the whole dip. At ff_hot it toggles every 5 to 10 us at first, and
RDY falls 0.76 ms into the dip and holds OUT low from then on. RDY falls in any case as the
rail returns, the start-up fires again, and the first full-swing edge follows 121 us (ff_hot)
and 217 us (ss_cold) after the return, with no short pulse (deep dip bench, CI run on commit
77267f2). A hub that counts OUT through such a dip should gate its counter on its own supply
monitor.

Trimming at test
----------------

The trim-search logic runs on a 1.048576 MHz reference clock (32 periods of the target), so a
window of 64 oscillator cycles counts 2048 reference cycles on target. After a rising edge on start
it sets the code from TRIM4 down to TRIM0 by successive approximation: each trial lets the
oscillator settle for two cycles, counts one window, and keeps its bit while the oscillator still
counts slow. A last window at the result gives the count of the lower neighbour, and the count of
the code above it is the latest rejected trial. The two errors compare as
``(lower-1024)(upper-1024)`` against ``2^20``, which the logic builds by shift and add over ten
reference cycles. The code with the smaller frequency error is held on trim with done high, after
six windows of 66 oscillator cycles (two to settle, 64 counted), 396 cycles in all, which is 12 ms
with the oscillator near 32.768 kHz. The oscillator input passes a two-flop synchroniser. A count
that saturates, as from a stopped oscillator, ends its window as a slow code. The tester drives
start on clk_ref, so start has no synchroniser. The code found is then written to the part's trim
pins or fuses.

The window is a parameter of the logic (WINDOW, 64 oscillator cycles by default), and the count
on target is 32 WINDOW. We check the logic against the oscillator on transistors by running it
in Icarus inside ngspice through d_cosim, with its trim outputs on the TRIM pins of the whole
oscillator (extracted leaves, tt, 27 C, 1.2 V) and OUT, through a threshold at half the rail, on
its oscillator input. The reference clock, reset and start come from the Verilog testbench
(rtl/tb_ptk_trim_cosim.sv), and the same bench then runs short transients at the held code and
its two neighbours. The full 64-cycle search takes 12.7 ms of simulated time and 24 minutes of
one thread (``make trim-cosim`` on commit 22de81d), so that target runs it outside CI and writes
doc/trim_search_cosim.txt and the plot below. CI runs the same logic with an 8-cycle window (the
trim_cosim bench, 1.95 ms of simulated time and 4 min 35 s of one thread in ``signoff sim`` on
the working tree of commit 48494b1), whose count of 256 resolves two counts to 0.78%. The 8-cycle
figures below are from the sign-off run under Results, the 64-cycle ones from ``make
trim-cosim`` on commit 22de81d, and both give the same transients at codes 14 to 16.

.. list-table::
   :header-rows: 1

   * - Search
     - Code and count of each window
     - Held
   * - 64 cycles (2048 on target)
     - 16/2000, 8/2446, 12/2200, 14/2094, 15/2045, 14/2095
     - 15, done at 12.72 ms
   * - 8 cycles (256 on target)
     - 16/250, 8/306, 12/275, 14/262, 15/256, 15/255
     - 15, done at 1.95 ms

Both searches hold code 15, the code that the trim bench picks at the same point (32.797 kHz,
0.088% high, trim bench in the sign-off run under Results). Codes 14 and 16 lie 2.27% and 2.31% away, so no neighbour comes near it. In the
64-cycle search the SAR pass ends on code 14, and the last window weighs it against code 15's
count and moves the result up. Its counts read 0.03 to 0.09% fast against the transients (one or
two counts in 2048, within the search's two-count resolution); the cause has not been looked
into.

.. image:: trim_search_cosim.png
   :width: 80%

Code tried and count of each window of the 64-cycle search on transistors, with the held code
starred (``make trim-cosim`` on commit 22de81d).

Pins
----

The oscillator:

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - Always-on rail, 1.14 to 1.26 V
   * - EN
     - in
     - Static CMOS enable from the always-on domain, high on; low turns every branch off and
       holds OUT low
   * - TRIM4 to TRIM0
     - in
     - Static CMOS trim code, TRIM4 weighs 16; high adds units
   * - OUT
     - out
     - Full-swing 32.768 kHz clock for the counter input (30 fF); low while disabled or
       starting

The trim-search logic:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk_ref
     - in
     - Reference clock, 1.048576 MHz at test
   * - rst_n
     - in
     - Asynchronous reset, low active; trim goes to code 16 and done low
   * - start
     - in
     - A rising edge, synchronous to clk_ref, starts a search
   * - osc
     - in
     - The oscillator's OUT
   * - trim[4:0]
     - out
     - The code under trial, then the code found
   * - done
     - out
     - High while the code found is held

Behavioural model
-----------------

rtl/padtick_behav.sv is the macro's view for the hub's digital simulation. It is behavioural
SystemVerilog, not synthesisable, and its module is padtick with the macro's pins in the order
of cells/padtick.spice, so it drops into the integrator's netlist in place of the macro.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - In the model
   * - VDD, VSS
     - inout
     - Must be 1 and 0; anything else gives OUT x
   * - EN
     - in
     - High runs, low holds OUT low; x gives OUT x
   * - TRIM4 to TRIM0
     - in
     - The code, read at each rising edge of OUT; x gives OUT x until it is known again
   * - OUT
     - out
     - 50% duty at the period of the code

With EN high the first rising edge of OUT comes 185 us after EN (ENABLE_DELAY), the enable
bench's figure at tt, 27 C, 1.2 V, code 16 (Enable and start-up). The model takes the same delay
at every code and after the supplies come up, where the real macro takes 135 to 258 us after EN
and 197 to 330 us after a supply ramp over the corners. OUT falls at once when EN falls, and an
EN pulse shorter than the delay gives no edge. The period at each code is the model's at tt, 27
C, 1.2 V, from rtl/padtick_behav_table.svh, which ``make behav-table`` generates from
doc/model_grid.txt (The model). A new code takes effect at the next period, where the real
ring's current follows the code smoothly. JITTER (relative period sigma, 0 by default) and SEED
add Gaussian period jitter, and a testbench can write its own table into ``periods[code]`` (ns),
which the logic bench does for each of its cases.

Its bench (rtl/tb_padtick_behav.sv, ``behav`` in signoff/padtick.toml) measures the period at all
32 codes against the model's table, read afresh from doc/model_grid.txt so that a stale include
fails, and checks the enable delay, OUT low and without rising edges while EN is low, and OUT x
with a supply off.

Views
-----

The integrator builds every view from the sources. GDS, LEF and extracted netlists are build
outputs and are not kept in the repository.

.. list-table::
   :header-rows: 1

   * - View
     - Where
     - Make target
   * - SPICE schematic
     - cells/padtick.spice, which includes cells/ptk_core.spice and cells/ptk_osc.spice with
       their blocks, hand-written, one block a file
     - Sources; ``make osc`` simulates the whole oscillator at typical
   * - GDS
     - build/gds/ptk_core.gds, ptk_osc.gds and padtick.gds, from layout/ptk_core.py,
       layout/ptk_osc.py (kit PCells under KLayout's Python, assembly with gdstk) and
       layout/padtick.py
     - ``make gds``
   * - LEF abstract
     - build/lef/padtick.lef, from the macro's own geometry in layout/padtick.py
     - ``make gds``
   * - Extracted netlists
     - build/extracted/ptk_core.spice, ptk_osc.spice and padtick.spice (Magic, capacitance only,
       with the schematic's net names, as the benches get them)
     - ``make extract``
   * - Frequency model
     - padtick/model.py, f(code, T, V) from block simulations at a corner, with its records in
       doc/ (The model)
     - ``make model-records``
   * - RTL
     - rtl/ptk_trim_search.sv, the trim-search logic in synthesisable SystemVerilog, with its
       Icarus benches and its routed block from the kit's stock OpenROAD flow
     - ``make logic``, ``make flow``, ``make trim-cosim``
   * - Behavioural model
     - rtl/padtick_behav.sv with its generated period table rtl/padtick_behav_table.svh
     - ``make behav-table``

Results
-------

The figures below come from CI's ``make test`` (``signoff run -j 8`` on signoff/ptk_core.toml,
signoff/ptk_osc.toml, signoff/padtick_macro.toml and signoff/padtick.toml) on commit 77267f2, on a
clean clone with an empty HOME, on this machine's 8 cores. It took 38 min 36 s of wall time and
4 h 16 min of CPU time (user and system), against 35 min 22 s and 3 h 39 min for release 2 (commit
f935da1). The two drawn leaves and the drawn macro are SIGNOFF PASS, and every row of the
specification is met on both leaves extracted. The whole oscillator's configuration reads SIGNOFF
OPEN, because drift_125, a row of our own past the specification's range, is not met and stands
in signoff/pending. The enable mode's own rows are under Enable and start-up, the rows past the
range under Operating range.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
     - Worst at
     - From
   * - function_tt: frequency at code 16, tt
     - 31.13 to 34.41 kHz
     - 33.537 kHz, 2.5% under the upper limit
     - tt
     - extracted
   * - function_corners: output swing
     - at least 95%
     - 99.997%
     - ff_hot, 70 C, 1.14 V
     - extracted
   * - trim_error: error at the best code, 27 C, 1.2 V
     - at most 2.5%
     - 1.04%
     - sf
     - extracted
   * - trim_error_mismatch: the same, worst of 30 samples
     - at most 2.5%
     - 1.23%
     - tt, sample 3
     - extracted
   * - trim_span: reach of codes 0 and 31 beyond 32.768 kHz
     - at least 9%
     - 19.07%, 10.07 points over
     - ss_cold
     - extracted
   * - trim_step: largest step between adjacent codes
     - at most 5%
     - 3.80% (3.57 to 3.80% over the corners)
     - ff_hot
     - model
   * - drift: error over 0 to 70 C and 1.14 to 1.26 V after trim
     - at most 10%
     - 3.47% (1.20 to 3.47% over the corners)
     - ss_cold
     - extracted
   * - drift_temp (stretch): error over 0 to 70 C at 1.2 V
     - at most 6%
     - 3.23%
     - ss_cold
     - extracted
   * - supply_sensitivity (stretch)
     - at most 40 %/V
     - 12.6 %/V (tt 3.9, ss_cold 10.1, ff_hot 9.2, sf 12.6, fs 4.6)
     - sf
     - extracted
   * - sigma_untrimmed: 1-sigma spread over mean, 30 samples
     - at most 3%
     - 2.50%
     - tt
     - extracted
   * - supply_current at the trimmed code, 30 fF load
     - at most 500 nA
     - 278 nA
     - tt
     - extracted
   * - duty cycle
     - 40 to 60%
     - 49.0 to 52.0%
     - ss_cold, 70 C, 1.14 V
     - extracted
   * - startup: first full-swing edge after a 100 us ramp
     - at most 1000 us
     - 330 us (197 to 330 us)
     - ss_cold, 0 C, 1.14 V
     - extracted
   * - bias_start: core alone, IOSC within 10% of its live level
     - at most 1000 us
     - 464 us (189 to 464 us)
     - ss_cold, 70 C, 1.14 V
     - extracted
   * - model_agreement: model against the whole oscillator, code 16, 27 C, 1.2 V
     - at most 1.5%
     - 0.083% (0.005% at tt)
     - ss_cold
     - model and extracted
   * - logic_bench: failed checks of the search around the model's table, on the behavioural
       model
     - 0
     - 0 of 81 cases (75 from the model's records, 6 directed), no tie
     - 
     - RTL
   * - logic_reset: outputs unknown after reset
     - 0
     - 0 in 333 samples
     - 
     - RTL
   * - logic_slack_slow: worst slack, 5% derate
     - at least 0 ns
     - 0.460 ns (hold; setup 761 ns)
     - slow, 1.08 V, 125 C
     - layout
   * - logic_slack_fast: worst slack, 5% derate
     - at least 0 ns
     - 0.193 ns (hold; setup 762 ns)
     - fast, 1.32 V, -40 C
     - layout
   * - logic_routed: routing, antenna, slew, capacitance, fanout and kit DRC violations
     - 0
     - 0
     - 
     - layout
   * - trim_cosim_done: the search in Icarus on the whole oscillator, 8-cycle window, tt, 27 C,
       1.2 V
     - done
     - done at 1.95 ms, code 15 held (the trim bench's code)
     - tt
     - RTL and extracted
   * - trim_cosim_error: error at the held code, by a transient
     - at most 2.5%
     - 0.071%
     - tt
     - RTL and extracted
   * - trim_cosim_neighbour: held code's error less the better neighbour's
     - at most 0.78 points
     - -2.22 points
     - tt
     - RTL and extracted
   * - behav_failures: failed checks of the behavioural model
     - 0
     - 0 of 119 checks over 32 codes
     - 
     - RTL

The drawn core alone has no DRC error in the kit's KLayout deck, matches its schematic in LVS
(209 devices, 10 ports) and starts (core_start) in 189 to 464 us at tt, ss_cold and ff_hot over
0 and 70 C and 1.14 and 1.26 V. The drawn oscillator alone (72 devices, 5 ports), fed 64.4 nA
from a bench source with RDY high, gives a duty cycle of 48.8 to 52.4% at OUT at the same
points (osc_alone_duty, at least 40% and at most 60%, worst at ss_cold, 70 C, 1.14 V). The
whole drawn macro (281 devices, 9 ports, its LEF with 9 pins and no metal outside a pin or
obstruction) gives its first full-swing edge 197 to 330 us after a 100 us ramp at the same
points (macro_startup, at most 1000 us, worst at ss_cold, 0 C, 1.14 V), the same as the two
leaves joined without the macro's wires. Every planted fault is caught: fault_startup by
core_start, fault_layout by LVS of the core, fault_osc_layout (the fourth timing capacitor's
TopVia1 left out, so it hangs off its ring node) by LVS of the oscillator, fault_model by
trim_step, fault_logic by logic_bench, fault_enable by restart, and fault_ready (the ready
node's reset drawn as one 0.3/0.5 device again) by startup_hot.

Start-up after a supply ramp now takes 197 to 330 us, against 95 us at worst in release 1
(sign-off run on commit e929f67). The
start-up's kick is limited to about the loop current, so the loop rises from below instead of
overshooting, and RDY holds the ring until the loop has settled; the cost is time, within the
1000 us limit.

Release 1 missed the supply_sensitivity stretch row at ss_cold, 60.4 %/V against 40 %/V, with 2.3
to 23.4 %/V at the other corners (sign-off runs on commits c2b16b0 and c929718). Its rail
segment's gate sat one NMOS diode above VSS, so the drive carried both thresholds and fell to
0.35 V at ss. The gate now sits at a quarter of VDD on four PMOS diodes, whose drive carries only
\|VTp\|; design/supply.py gives the analysis, the split of IOSC's supply slope into its parts at each
process, and the reasons for this choice over a smaller rail share or a held ring rail. The same
change took drift from 6.26% to 3.05%, trim_span from 10.84% to 18.41% and the supply current from
281 nA to 270 nA.

Period jitter is an estimate, not a row: 0.057% rms of the period at mid code (model bench at tt,
27 C, 1.2 V, in the sign-off run above). It is the white noise of one stage's starving current,
from .noise at the oscillation frequency, integrated on the timing capacitors over a period.
ngspice has no periodic noise analysis, so the estimate leaves out the switching stages' own noise
and flicker noise below the oscillation frequency.

The model
---------

padtick/model.py writes the frequency as f(code, T, V) = F_ring(IOSC(code, T, V), T, V) at one
process corner. IOSC comes from operating points of the core at all 32 codes into the ring's
NMOS reference diode. F_ring comes from ring-with-buffer transients at three fixed currents (the
ends of the core's range and their geometric middle), as a parabola of ln f in ln I. Mismatch
enters as two sigma terms, the core's IOSC through the ring's slope d ln f / d ln I and the
ring's own spread at a fixed current, in quadrature. The best code is the one with the least
frequency error against 32.768 kHz.

The model bench (``model`` in signoff/padtick.toml) characterises the blocks at the sign-off
corner, gives the largest step between adjacent codes (trim_step) and compares the model at
code 16 with one whole-oscillator transient on the extracted leaves (model_agreement). Three
records take too long for CI. Each is a make target that writes a generated table in doc/:

* ``make model-grid``, doc/model_grid.txt: every process at 0, 27 and 70 C and 1.14, 1.2 and
  1.26 V with its sign-off corner's passives, IOSC and f at all 32 codes, and at each point the
  best code with its error, the largest code step and the ring's slope d ln f / d ln I.
* ``make model-mismatch``, doc/model_mismatch.txt: 300 fixed-seed mismatch samples at tt, 27 C,
  1.2 V, each with the core at every code and the oscillator at the nominal code-16 current.
* ``make model-record``, doc/model_record.txt: the model against whole-oscillator transients at
  the drift bench's fifteen points of every corner, at the code the model picks at 27 C and
  1.2 V.

``make model-codes`` then writes the logic bench's code table (tests/cases/model_codes.txt) from
the grid and the first 30 samples, and ``make model-plots`` draws the two plots below. All three
records ran on build/model/cells.spice, which ``make build/model/cells.spice`` copies from a
``signoff sim`` run of the model bench at tt. It holds ptk_core and ptk_osc, both extracted by
Magic from the drawn leaves (sha1 49a7eb35e3). The first line of each table names that netlist
and the commit of cells and layout, 026b91a. Every deck of the records (the core's operating
points at every code, the ring transients and the whole-oscillator transients) runs under the
sign-off simulator options (method=gear reltol=1e-4), which padtick/spice.py reads from
signoff/padtick.toml, as the model bench does. At tt, 27 C and 1.2 V the grid's block runs
therefore give the bench's own figures: IOSC at code 16 is 64.406 nA and f at code 16 is
33528.9 Hz, against 64.41 nA and 33528.89 Hz in ``signoff sim`` of the model bench on the
working tree of commit 48494b1.

The figures below are read from those three tables. All 45 grid points ran. The largest code
step over the grid is 3.845% (ff, 27 C, 1.26 V), and the ring's slope at code 16 lies between
0.992 and 1.022. At every point the best code lands within 1.18% of 32.768 kHz:

.. list-table::
   :header-rows: 1

   * - Process
     - f at code 16, 27 C, 1.2 V
     - Best code at 27 C, 1.2 V
     - Best codes over the grid
     - Largest error at the best code
     - Largest code step
   * - tt
     - 33.529 kHz
     - 15
     - 14 to 15
     - 1.173% (70 C, 1.14 V)
     - 3.701%
   * - ss
     - 29.109 kHz
     - 22
     - 20 to 22
     - 0.973% (27 C, 1.2 V)
     - 3.627%
   * - ff
     - 37.041 kHz
     - 11
     - 10 to 11
     - 1.116% (27 C, 1.14 V)
     - 3.845%
   * - sf
     - 34.799 kHz
     - 13
     - 12 to 14
     - 1.177% (70 C, 1.2 V)
     - 3.655%
   * - fs
     - 31.906 kHz
     - 17
     - 17 to 18
     - 0.937% (70 C, 1.14 V)
     - 3.827%

All 300 mismatch samples ran. IOSC at code 16 has a sigma of 2.308% and the oscillator 0.963% at
a fixed current. Through the ring's slope of 1.0007 they give 2.502% for the untrimmed frequency
at code 16 in quadrature, and the samples themselves give 2.452%. The worst error after picking
each sample's best code is 1.235% (seed 242).

All 75 whole-oscillator transients of the record ran, as did the model at each of their points.
The model and the extracted oscillator agree within 0.095% everywhere, and the worst point is
ss_cold at 27 C and 1.2 V (33086.8 Hz modelled against 33055.4 Hz extracted). Over each corner's
fifteen points:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Largest error, model
     - Largest error, extracted
     - Worst agreement
   * - tt
     - 15
     - 1.246%
     - 1.214%
     - 0.069%
   * - ss_cold
     - 22
     - 3.496%
     - 3.480%
     - 0.095%
   * - ff_hot
     - 11
     - 1.596%
     - 1.582%
     - 0.058%
   * - sf
     - 13
     - 2.530%
     - 2.576%
     - 0.067%
   * - fs
     - 17
     - 1.384%
     - 1.382%
     - 0.052%

Against release 1's records (commit 830987c, extracted core with the schematic ring and buffer),
the spread between processes has narrowed, from 27.09 to 39.44 kHz at code 16 at 27 C and 1.2 V
to 29.11 to 37.04 kHz, so the model's code moved from 25 to 22 at ss and from 9 to 11 at ff, and
the worst disagreement with transistors fell from 0.125% (tt) to 0.095%. IOSC's mismatch sigma
rose from 1.955% to 2.308%, which takes the untrimmed sigma from 2.171% to 2.502% and the worst
trimmed error from 1.207% (seed 14) to 1.235%.

.. image:: model_temperature.png
   :width: 80%

.. image:: model_codes.png
   :width: 80%

Frequency against temperature at 1.2 V at the code the model picks at 27 C (model lines, points
from the whole-oscillator transients of the record on both extracted leaves), and frequency
against code at 27 C and 1.2 V at each process with that corner's passives (model, from the
grid).

Layout and area
---------------

The macro is two drawn leaves inside a VDD and a VSS ring, each leaf and the macro drawn by a
short script of its own.

The core is drawn by layout/ptk_core.py. Its PMOS units (the pair, the start-up's hold and delay
copies, the 28 base units and the five trim branches) form one array of 9 by 17 units of 2/10,
each group placed by point symmetry about the centre, with the 1-unit branch at the centre and a
ring of dummies around it. The NMOS mirror halves sit ABBA about MNB between dummies, the triode
stack lies in one row and one orientation beside the array, and the hold and delay capacitors
stand at the edge beside it. The kick's two 0.15/150 limiters run in two rows below the array,
with the start-up switch and device beside them. The rail gate's four PMOS diodes lie in one row
along the top edge, each in a well of its own with its tie beside its source. The enable logic
sits beside the mirror, its NMOS under the top tie and its PMOS in a well of their own, and
IOSC's series switch and clamp sit beside the trim switches. Substrate ties run between the NMOS
rows, and a tie ring closes the core.

.. image:: ptk_core_layout.png
   :width: 100%

The oscillator (ptk_osc) is drawn by layout/ptk_osc.py. Its 2/10 units form one NMOS array of two
rows (the IOSC diode's three stacks of three, the copy's two stacks of four and the eight
starving units of the seven stages and the buffer) and one PMOS array of two rows in one well
(the VBP diode's three stacks of three and the eight starving units), each row closed by dummies.
The starving units share eight columns, with the diode and copy stacks placed symmetrically on
both sides, so their centroids fall within half a column of the diodes' (NMOS starving 7.5
against diodes 7.33 and copy 7.0, PMOS 7.5 against 7.67, in column units). Each stage's switches
sit in its own column between the two arrays, the stages in the order 4, 3, 5, 2, 6, 1, 7 so that
every ring node spans one or two columns on Metal3, and the seven MIM capacitors lie in one row
over the arrays, each reached from its stage by the same Metal2 drop and via stack. The buffer
follows the last stage, with the hold beside it. IOSC and RDY come out on Metal3 pads at the top
edge and OUT at the bottom edge, and VDD and VSS run the cell's width on Metal3.

The ring nodes n1 to n6 carry 7.6 to 8.2 fF of extracted wiring each, about 3 fF of it to other
ring nodes, and OSC carries 13.0 fF, because it also runs to the buffer's input and the hold. The
first cut, with the schematic's 8.92 um capacitors, ran 5.1% slow (osc_alone at tt, 31924 Hz
against 33645 Hz on the schematic, ``signoff sim`` runs recorded in doc/failures.rst), so the
capacitor came down to 8.665 um square, which keeps code 16 where the schematic with its wire
estimates put it: 33.540 kHz at tt against 33.535 kHz in the sign-off run on commit eca56b1
(function_tt), and trim_span at ss_cold reads 19.08% against 9%, 10.08 points of margin (sign-off
run under Results).

layout/padtick.py places the oscillator under the core with their left edges aligned and 2.4 um
between them, joins IOSC and RDY from the core's own points by straight Metal4 wires with one
Metal3 jog in the gap, brings EN and TRIM4 to TRIM0 up to the top edge and OUT down to the bottom
edge on Metal4, and draws the VSS ring inside the VDD ring, 1 um wide on Metal3 along the top and
bottom and Metal4 up the sides. The same script writes the LEF abstract from that geometry: the
size, each pin on its Metal4 wire at the edge, the two rings as VDD and VSS, and an obstruction
on every metal over the rest.

.. image:: padtick_layout.png
   :width: 100%

The macro, from ``make layout-png``: the core above, the oscillator below with its MIM row over
the arrays, and the two rings.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - Extracted wiring
   * - ptk_core
     - 253.0 by 61.15 um
     - 15471 um2
     - 1643 fF
   * - ptk_osc
     - 179.0 by 19.6 um
     - 3508 um2
     - 292 fF
   * - padtick (the macro)
     - 259.4 by 89.55 um
     - 23229 um2, target under 25,000 um2
     - 2027 fF

The areas are signoff's CELL.area_um2 and the wiring its CELL.wiring_fF, in the sign-off run
named under Results. Each of the three has no DRC error in the kit's KLayout deck and matches its
schematic in LVS, and our own rule script (``make rules``, layout/rules.py) finds no LU.b and no
wide-metal spacing violation on any of them.

The trim-search logic, routed by the stock flow at 45% core utilisation inside the platform's
power ring, is 188.4 by 188.4 um with 10696 um2 of cells (the flow's final report in the
sign-off run above). Its slacks are hold-limited: setup slack is 761 ns at the slow corner and
762 ns at the fast one.

Open items
----------

Every row of the specification is met on both leaves extracted, and so is every row of our own
but drift_125: at 125 C the error after the 27 C trim is 89 to 103% (Operating range), and that
row stands in signoff/pending after three recorded attempts. Of the enable mode's targets, the
first edge within 300 us of EN (258 us at worst) and the 40% shortest pulse (45.4%) are met; the
1 nA standby current at tt (3.07 nA) and the 250 nA enabled current (282.3 nA) are not, and the
5% target of drift_range (8.64% at ss_cold) is not either; the three stand in signoff/pending as
targets of our own. RDY's delay is judged after EN (enable_ready); after power-up and after a
dip it is printed (Enable and start-up) but not judged, and there it can come before IOSC is
back within 20 mV. The energy a cycle and the integrator's views of release 3 are not built.

The trim search on transistors is co-simulated at tt, 27 C, 1.2 V only, once with the full
window outside CI and once with the 8-cycle window in CI. The behavioural model carries the
typical table and one enable delay, so it gives neither the corners' frequencies nor the
power-up delay.

The rows of signoff/padtick.toml simulate the two extracted leaves joined at the top cell's
nets, without the macro's joining wires and rings. Those are in the whole macro's extraction,
on which only the start-up is judged (macro_startup). The oscillator's starving units share a
block of eight columns with the diode stacks on both sides rather than one by one among them,
so their centroids lie within half a column of the diodes' and not on them.

The enable and restart benches are run by padtick/enable.py, which takes a run that the kit's
MOS models stop on a time step too small again at a 40 ns and then a 25 ns step ceiling; in the
CI run under Results five enable runs and three restart runs took that retry. The dip rows hold
for dips to 0.5 and 0.3 V at ss_cold and ff_hot, and neither leaves IOSC 150 mV under its live
level, so a dip deep enough to stop the loop by the dip bench's count is not simulated.
