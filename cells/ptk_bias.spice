* Temperature-compensated bias: PMOS beta multiplier with a two-segment triode stack

.subckt ptk_bias VDD VSS PB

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

* MP2 is four units wide per instance. Its n-well is on VDD, so the stack sees Vt ln(K).
xmp2_1 NG PB S VDD sg13_lv_pmos w=8u l=10u
xmp2_2 NG PB S VDD sg13_lv_pmos w=8u l=10u
xmp2_3 NG PB S VDD sg13_lv_pmos w=8u l=10u
xmp2_4 NG PB S VDD sg13_lv_pmos w=8u l=10u
xmp2_5 NG PB S VDD sg13_lv_pmos w=8u l=10u
xmp2_6 NG PB S VDD sg13_lv_pmos w=8u l=10u
xmp2_7 NG PB S VDD sg13_lv_pmos w=8u l=10u
xmp2_8 NG PB S VDD sg13_lv_pmos w=8u l=10u
xmp2_9 NG PB S VDD sg13_lv_pmos w=8u l=10u
xmp2_10 NG PB S VDD sg13_lv_pmos w=8u l=10u
xmp2_11 NG PB S VDD sg13_lv_pmos w=8u l=10u
xmp2_12 NG PB S VDD sg13_lv_pmos w=8u l=10u
xmp2_13 NG PB S VDD sg13_lv_pmos w=8u l=10u
xmp2_14 NG PB S VDD sg13_lv_pmos w=8u l=10u
xmp2_15 NG PB S VDD sg13_lv_pmos w=8u l=10u
xmp2_16 NG PB S VDD sg13_lv_pmos w=8u l=10u

* stack, rail segment next to VDD
* GA sits one long NMOS diode above VSS, so this drive follows VDD and sets the supply slope.
* With the gate at VSS the segment leaks too much gate current at ff_hot.
xmsa1 msa GA VDD VDD sg13_lv_pmos w=0.15u l=2.6u
xmsa2 SM GA msa VDD sg13_lv_pmos w=0.15u l=2.6u

* stack, derived segment
* GB hangs a long PMOS diode below VDD, so this drive has no supply slope but follows the loop
* current. The diode's length and the segments' length ratio set the temperature slope.
* Both segments stay at minimum width for low gate current. They are split in two and four
* devices to average the width sigma. As single devices they doubled the stack's share of the
* IOSC spread in design/bias_checks.py.
* Sixteen 0.47 um devices gave millivolt nodes with femtofarads on them, and the whole
* oscillator then crawled or stopped on a time step.
xmsb1 msb_1 GB SM VDD sg13_lv_pmos w=0.15u l=2.49u
xmsb2 msb_2 GB msb_1 VDD sg13_lv_pmos w=0.15u l=2.49u
xmsb3 msb_3 GB msb_2 VDD sg13_lv_pmos w=0.15u l=2.49u
xmsb4 S GB msb_3 VDD sg13_lv_pmos w=0.15u l=2.49u

* NMOS mirror
* Long and narrow, so NG sits near 0.3 V and stays above 0.25 V at ff_hot. The gate area on NG
* sets the loop's slow pole. A mirror of twice this area missed the 200 us settling target
* at ss_cold.
xmn2 NG NG VSS VSS sg13_lv_nmos w=0.7u l=108u
xmn1 PB NG VSS VSS sg13_lv_nmos w=0.7u l=108u

* rail segment gate, half the loop current
xmpa_1 GA PB VDD VDD sg13_lv_pmos w=8u l=10u
xmpa_2 GA PB VDD VDD sg13_lv_pmos w=8u l=10u
xmda GA GA VSS VSS sg13_lv_nmos w=0.15u l=130u

* derived segment gate, half the loop current
* MDB is kept narrow because its gate area was the second slow pole of the loop.
xmnb GB NG VSS VSS sg13_lv_nmos w=0.35u l=108u
xmdb GB GB VDD VDD sg13_lv_pmos w=0.2u l=230u

* start-up
* XCX holds X low through the supply ramp, so MS drives current into NG until the loop runs
* and MPX pulls X to VDD. MS then sits at zero VSG. A short MS fires early in the ramp, so the
* loop overshoots less and settles sooner than with a weak, late kick.
xms NG X VDD VDD sg13_lv_pmos w=0.15u l=5u
xmpx X PB VDD VDD sg13_lv_pmos w=8u l=10u
xcx X VSS cap_cmim w=10u l=10u

.ends ptk_bias
