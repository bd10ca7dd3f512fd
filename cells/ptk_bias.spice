* Temperature-compensated bias: PMOS beta multiplier with a two-segment triode stack

.subckt ptk_bias VDD VSS EN PB RDY ENB

* pair, 1 : 4, weak inversion
* MP1 is sixteen trim units, so the trim array copies PB at the unit ratio.
xmp1_1 PB PB VDD VDD sg13_lv_pmos w=2u l=10u
xmp1_2 PB PB VDD VDD sg13_lv_pmos w=2u l=10u
xmp1_3 PB PB VDD VDD sg13_lv_pmos w=2u l=10u
xmp1_4 PB PB VDD VDD sg13_lv_pmos w=2u l=10u
xmp1_5 PB PB VDD VDD sg13_lv_pmos w=2u l=10u
xmp1_6 PB PB VDD VDD sg13_lv_pmos w=2u l=10u
xmp1_7 PB PB VDD VDD sg13_lv_pmos w=2u l=10u
xmp1_8 PB PB VDD VDD sg13_lv_pmos w=2u l=10u
xmp1_9 PB PB VDD VDD sg13_lv_pmos w=2u l=10u
xmp1_10 PB PB VDD VDD sg13_lv_pmos w=2u l=10u
xmp1_11 PB PB VDD VDD sg13_lv_pmos w=2u l=10u
xmp1_12 PB PB VDD VDD sg13_lv_pmos w=2u l=10u
xmp1_13 PB PB VDD VDD sg13_lv_pmos w=2u l=10u
xmp1_14 PB PB VDD VDD sg13_lv_pmos w=2u l=10u
xmp1_15 PB PB VDD VDD sg13_lv_pmos w=2u l=10u
xmp1_16 PB PB VDD VDD sg13_lv_pmos w=2u l=10u

* MP2 is 64 units, as drawn in the common-centroid array. Its n-well is on VDD, so the stack
* sees Vt ln(K). The kit's threshold depends on width, so 8 um devices ran IOSC 10% below the
* drawn units.
xmp2_1 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_2 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_3 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_4 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_5 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_6 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_7 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_8 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_9 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_10 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_11 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_12 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_13 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_14 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_15 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_16 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_17 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_18 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_19 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_20 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_21 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_22 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_23 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_24 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_25 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_26 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_27 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_28 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_29 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_30 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_31 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_32 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_33 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_34 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_35 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_36 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_37 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_38 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_39 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_40 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_41 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_42 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_43 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_44 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_45 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_46 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_47 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_48 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_49 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_50 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_51 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_52 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_53 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_54 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_55 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_56 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_57 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_58 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_59 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_60 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_61 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_62 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_63 NG PB S VDD sg13_lv_pmos w=2u l=10u
xmp2_64 NG PB S VDD sg13_lv_pmos w=2u l=10u

* stack, rail segment next to VDD
* GA is a quarter of VDD from the divider below, so the drive VDD - GA - |VTp| carries only the
* PMOS threshold. With GA one NMOS diode above VSS both thresholds added, the drive fell to 0.35 V
* at ss and the supply slope reached 60 %/V there (the supply-slope analysis of design/supply.py).
* Three devices in series average the width sigma. The rail and derived lengths set the supply
* slope and, with the derived gate's diode, IOSC at code 16.
* With the gate at VSS the segment leaks too much gate current at ff_hot.
xmsa1 msa_1 GA VDD VDD sg13_lv_pmos w=0.15u l=2.05u
xmsa2 msa_2 GA msa_1 VDD sg13_lv_pmos w=0.15u l=2.05u
xmsa3 SM GA msa_2 VDD sg13_lv_pmos w=0.15u l=2.05u

* stack, derived segment
* GB hangs a long PMOS diode below VDD, so this drive has no supply slope but follows the loop
* current. The diode's length and the segments' length ratio set the temperature slope.
* Both segments stay at minimum width for low gate current. They are split in three and four
* devices to average the width sigma. As single devices they doubled the stack's share of the
* IOSC spread in design/bias_checks.py.
* Sixteen 0.47 um devices gave millivolt nodes with femtofarads on them, and the whole
* oscillator then crawled or stopped on a time step.
xmsb1 msb_1 GB SM VDD sg13_lv_pmos w=0.15u l=2.51u
xmsb2 msb_2 GB msb_1 VDD sg13_lv_pmos w=0.15u l=2.51u
xmsb3 msb_3 GB msb_2 VDD sg13_lv_pmos w=0.15u l=2.51u
xmsb4 S GB msb_3 VDD sg13_lv_pmos w=0.15u l=2.51u

* NMOS mirror
* Long devices, so NG sits at 0.24 V (0.21 V at ff_hot), well above the 0.1 V that keeps
* the weak-inversion diode saturated. Each side is two parallel halves of 1.4/216, drawn ABBA
* about MNB. Halves of 0.35/108 carried the kit's width sigma and gave 2.95% IOSC spread over
* 200 samples, against 2.0% with these halves in release 1's loop. The 1500 um2 of gate on NG is the loop's slow pole and puts
* IOSC within 10% 176 to 449 us after the ramp starts (bias_start, every corner, sign-off run
* on commit eca56b1). The
* testbenches that measure frequency start from the operating point, so only start-up pays.
xmn2a NG NG VSS VSS sg13_lv_nmos w=1.4u l=216u
xmn2b NG NG VSS VSS sg13_lv_nmos w=1.4u l=216u
xmn1a PB NG VSS VSS sg13_lv_nmos w=1.4u l=216u
xmn1b PB NG VSS VSS sg13_lv_nmos w=1.4u l=216u

* rail segment gate, a quarter of VDD
* Four equal PMOS diodes in weak inversion, each in its own well tied to its source, share VDD
* equally at any process and temperature. Their current runs free, 0.15 nA at ss_cold to 23 nA
* at ff_hot, and at W/L 1/13 it stays 30 times the rail segment's gate current at ss_cold
* (design/bias_checks.py).
* Longer devices let that gate current lift GA at ss. Wells on VDD gave the lower diodes body
* effect: GA rose to 0.37 V, the rail drive lost 70 mV at ss, and the predicted supply slope
* there rose from 10.9 to 27.5 %/V (design/supply.py --bias on that variant).
xdv1 dv1 dv1 VDD VDD sg13_lv_pmos w=1u l=13u
xdv2 dv2 dv2 dv1 dv1 sg13_lv_pmos w=1u l=13u
xdv3 GA GA dv2 dv2 sg13_lv_pmos w=1u l=13u
xdv4 dvb dvb GA GA sg13_lv_pmos w=1u l=13u
* The divider's 23 nA at ff_hot would take half the standby budget, so EN cuts it. GA floats up
* while disabled and is back at a quarter of VDD within 10 us of EN at tt.
xdvs dvb EN VSS VSS sg13_lv_nmos w=0.3u l=0.5u

* derived segment gate, half the loop current
* MNB is one mirror half, so it matches the mirror in the layout. MDB is kept narrow because its
* gate area was the second slow pole of the loop.
xmnb GB NG VSS VSS sg13_lv_nmos w=1.4u l=216u
xmdb GB GB VDD VDD sg13_lv_pmos w=0.2u l=230u

* start-up
* X is held low through the supply ramp by XCX, and by XXR while EN is low, so the kick runs
* into NG until the loop is alive and MPX pulls X up through MPXG. The kick comes through two
* 0.15/150 limiters, about the loop current at full drive. With 0.15/5 alone it was a few
* hundred nA, IOSC overshot threefold on enable and the first pulses were 15% of the period.
* At 0.15/50 the overshoot was still threefold, at 0.15/300 the loop rises from below and
* settles within 1% about 300 us after EN, at 0.15/500 it takes 550 us. The limiters' gates
* are on VSS, not on X, so their 45 um2 of gate does not couple X up with the ramp. That gate
* is inverted while enabled and passes about 3 nA at tt (design/bias_checks.py).
xmss ms_s ENB VDD VDD sg13_lv_pmos w=0.3u l=0.5u
xmsl_1 ms_m VSS ms_s VDD sg13_lv_pmos w=0.15u l=150u
xmsl_2 ms_l VSS ms_m VDD sg13_lv_pmos w=0.15u l=150u
xms NG X ms_l VDD sg13_lv_pmos w=0.15u l=5u
* X is pulled up only through MPXG, whose gate is the derived segment's gate GB. GB sits at VDD
* until the mirror carries current, so the PB copies cannot release the kick while PB still
* trails the ramp. Released by PB alone, the kick stopped before GB came down at tt, 0 C,
* 1.26 V, IOSC fell back to 2 nA, and core_start read 1046 us.
* Eight units, because at ff_hot the NMOS on X leak about 3 nA each and four units left X at
* 0.73 V, half on the sense inverter, which then drew 2 uA.
xmpx_1 XP PB VDD VDD sg13_lv_pmos w=2u l=10u
xmpx_2 XP PB VDD VDD sg13_lv_pmos w=2u l=10u
xmpx_3 XP PB VDD VDD sg13_lv_pmos w=2u l=10u
xmpx_4 XP PB VDD VDD sg13_lv_pmos w=2u l=10u
xmpx_5 XP PB VDD VDD sg13_lv_pmos w=2u l=10u
xmpx_6 XP PB VDD VDD sg13_lv_pmos w=2u l=10u
xmpx_7 XP PB VDD VDD sg13_lv_pmos w=2u l=10u
xmpx_8 XP PB VDD VDD sg13_lv_pmos w=2u l=10u
xmpxg X GB XP VDD sg13_lv_pmos w=0.3u l=0.5u
xcx X VSS cap_cmim w=10u l=10u

* re-arm
* Four minimum devices in series. A single 0.3/0.5 NMOS here leaked 18 nA at ff, 125 C against
* the 26 nA that the eight PB units feed X, and X sat 180 mV under the rail with MS barely off.
* The stack leaks 3.4 nA there (design/leakage.py) on the same 0.3 um2 of gate. Two 0.15/4 in
* series leaked about as little but, on while EN is low, their 1.2 um2 of gate tunnelled about
* 7 nA into standby at ff_hot. The stack still empties X's 100 fF within the restart bench's 1 us.
xxr_1 X ENB xr1 VSS sg13_lv_nmos w=0.15u l=0.5u
xxr_2 xr1 ENB xr2 VSS sg13_lv_nmos w=0.15u l=0.5u
xxr_3 xr2 ENB xr3 VSS sg13_lv_nmos w=0.15u l=0.5u
xxr_4 xr3 ENB VSS VSS sg13_lv_nmos w=0.15u l=0.5u

* power-down
* Pulling PB to VDD stops every PB copy and the loop. NG then falls through its own diodes, so
* it needs no switch, whose leakage at ff_hot would have come off the mirror's diode current.
xeni_p ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.5u
xeni_n ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.5u
xpbo PB EN VDD VDD sg13_lv_pmos w=0.3u l=1u

* kick released
* XB is pulled down by a copy of the mirror, not by an NMOS on X, so it trips near
* VDD - |VTp|, where MS is off, and X carries no NMOS gate. The 0.15/20 NMOS that read X before
* tunnelled 12 to 18 nA out of X at ff, 85 to 125 C, against 14 to 26 nA of drive. The sink is
* off while the loop is, so XB rises on any X below the trip after a dip. EN cuts it while
* disabled, because NG then still sits above VSS, and the sink drew 11 nA from XB's pull-up at
* ff_hot, 70 C, 1.26 V.
xxi_p XB X VDD VDD sg13_lv_pmos w=2u l=0.5u
xxi_n XB NG xs VSS sg13_lv_nmos w=0.15u l=4u
xxi_e xs EN VSS VSS sg13_lv_nmos w=0.15u l=0.5u

* ready delay
* Four PB units charge D into 216 fF, so RDY rises 8.7 to 18.8 ring stage delays after IOSC is
* back (enable bench on the extracted core, every corner at 0 and 70 C and 1.14 and 1.26 V, CI
* run on commit 77267f2). Both delays go as C / I, so the ratio moves only about two to one
* over the corners. D restarts from VSS whenever X falls.
xmpd_1 D PB VDD VDD sg13_lv_pmos w=2u l=10u
xmpd_2 D PB VDD VDD sg13_lv_pmos w=2u l=10u
xmpd_3 D PB VDD VDD sg13_lv_pmos w=2u l=10u
xmpd_4 D PB VDD VDD sg13_lv_pmos w=2u l=10u
xcd D VSS cap_cmim w=12u l=12u
* The reset is a stack of four for the same reason as the re-arm. As one 0.3/0.5 device its off
* current matched the four units at ff: D rested at 0.9 V at 85 C, so its inverter drew 0.36 uA,
* and near VSS at 125 C, so RDY never rose. The stack leaks 3.5 nA against the units' 13 nA at
* ff, 125 C, and D stays within 13 mV of the rail. Two 0.15/10 leaked 2.0 nA, but their 3 um2 of
* gate, on while EN is low, tunnelled about 18 nA into standby at ff_hot.
xdr_1 D XB dr1 VSS sg13_lv_nmos w=0.15u l=0.5u
xdr_2 dr1 XB dr2 VSS sg13_lv_nmos w=0.15u l=0.5u
xdr_3 dr2 XB dr3 VSS sg13_lv_nmos w=0.15u l=0.5u
xdr_4 dr3 XB VSS VSS sg13_lv_nmos w=0.15u l=0.5u
xdi_p DB D VDD VDD sg13_lv_pmos w=0.3u l=0.5u
xdi_n DB D VSS VSS sg13_lv_nmos w=0.15u l=0.5u

* RDY = EN and D
* ENB acts straight on RDY, so OUT is gated as soon as EN falls.
xrp1 rdy_p ENB VDD VDD sg13_lv_pmos w=0.3u l=0.5u
xrp2 RDY DB rdy_p VDD sg13_lv_pmos w=0.3u l=0.5u
xrn1 RDY ENB VSS VSS sg13_lv_nmos w=0.15u l=0.5u
xrn2 RDY DB VSS VSS sg13_lv_nmos w=0.15u l=0.5u

.ends ptk_bias
