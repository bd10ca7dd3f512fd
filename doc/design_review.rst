Design review
=============

The plan was reviewed by reading, before design work, with only the requirements and the plan
at hand. Each finding below is a case worked through the plan that failed. The table keeps the
case, its severity, the fix taken into the plan and the test or run that covers it now. A second
reading of the plan added the cases at the end of the table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With equal starving a stage holds while its input lies between the two switch thresholds,
       so the period is N C (2 VDD - VGSn - VSGp - 2 Vds) / I and not N C VDD / I. With the
       planned 1.5 pF the ring would run at 23 to 26 kHz, and its own slopes at a fixed current
       (about -0.15 %/K and -120 %/V) were in no budget.
     - high
     - N C sized from the window formula. Delay tables of the real stage driven by a real
       ramp, at 0, 27 and 70 C and 1.14, 1.2 and 1.26 V. The model is F_ring(I, T, V).
     - ``design/delay.py`` (table and plot), osc at tt (function_tt). The model carries
       F_ring(I, T, V) from ring-with-buffer runs at three currents, and ``make model-record``
       compares it with the extracted core at the drift bench's fifteen points at every corner
       (doc/model_record.txt, within 0.125% everywhere).
   * - 2
     - With every stack gate at VDD the stack's temperature slope is fixed by the kit, so no
       size gives a temperature knob, and drift reaches 9.9 to 13.7% at ff_hot.
     - high
     - Two stack segments, one gated from the rail for the supply slope, one gated from a
       node that the bias derives for the temperature slope. Tuned for flat frequency.
     - ``design/stack.py`` (IOSC against temperature at several gate drives); drift,
       drift_temp and supply_sensitivity at every corner.
   * - 3
     - An NMOS stack gated from VDD leaks about 0.25 nA/um2 through its gates, 19% of the
       branch at ff_hot.
     - high
     - Stack gate current at ff, 70 C, 1.26 V under 0.5% of its branch current.
     - ``design/bias_checks.py`` at ff_hot (recorded in its summary); drift at ff_hot.
   * - 4
     - Codes 31 and 0 give 1.341 and 0.636 of code 16, so a spread of +-25% at code 16
       leaves trim_span 0.6% at ss against the 9% it needs.
     - high
     - Code 16 centred at 33.75 kHz at tt. Spread budget -21% to +38%. B = 28, with B = 24 as
       the fall-back.
     - trim (span_pct) at every corner; osc at ss_cold.
   * - 5
     - The ring's reference diodes act on every stage at once, so at stage size their
       mismatch alone gives 3.2% and sigma_untrimmed fails.
     - high
     - Each reference device is an array of stage-size units.
     - sigma_untrimmed (30 samples); trim_error_mismatch.
   * - 6
     - A 1.36 nA trim unit at gm/ID of 8 needs hundreds of um of length, 40 to 100 pF on PB
       and thousands of netlist devices, so start-up and CI time both fail.
     - high
     - One weak-inversion device a unit, W/L about 2/10.
     - core_start and startup at ss_cold; the netlist's device count and CI's wall time.
   * - 7
     - A start-up path that leaks 1 nA when off moves IOSC by 1.2 to 3.7% at 70 C.
     - medium
     - Off current under 0.1 nA at ff_hot, injected where its error is divided by ln(K).
     - ``design/bias_checks.py`` at ff_hot (recorded); drift at ff_hot.
   * - 8
     - bias_start judged against the run's own final value passes a bias that never started.
     - medium
     - IOSC is judged against an operating point taken with PB set near its live level, and
       no value is printed when it never gets there.
     - bias_start (core_start), and the core's own row in ``signoff/ptk_core.toml`` on the
       extracted core. Its planted fault (fault_startup, the start-up hold capacitor returned
       to VDD) leaves the core dead, and core_start prints no figure at tt and ss_cold.
   * - 9
     - A symmetric starved buffer stage has no threshold, so the restoring stage sees a 1 us
       edge, crowbar current exceeds the budget and duty shifts by 2 to 5%.
     - medium
     - The buffer's first stage is starved unequally, with a long deciding NMOS.
     - osc (duty_pct, iavg_na) at every corner.
   * - 10
     - Matched devices at minimum width carry the kit's 4 nm width sigma, and the stack's own
       width term was missing from the mismatch split.
     - medium
     - Width sigma in the split. The pair and trim units (2 um), the NMOS mirror (two parallel
       halves of 1.4/216 a side, interleaved in the layout) and the ring's units (2 um) are
       wider than the minimum. The triode stack is not: both segments stay at
       0.15 um to hold their gate current under 0.5% of the branch (finding 3), and each is
       split into three and four series devices so that their width sigma averages.
       ``design/bias_checks.py`` gives the two segments 0.68% and 1.05% of IOSC's spread.
     - sigma_untrimmed.
   * - 11
     - With the pair's bulk on the rail the loop sets Vt ln(K), not n Vt ln(K), across the
       stack, so the current is about 25% low.
     - low
     - The stack is sized from simulation.
     - osc at tt (function_tt).
   * - 12
     - One length ratio in the stack cannot set both the supply slope (+120 %/V) and the
       temperature slope (+0.15 %/K) that the ring needs, so drift stays above 10% at 70 C and
       1.26 V for any ratio.
     - high
     - The derived segment's gate hangs a long PMOS diode below VDD and carries half the loop
       current, so its drive has a slope of its own that the diode length sets. The length
       ratio of the two segments then sets the supply slope. The rail segment's gate sits at a
       quarter of VDD on four equal PMOS diodes, so its drive carries only \|VTp\| and the supply
       slope holds at every process.
     - ``design/stack.py`` (IOSC against temperature for three diode lengths, and both slopes
       at every process corner); drift, drift_temp and supply_sensitivity at every corner.
       Release 1 met drift (6.26% at worst, ss_cold, sign-off run on commit 18abb07), but its
       supply slope spread over the corners: supply_sensitivity 60.4 %/V at ss_cold against
       the stretch 40 %/V, 2.3 to 23.4 %/V elsewhere, because the rail segment's drive carried
       both thresholds. With its gate at a quarter of VDD (``design/supply.py``, which splits
       IOSC's supply slope into its parts at each process) the CI run on commit e929f67 gives
       supply_sensitivity 3.4 to 12.5 %/V and drift 1.35 to 3.05% over the corners.

Two changes since the review touch the plan. The pair and the triode stack are PMOS, because an
NMOS stack leaked through its gates even at low drive at ff_hot (finding 3). IOSC is still
sourced by PMOS trim units, so the chain keeps its polarity and no port moves. The start-up path
injects into the NMOS mirror's diode node. In this loop no node divides its error by ln(K), so
its off current moves IOSC by (1 + 1/ln K) times its ratio to the loop current. At the 6.6 pA
that ``design/bias_checks.py`` measures at ff_hot this is about 0.05%.

Release 2
---------

The plan's release-2 part (enable, the supply slope, the whole macro drawn) had one more reading
against the specification and release 1's netlists, by reading and arithmetic, hunting failures
in ordinary operation, in mode changes and in the budgets. The plan was fixed accordingly and no
limit was eased. The rows whose cover is not built yet stand in signoff/pending until it is.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A ring node carries about 140 fF, so 2.3 fF of wiring moves the frequency 1.66%, all of
       trim_span's margin at ss_cold (10.84% against 9%). Seven MIMs in a row with 20 to 40 um
       of wire a node lower f by 2 to 4%, and trim_span fails once the ring is extracted.
     - high
     - The drawn ring put 7.6 to 8.2 fF of wiring on n1 to n6 and 13 fF on OSC. Its first cut ran
       5.1% slow (osc_alone at tt, signoff sim, in the failure notes). The timing capacitor came
       down from 8.92 um to 8.665 um square, which keeps code 16 where the schematic with its wire
       estimates put it. Trim ran at ss_cold on the extracted ring with the new capacitor (19.08%)
       before the full sign-off run. The estimates had already left the schematic with the
       restructuring into ptk_osc, so no run has both the drawn ring and the estimates.
     - function_tt (33.540 kHz, against 33.535 kHz with the estimates on commit eca56b1) and trim
       (span_pct), whose worst is 19.08% at ss_cold against 9%, on both leaves extracted (sign-off
       run on commit 02bd55d).
   * - R2
     - On enable with the rail settled, the 0.15/5 start-up device sees full drive at once and
       pushes a few hundred nA into NG against a 23 nA loop until X crosses. IOSC overshoots
       about fifteen-fold and OUT's first pulses are about 1 us, against a shortest pulse of 25%
       of the period.
     - high
     - The kick comes through two 0.15/150 limiters in series, about the loop current at full
       drive, so the loop rises from below on enable as on power-up. The kick is released only
       once the derived segment's gate has come down, so a ramp cannot release it early.
     - The enable bench (enable_start, enable_pulse) at every corner at 0 and 70 C and 1.14 and
       1.26 V, and the startup bench (startup_pulse) after a ramp. Both also print the time
       after which the period stays within 1% of its settled value.
   * - R3
     - All seven ring nodes start low at power-up and float while disabled, so several edges
       can run at once (a recorded three-edge start merged over five cycles, with pulses of
       about 15% of the period). RDY alone does not keep that from OUT.
     - high
     - While RDY is low a PMOS holds OSC high, so the other stages settle to alternate rails
       and the ring starts with one edge. RDY rises after a delay node, 11.4 to 23.9 stage
       delays after IOSC is back (enable bench, sign-off run on commit 02bd55d). OUT is gated by a NAND with RDY in the buffer.
     - The shortest pulse at OUT over the first 20 cycles after power-up (startup_pulse) and
       after enable (enable_pulse), every corner at 0 and 70 C and 1.14 and 1.26 V, and RDY's
       delay after IOSC is back, at least six stage delays after EN (enable_ready, same points).
       After power-up and after a dip that delay is not measured.
   * - R4
     - A transistor co-simulation of the whole 396-cycle trim search (12.1 ms) costs about 27
       minutes of one thread, and with long EN pulses at five corners CI outgrows its time.
     - medium
     - The full search is a make target (``make trim-cosim``) whose result is recorded in
       doc/trim_search_cosim.txt. CI runs the same logic with an 8-cycle window (WINDOW, a module
       parameter, 64 by default) at tt in the trim_cosim bench, with the reference clock inside
       Icarus so that its edges never cut ngspice's step; the EN pulses are 1 us, 30 us and
       1 ms, at tt, ss_cold and ff_hot only.
     - The recorded full search (``make trim-cosim`` on commit 22de81d, 24 min 1 s of one
       thread, code 15 held, as the trim bench picks) and the trim_cosim rows in CI (the 8-cycle
       bench took 4 min 35 s of one thread in signoff sim on the working tree of commit 48494b1).
       CI's wall and CPU time are under Results in the datasheet.
   * - R5
     - X is re-armed only by EN, and EN follows the always-on rail. In a dip below the loop's
       headroom (about 0.6 V) EN stays high and X stays near the dipped rail plus a junction,
       so on return the start-up has too little drive while a hold-node RDY reads ready, and
       the loop regenerates from picoamps for milliseconds.
     - medium
     - RDY is EN and a delay node D, which restarts from VSS whenever X falls. X is pulled up
       by the PB copies through a device gated by the derived segment's gate, so it can rise
       only while the mirror carries current. On the rail's return X sits near the dipped
       level, below its sense threshold, so RDY falls and the kick fires again. EN low re-arms
       X through its own device.
     - The dip bench (dip_restart, dip_ready) at ss_cold and ff_hot, the restart bench at
       tt, ss_cold and ff_hot for EN low 1 us, 30 us and 1 ms, and fault_enable (the EN
       re-arm device left out), which restart catches: no edge in 1200 us at ss_cold after a
       1 us pulse (sign-off run on commit 02bd55d). Simulated at 0.5 V the loop does not
       stop: it keeps 4% of its live current at ss_cold and 22% at ff_hot, so the dip bench
       sees no stopped loop.

Release 3
---------

The plan's release-3 part (margin past the specification's range, the energy a cycle, the
integrator's views) had one more reading against the specification, the landed netlists and
the datasheet, by reading and arithmetic. The leakage margin (R3-1, and R3-3 and R3-5 as far as
they bear on it) is built; the energy (R3-3's supply rows) and the views (R3-2, R3-4) are not
yet, and their rows are not written yet either.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - Nothing senses the loop's current. A keeper that latches X or D to the rail would carry
       them up with the rail after a dip that stops the loop, the kick would stay off and the
       loop would regenerate from picoamps for milliseconds. The 0.5 V dip cannot show it.
     - high
     - No keeper and no latch. X and D are still fed only by PB copies, so they can stay up
       only while the loop carries current. Their margin comes from the devices that leak
       against those copies (design/leakage.py): the re-arm and the ready reset are each a
       stack of four 0.15/0.5 NMOS, and X's sense inverter pulls XB down through a 0.15/4 copy
       of the mirror on NG, cut by EN while disabled, instead of an NMOS on X, whose gate
       tunnelled 9 to 18 nA out of X at ff, 85 to 125 C. At ff, 125 C X and D sit 5 and 13 mV
       under the rail, against 180 mV and 10 mV (RDY never rose) with release 2's devices. The
       sense's sink is off whenever the loop is, so after a dip any X under the trip sets XB
       and resets D.
     - dip_deep, dip_deep_pulse and dip_deep_ready (2 ms at 0.3 V, EN high) at ss_cold and
       ff_hot; startup_hot at ff_hot and tt; fault_ready (the ready reset drawn as one
       0.3/0.5 device again), which startup_hot catches (no edge in 2000 us at ff_hot, 125 C,
       1.26 V). At 0.3 V IOSC falls 147 mV at ss_cold and
       94 mV at ff_hot, short of the bench's 150 mV, so dip_deep_ready has no stopped loop to
       judge; the restart after the return is judged by dip_deep and dip_deep_pulse.
   * - R3-3
     - current_hot at 500 nA would fail on the leakage fix alone (510 to 540 nA estimated),
       and the ff rows were judged at code 16, which ff never runs.
     - medium
     - Rows at the corner's trimmed code, from a trim search at 27 C, 1.2 V in the range
       bench; current_hot at most 600 nA, target 500 nA. The energy rows of the same finding
       (supply_tt, supply_ff_hot, current_hot at 450 nA) belong to the energy work, not built
       yet.
     - current_hot at ff_hot (85 C, 1.26 V, code 11): 483.6 nA; drift_range at ss_cold, sf and
       ff_hot: 8.64% at worst (CI run on commit 77267f2).
   * - R3-5
     - The new rows at five corners would add 24 to 40 minutes of CPU to a CI already near 96
       of its 120 minutes on a slower machine.
     - medium
     - New rows at their binding corners only (range bench at ss_cold, sf and ff_hot; the
       deep dip at ss_cold and ff_hot; start-up at -40 and 125 C at two corners each). The
       trim bench's 30 mismatch samples and the drift bench's searches start from the model's
       code and its neighbours, not from codes 0 and 31. The whole range at every corner is a
       make target, ``make range``, recorded in doc/range_record.txt.
     - CI's wall and CPU time: 38 min 36 s and 4 h 16 min on commit 77267f2, against 35 min
       22 s and 3 h 39 min for release 2 (commit f935da1). The new rows cost about 36 minutes
       of CPU and the stacked resets' step retries about 10, against about 12 saved, so CI
       stays about a sixth over release 2's cost and this finding is not closed.
   * - R3-2
     - Power straps on TopMetal2 cannot meet the kit grid's TopMetal2 stripes.
     - high
     - Not built yet: TopMetal1 straps, an unobstructed TopMetal2 and the macro-grid snippet
       belong to the integrator's views.
     - Not covered yet.
   * - R3-4
     - A Liberty that writes the enabled power both as EN-high leakage and as OUT's energy
       counts it twice.
     - medium
     - Not built yet: there is no Liberty view.
     - Not covered yet.
