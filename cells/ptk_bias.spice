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
xmsa1 msa_1 GA VDD VDD sg13_lv_pmos w=0.15u l=1.2u
xmsa2 msa_2 GA msa_1 VDD sg13_lv_pmos w=0.15u l=1.2u
xmsa3 msa_3 GA msa_2 VDD sg13_lv_pmos w=0.15u l=1.2u
xmsa4 SM GA msa_3 VDD sg13_lv_pmos w=0.15u l=1.2u

* stack, derived segment
* GB hangs a long PMOS diode below VDD, so this drive has no supply slope. The diode carries
* half the loop current at high density, so the drive follows the loop current. That feedback,
* set by the diode's length, and the length ratio of the two segments set the temperature slope.
* Both segments stay at minimum width for low gate current, and split into short devices to
* average the width sigma.
xmsb1 msb_1 GB SM VDD sg13_lv_pmos w=0.15u l=0.47u
xmsb2 msb_2 GB msb_1 VDD sg13_lv_pmos w=0.15u l=0.47u
xmsb3 msb_3 GB msb_2 VDD sg13_lv_pmos w=0.15u l=0.47u
xmsb4 msb_4 GB msb_3 VDD sg13_lv_pmos w=0.15u l=0.47u
xmsb5 msb_5 GB msb_4 VDD sg13_lv_pmos w=0.15u l=0.47u
xmsb6 msb_6 GB msb_5 VDD sg13_lv_pmos w=0.15u l=0.47u
xmsb7 msb_7 GB msb_6 VDD sg13_lv_pmos w=0.15u l=0.47u
xmsb8 msb_8 GB msb_7 VDD sg13_lv_pmos w=0.15u l=0.47u
xmsb9 msb_9 GB msb_8 VDD sg13_lv_pmos w=0.15u l=0.47u
xmsb10 msb_10 GB msb_9 VDD sg13_lv_pmos w=0.15u l=0.47u
xmsb11 msb_11 GB msb_10 VDD sg13_lv_pmos w=0.15u l=0.47u
xmsb12 msb_12 GB msb_11 VDD sg13_lv_pmos w=0.15u l=0.47u
xmsb13 msb_13 GB msb_12 VDD sg13_lv_pmos w=0.15u l=0.47u
xmsb14 msb_14 GB msb_13 VDD sg13_lv_pmos w=0.15u l=0.47u
xmsb15 msb_15 GB msb_14 VDD sg13_lv_pmos w=0.15u l=0.47u
xmsb16 S GB msb_15 VDD sg13_lv_pmos w=0.15u l=0.47u

* NMOS mirror, two strings a side
* Narrow long strings hold NG near 0.3 V. A wide weak-inversion mirror left NG at 0.05 V at
* ff_hot, where the diode side lost current to its low drain voltage.
xmn2a1 NG NG mn2a_1 VSS sg13_lv_nmos w=1u l=77u
xmn2a2 mn2a_1 NG mn2a_2 VSS sg13_lv_nmos w=1u l=77u
xmn2a3 mn2a_2 NG mn2a_3 VSS sg13_lv_nmos w=1u l=77u
xmn2a4 mn2a_3 NG VSS VSS sg13_lv_nmos w=1u l=77u
xmn2b1 NG NG mn2b_1 VSS sg13_lv_nmos w=1u l=77u
xmn2b2 mn2b_1 NG mn2b_2 VSS sg13_lv_nmos w=1u l=77u
xmn2b3 mn2b_2 NG mn2b_3 VSS sg13_lv_nmos w=1u l=77u
xmn2b4 mn2b_3 NG VSS VSS sg13_lv_nmos w=1u l=77u
xmn1a1 PB NG mn1a_1 VSS sg13_lv_nmos w=1u l=77u
xmn1a2 mn1a_1 NG mn1a_2 VSS sg13_lv_nmos w=1u l=77u
xmn1a3 mn1a_2 NG mn1a_3 VSS sg13_lv_nmos w=1u l=77u
xmn1a4 mn1a_3 NG VSS VSS sg13_lv_nmos w=1u l=77u
xmn1b1 PB NG mn1b_1 VSS sg13_lv_nmos w=1u l=77u
xmn1b2 mn1b_1 NG mn1b_2 VSS sg13_lv_nmos w=1u l=77u
xmn1b3 mn1b_2 NG mn1b_3 VSS sg13_lv_nmos w=1u l=77u
xmn1b4 mn1b_3 NG VSS VSS sg13_lv_nmos w=1u l=77u

* rail segment gate, half the loop current
xmpa_1 GA PB VDD VDD sg13_lv_pmos w=8u l=10u
xmpa_2 GA PB VDD VDD sg13_lv_pmos w=8u l=10u
xmda1 GA GA mda_1 VSS sg13_lv_nmos w=0.15u l=62u
xmda2 mda_1 GA VSS VSS sg13_lv_nmos w=0.15u l=62u

* derived segment gate, half the loop current
xmnb1 GB NG mnb_1 VSS sg13_lv_nmos w=1u l=77u
xmnb2 mnb_1 NG mnb_2 VSS sg13_lv_nmos w=1u l=77u
xmnb3 mnb_2 NG mnb_3 VSS sg13_lv_nmos w=1u l=77u
xmnb4 mnb_3 NG VSS VSS sg13_lv_nmos w=1u l=77u
xmdb1 mdb_1 GB VDD VDD sg13_lv_pmos w=0.3u l=77.5u
xmdb2 mdb_2 GB mdb_1 VDD sg13_lv_pmos w=0.3u l=77.5u
xmdb3 mdb_3 GB mdb_2 VDD sg13_lv_pmos w=0.3u l=77.5u
xmdb4 GB GB mdb_3 VDD sg13_lv_pmos w=0.3u l=77.5u

* start-up
* XCX holds X low through the supply ramp, so MS drives current into NG until the loop runs
* and MPX pulls X to VDD. MS then sits at zero VSG. MS is narrow and long to limit the
* overshoot, and XCX is large against the gate overlap of MS.
xms NG X VDD VDD sg13_lv_pmos w=0.15u l=10u
xmpx X PB VDD VDD sg13_lv_pmos w=8u l=10u
xcx X VSS cap_cmim w=10u l=10u

.ends ptk_bias
