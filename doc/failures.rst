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

One NMOS diode for the rail segment's gate spread the supply slope
   Release 1 gated the rail segment one long NMOS diode above VSS, so its drive
   VDD - VGSn - \|VTp\| carried both thresholds: 0.354 V at ss against 0.585 V at ff (27 C,
   1.2 V). The rail's share of IOSC's supply slope goes as the inverse, and supply_sensitivity
   reached 60.4 %/V at ss_cold against 2.3 to 23.4 %/V at the other corners (sign-off runs on
   commits c2b16b0 and c929718). The gate now sits at a quarter of VDD on four equal PMOS
   diodes, so the drive carries only \|VTp\| (the supply-slope analysis of design/supply.py).
   A first cut of that divider had all four wells on VDD: the lower diodes then carried body
   effect and took more than their quarter, so GA sat near 0.37 V rather than 0.30 V and the
   rail drive's overdrive fell to 0.41 V at ss (0.48 V with a well a diode). ``design/supply.py
   --bias`` on that variant, with today's stack lengths, predicts 27.5 %/V at ss against
   10.9 %/V with wells of their own. Each diode now has a well of its own tied to its source.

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

Core layout
-----------

Unit drain left open by its own track
   The first array wired each column track from the first via it met. For one MP1 unit that
   was the gate pad, 0.6 um above the unit's drain strap, so LVS found one PMOS more on PB than
   the schematic has, with a floating drain. Each track now spans every via on it and its bus.

Implants of narrow PMOS devices too close
   The kit's PCell draws pSD 0.18 um around each device, so holds at 3.2 um pitch left gaps of
   0.1 um, under pSD.b (0.31 um). One pSD rectangle now covers each row of PMOS devices outside
   the array.

Gate pads over the mirror's drain straps
   On the 0.35 um mirror devices the gate contacts first sat 0.14 um beyond the channel, which
   put the M1 pads 0.16 um from the drain straps beside them (M1.b) and their vias 0.2 um from
   the straps' vias (V1.b). Every gate tab that has a strap or a long pad beside it now reaches
   0.25 um past the source and drain metal.

Small metal on narrow devices
   Via1 landings of 0.32 by 0.26 um on the 0.16 um source and drain strips were under M1.d
   (0.09 um2), and a column track whose only via sat next to its bus was under M2.d
   (0.144 um2). The landings are 0.36 um wide and every M2 wire is at least 0.8 um long.

IOSC moved with the unit geometry
   At 27 C, 1.2 V and code 16 the extracted core gave IOSC 62.5 nA, against 57.2 nA for the
   schematic with the mirror halves and 60.1 nA before the halves. The kit's threshold depends
   on width, so four 2 um units do not carry what one 8 um device does, and halving the
   mirror's width alone lowered IOSC by 4.8%. MP2, MPA and MPX are now written as 2 um units in
   the schematic as well, which brings it within 0.2% of the extracted core at DC.

Mirror halves too narrow for the mismatch budget
   The first mirror halves were 0.35/108, half the width of the single devices before them.
   With 30 samples on the extracted core sigma_untrimmed came to 3.007% against 3% (signoff sim
   of the osc bench at tt). Over 200 operating-point samples of the core IOSC spread 2.95%, and
   the single 0.7/108 devices of the first cut gave 2.77% there, so the 2.41% of 20 samples in
   the first sizing summary was a lucky draw. Halves of 1.4/216 keep the mirror's W/L, cut its
   width sigma to a quarter and its threshold sigma by the square root of eight, and with MNB
   drawn as a fifth half IOSC spreads 2.00% over the same 200 samples. NG now carries 1500 um2 of gate, so core_start settles about 220 us after
   the ramp starts instead of about 100 us. IOSC rose 4%, and the ring's timing capacitors went
   from 8.45 to 8.92 um a side to hold code 16 inside function_tt.

Ring started with three edges
   The first live start kicked one ring node and left the others at their balance point. At ss,
   27 C, 1.26 V the ring then started with three edges that merged over five cycles, and the
   drift bench read 66.2 kHz for 33.5 kHz. Every stage now starts at a rail with one edge at
   OSC, and measure.py refuses a record whose cycles differ by more than 1%.

Operating point failed with the ring held at its rails
   With the larger mirror, gmin and source stepping both failed at ss, 27 C, 1.14 V at code 25,
   ngspice went on from a transient operating point, and the oscillator was still slowing down
   through the record, which measure.py refused. A nodeset on PB alone (VDD - 0.25 V) mended
   that point, but the next sign-off run failed the same way at ss, 0 C, 1.2 V on the extracted
   core, where PB sits at VDD - 0.32 V. Operating points of 300 points (five corners, 0 to 70 C,
   1.14 to 1.26 V, codes 0, 16, 25 and 31) on the extracted and on the schematic core, and of 30
   mismatch samples at five codes, then converged with PB at VDD - 0.3 V and IOSC, VBN and VBP
   set near their live levels as well. A failed source stepping now fails the command benches
   outright.

Time step too small at 100 ns
   The live start let the whole-oscillator runs go from a 50 ns to a 100 ns step ceiling, which
   cut a run at tt from 31 s to 22 s. In the second sign-off run of the extracted core one drift
   point (ff_hot, 45 C, 1.26 V, code 9) then stopped at 109 us on a time step too small at the
   supply node, as the first cut had met at 100 ns and above. A 10 pF decoupling on the rail did
   not help, and 50 ns ran the same deck through. The command benches keep 100 ns and take a
   run that stops again at 50 ns and then 25 ns. The osc and startup decks run once, so they
   keep 50 ns.

Start-up testbench hung on a dead reference
   With the start-up hold capacitor tied to VDD the operating point of core_start landed in the
   zero-current state, so the whole record lay within 10% of it and the search for the last
   point outside the band walked past the start of the record and never ended. The search now
   stops at the first point and prints nothing in that case, and PB is set near its live level
   by a nodeset, so the operating point is the live one.

A start-up fault that held the loop dead stalled the simulator
   A start-up device wired to PB instead of NG holds the loop dead at every corner, but at tt
   and ss the dead core took time steps down to 10 ps and one 1 ms transient ran past ten
   minutes. A fault that only shows as a time-out proves nothing, so the planted start-up fault
   returns the hold capacitor to VDD instead. That core stays dead at tt and ss_cold, and at
   ff_hot its own leakage starts the loop after 320 to 930 us, so only the tt and ss_cold runs
   of core_start catch it.

A fault build failed when another build drew the core at the same time
   In one CI run fault_layout's build stopped with no file /tmp/via_stack_code_pre.py. The
   kit's PCell library writes each preprocessed module to the temporary folder under a fixed
   name, imports it and deletes it. Sign-off builds its two planted faults of the core at the
   same time, each with ``make gds``, so one build can delete the other's file. The devices step now
   runs with its own TMPDIR under build/layout.

Enable and start-up
-------------------

Figures in this section come from exploratory runs of scratch decks on the cells of this
release (not kept), unless an entry names a run.

Full-drive kick on enable
   With the rail settled, the release-1 start-up device (0.15/5) saw its whole drive when EN
   rose. A first limiter of 0.15/40 in series still let IOSC overshoot about threefold, the
   ring ran its first period in 9.8 us against 29.4 us settled at tt, and the shortest pulse
   at OUT was 15% of the period. The kick now comes through two 0.15/150 limiters in series.
   At 0.15/200 the loop still overshot by about 20%, at 0.15/500 it rose from below but took
   550 us to settle within 1% at tt.

A loop-independent sink on the hold node
   The first cut made X itself the ready signal, with a sink that does not depend on the loop,
   an NMOS gated from the rail-gate divider. At 0.15/20 it sank about 4 nA at tt, as much as
   the PB copies that charge X, so X fell back after RDY rose and the ring stopped. Every
   current that does not come from the loop spreads too far over the corners for a sink: the
   weak-inversion ones about 150 to 1, the NMOS gate current 23 to 1 and the NMOS off current
   several thousand to 1. X is re-armed by EN instead, and the NMOS leakage on X is its only
   pull-down while enabled.

The hold node half high at ff_hot
   At ff, 70 C, 1.26 V every NMOS on X leaks about 3 nA with its gate low, so four PB copies
   held X at 0.73 V. The sense inverter sat in its crowbar and the enabled supply current was
   2.1 uA. Eight copies hold X at 1.15 V there.

RDY two stage delays after the bias
   With RDY taken straight from X it rose about two ring stage delays after IOSC reached half
   its live value at tt. The ring's nodes happened to be settled by then, but nothing held
   that. A delay node charged by four PB copies into a 12 by 12 um MIM now releases RDY, 8
   to 19 stage delays after IOSC is back over every corner at 0 and 70 C and 1.14 and 1.26 V
   (enable bench on the schematic).

Standby leakage at ff_hot
   With PB at VDD the trim units still leaked about 15 nA into IOSC at ff, 70 C, 1.26 V. The
   ring's diode lifted VBN to 43 mV on it, every stage conducted, and the ring alone drew 40 nA
   in standby. A clamp on IOSC took the ring to 13 nA, but the clamp then took the units'
   leakage and the off branch switches' 3.2 nA each, 48 nA in all against the 50 nA limit. A
   switch between the trim array and IOSC lets the array's common node rise to VDD, so its
   leakage stops, and the whole macro draws 36 nA in standby there.

Standby transients crawled
   With EN low every current in the macro is picoamps, and at ngspice's default absolute
   current tolerance of 1 pA the operating point failed and a transient advanced at about
   2 s of CPU per simulated microsecond. At 100 pA the same 60 us ran in 3 s, and the standby
   current read 3.464 nA against 3.466 nA. Decks that hold a standby stretch set abstol to
   100 pA.

Enable from a standby operating point ran 1.2% fast
   A deck that took its operating point with EN low, then raised EN, settled at 33.99 kHz at
   tt and stayed there for 2.5 ms, against 33.60 kHz from the live operating point, after a
   supply ramp, and after EN had been low for 1 ms in a transient. The standby operating point
   fails to converge, and the transient operating point that ngspice falls back on left the
   core's loop 0.9 mV off on GB. The core alone, from the same standby point, settled within
   0.001% of its live current, so the state came from the whole circuit's failed solution, not
   from the design. Decks that start in standby ramp the rail with EN low from zero (uic) and
   take no standby operating point.

Plain decks named the start-up's inner nodes on the extracted core
   The osc and dip decks set the start-up's hold and delay nodes high in their .nodeset as
   xdut.xcore.xbias.x and xdut.xcore.xbias.d. The extracted core is flat and keeps those nets
   as xbias_x and xbias_d, and signoff rewrites such a path for a cell placed at the top of a
   deck (xcore.xbias.x in the core's own bench) but not two levels down, so every osc and dip
   run on the extracted core stopped on ".nodeset syntax error" in the sign-off run on commit
   b574044; the schematic runs had passed. The operating point needs neither node: with PB,
   IOSC and the ring's bias lines set near their levels it finds X and D at the rail from the
   loop current alone, at every corner at 0 and 70 C and 1.14 and 1.26 V on both netlists, and
   the two decks now leave them out. The Python decks rename them through deck.core_names.

A restart that never came was an error, not a figure
   With EN's re-arm left out (fault_enable), the restart bench at ss_cold after a 1 us pulse
   gave no output edge in the 1.2 ms that the deck runs on, and the measure stopped with "no
   full-swing output edge", so the run gave no value and the fault counted as not caught (same
   sign-off run). A record that runs its whole 1.2 ms with no edge now gives that span, a lower
   bound that fails the 1000 us row; a shorter record, such as a run stopped on a time step too
   small, is still an error. The dip bench reads its restart the same way.

Oscillator and macro layout
---------------------------

The drawn ring ran 5.1% slow
   The first cut of layout/ptk_osc.py, with the schematic's 8.92 um capacitors, put 8.5 to
   9.1 fF of extracted wiring on each of n1 to n6 and 13.7 fF on OSC, and osc_alone at tt gave
   31924 Hz against 33645 Hz on the schematic (signoff sim of osc_alone at tt on the
   extracted cell). The capacitor's side came down to 8.64 um, which gave 33744 Hz, and then to
   8.665 um, which gave 33593 Hz, and the whole oscillator at code 16 reads 33540 Hz against
   33535 Hz with the schematic's wire estimates (signoff sim of osc at tt on both extracted
   leaves). The layout script and the stage's SPICE file carry the side together.

The macro's first assembly failed DRC twice
   Via3 under the VDD straps sat 0.045 um inside the strap's end at the ring (V3.c1), because
   the strap stopped at the ring's centre line; the straps now run across the ring's whole
   width. RDY's via stack started with a Metal2 pad on its label, 0.185 um from the next Metal2
   drop (M2.b); its stack now starts on the Metal3 track that the drop ends on (signoff run of
   signoff/padtick_macro.toml, drc, on the working tree before commit 02bd55d).

Crossings
---------

Start-up stopped at its first time point at ff, 70 C, 1.14 V
   With the larger mirror, core_start stopped there on the schematic with a time step too small
   at the first time point, trouble with node vdd (``make crossings`` on commit 8b59afc). A print
   step of 0.1 us in place of 1 us lets ngspice take a smaller first step, and the same point
   then starts at 224 us. The point is the ff_hot corner at its low supply, so bias_start and
   the core's own row already run it on the extracted core at every sign-off.

Trim-search logic and its flow
------------------------------

Two combinational multipliers stalled synthesis
   The first draft weighed the two neighbours by cross-multiplying each count's distance from
   2048 with the other count. Yosys's ABC pass ran for over twelve minutes on it without an
   answer. The two errors compare as 1024 (lower + upper) against lower times upper, which
   needs one product, and synthesis then took under a second.

The single multiplier still made the block five times too large
   The 14 by 14 product came out at 2263 placed cells and 24819 um2 of cells in the stock
   flow, with the flow bench at 9.5 minutes of wall time. The comparison is now
   (lower - 1024) (upper - 1024) > 2^20, where the upper excess fits in ten bits, and the
   product is built by shift and add over ten reference cycles after the last window. Yosys's
   generic count fell from 1454 to 396 cells.

ABC hung with TERM unset
   In the flow run with an empty environment, synthesis hung until its time-out. With TERM
   unset and a long TMPDIR, Yosys's ABC waits on its terminal, so flow/run.sh runs make with
   TERM=xterm, and SYNTH_ARGS = -noabc leaves the gate mapping to the flow's own step.

A one-count tie band failed a correct search
   The bench first counted a code as found when its error lay within one count (1/2048) of the
   model's best code. On the model's table, seed 5 of the bench found code 9 at ff, 0 C, 1.2 V
   against the best code 8 (1.4691% against 1.4169%, 1.07 counts apart). The choice between
   two codes rests on two 64-cycle windows, each uncertain by one count, so the band is two
   counts, and every such case is printed as a tie with its figures.

The clock tree's root drove sixteen leaf buffers
   With the serial comparison the block has 74 registers, and at 100 um between clock buffers
   the H-tree's branches were too short to take any buffer. The root buffer drove all sixteen
   leaf buffers against the Liberty fanout limit of eight, and the flow bench counted one
   violation. At 50 um the tree has a buffer at each branch point (21 buffers, three deep) and
   the routed block has no violation.

Trim search on transistors
--------------------------

Figures in this section come from runs of padtick/cosim.py with an 8-cycle window at tt, 27 C,
1.2 V on the extracted leaves, on the working tree of commit 48494b1.

Time reversal at every new code
   With d_cosim's default output delay of 1 ns, the shim printed "Error: time reversal in
   Icarus Shim VPI" two or three times at each window's end, and the run was refused on it.
   Icarus runs up to the time point that ngspice proposes. When the code changes inside that
   step, d_cosim cuts the step back to the change, but Icarus can't go back, so ngspice then
   solves points up to 50 ns behind the logic's time. The logic's outputs now leave 1 us after
   Icarus sets them, longer than the 100 ns step ceiling, so d_cosim always sends them from the
   step they fall in and never cuts one back. The trim pins then see each code 1 us late, which
   the search's two settling cycles (61 us) cover.

First window counted code 16 fast
   ngspice's operating point takes d_cosim's outputs at zero, so the oscillator starts at code
   0 and reset puts code 16 on the pins at 1 ns. With the start pulse 16 reference cycles after
   that, the first window counted 249 at code 16, while a transient at code 16 gives
   33524.8 Hz, or 250.2 counts, and one count of quantisation reaches only 249.2. The bench now
   starts the search after 64 reference cycles (61 us), and the same window counts 250.

Past the specification's range
------------------------------

The figures in this section come from design/leakage.py and from signoff sim runs of single
benches on the schematic cells of the time, unless an entry names another run.

Ready node beaten by its reset's off current
   Release 2's reset on D was one 0.3/0.5 NMOS. At ff, 1.26 V its off current matched the four
   PB units that charge D: 7.2 nA against 7.2 nA at 85 C, where D rested at 0.90 V and its
   inverter drew 0.36 uA, and 14.7 nA against 13.3 nA at 125 C, where D stayed at 10 mV, RDY
   never rose and OUT never moved. The reset is now a stack of four 0.15/0.5 devices, which leak
   3.5 nA against 13.2 nA at ff, 125 C, and D sits 13 mV under the rail there.

X held under the rail by the gate that reads it
   At ff, 85 to 125 C X sat 150 to 180 mV under the rail. The 0.15/20 NMOS of the X sense
   inverter tunnelled 9 nA out of X through its 3 um2 of gate, and the 0.3/0.5 re-arm device
   leaked 18 nA at 125 C, against 14 to 26 nA from the eight PB units. Stacking the re-arm
   alone left the gate current as the larger part (12 to 18 nA) and X 70 to 100 mV down. MS was then
   off by less than a subthreshold swing, and the sense inverter's PMOS passed 133 nA at 125 C.
   The re-arm became a stack of four 0.15/0.5 devices, and the sense inverter's pull-down became
   a 0.15/4 NMOS on NG, a copy of the mirror, so that X carries no NMOS gate at all. X now sits
   5 mV under the rail at ff, 125 C.

A shorter sense NMOS released RDY too early
   A first fix kept the sense NMOS on X and shortened it to 0.15/10, and with that X sat within
   40 mV of the rail. Its trip moved down, and RDY rose only 5.9 stage delays after IOSC was
   back at sf, 70 C, 1.14 V, against the six of enable_ready, and the range bench's operating
   point at ff, 70 C, 1.2 V, code 9 failed to converge. The sense on NG
   keeps the trip near VDD - |VTp| and gives 7.6 stage delays at that point on the schematic.

Kick switch on a floating chain
   A PMOS in the kick path, gated by RDY and later by D, cut the kick off for good once ready
   and also stopped the limiters' gate current (3 nA at tt, 9 nA at ff, 85 C). With the whole limiter chain
   between two off devices, the restart bench's operating point failed at ss_cold (source
   stepping, then a time step too small at EN's fall), where release 2's cells converge. The
   switch was left out. With X now at the rail MS leaks 0.016 nA into NG at ff, 125 C.

IOSC doubles from 85 to 125 C
   At 125 C IOSC at code 16 is 2.2 times its 27 C value at tt and ff (146 and 157 nA at 1.26 V).
   About three quarters of the rise is junction current from the 64 drains of the pair's wide
   side into NG: 14.3 nA at ff, 125 C against 37.7 nA through the mirror's diode. The mirror
   copies it into PB, which raises the pair's current ratio, and the derived gate's feedback
   adds to it. The trim base units' drains add 6 to 7 nA straight into IOSC. Three attempts on
   the core at tt, 1.2 V, none kept:

   - a PMOS cascode of four units, gate on NG, under the wide side, so that its drains sit
     near 0.7 V: IOSC +96% at 125 C against +113%, because the junction current falls little
     with reverse bias above 0.5 V;
   - an NMOS junction of 64 um at NG, both ends on NG and gate on VSS, to take the same current
     out: no change (+113.4%), since an n+ junction reverse biased by 0.25 V leaks almost
     nothing;
   - an off NMOS of 1/0.5 from NG to VSS: -3.1% at 85 C but +76% at 125 C, because channel
     leakage rises more slowly than the junction's, and the ff operating point then failed.

   The error at 125 C after the 27 C trim stays at 90 to 103% (drift_125, in signoff/pending).

Long resets tunnelled into standby
   The first stacked re-arm and reset were two 0.15/4 and two 0.15/10 devices. Both are on
   while EN is low, and their 4.2 um2 of gate tunnelled into VSS: standby_tt read 6.55 nA
   against 5 nA, and 73 nA at ff_hot, 70 C, 1.26 V against 50 nA (CI run on commit fcc6881),
   against 2.77 and 39.3 nA in release 2. Stacks of four 0.15/0.5 devices leak about as little
   when off, on the 0.3 um2 of gate that each single device had. The X sense's sink on NG also
   drew 11 nA from XB's pull-up at ff_hot while disabled, because NG still sits above VSS
   then; an NMOS on EN now cuts it.

Stacked resets stopped runs on a time step too small
   The stacks' inner nodes sit between off devices in one mode or the other. In the standby
   bench, whose rail ramps from zero in 10 us with EN low, three of the 20 runs on the extracted
   core stopped on a time step too small near a third of the rail (ss_cold and sf at 0 C, CI run
   on commit 4968a8f), and five enable runs and three restart runs needed the finer step
   ceilings of their retries. The standby ramp is now written as points every 0.5 us, whose
   breakpoints keep the steps short through it; all 21 runs then pass. A maximum step of 1 us
   over the whole run passed too, at six times the run time.

Ready delay shortened by the reset stacks
   With the stack of four the ready reset lets go of D earlier on XB's fall than the long pair
   did, so RDY rises 8.7 stage delays after IOSC is back at sf, 70 C, 1.14 V (enable_ready, CI
   run on commit 77267f2), against 11.1 with the long pair (CI run on commit fcc6881) and 11.4 in
   release 2, and against enable_ready's six.

The deep dip does not stop the loop
   A dip to 0.3 V for 2 ms leaves IOSC 147 mV below its live level at ss_cold and 95 mV at
   ff_hot (CI run on commit 77267f2), short of the 150 mV (about two decades of current) that
   the dip bench counts as a stopped loop, so dip_deep_ready reads 0 us with no stopped loop to
   judge. The start-up still re-arms: RDY falls as the rail returns and rises again before the
   first edge, which comes 121 us (ff_hot) and 217 us (ss_cold) after the return, and the
   shortest pulse over the next 20 cycles is 48% of the period. RDY rises 3 (ss_cold) and 19
   (ff_hot) stage delays before IOSC is back within 20 mV, because the loop climbs back slowly
   from the dip.
