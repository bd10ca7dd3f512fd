* Trim mirror: 28 base units and five binary branches of one PMOS unit

.subckt ptk_trim VDD VSS PB EN ENB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IOSC

* base, always on
xmb_1 IT PB VDD VDD sg13_lv_pmos w=2u l=10u
xmb_2 IT PB VDD VDD sg13_lv_pmos w=2u l=10u
xmb_3 IT PB VDD VDD sg13_lv_pmos w=2u l=10u
xmb_4 IT PB VDD VDD sg13_lv_pmos w=2u l=10u
xmb_5 IT PB VDD VDD sg13_lv_pmos w=2u l=10u
xmb_6 IT PB VDD VDD sg13_lv_pmos w=2u l=10u
xmb_7 IT PB VDD VDD sg13_lv_pmos w=2u l=10u
xmb_8 IT PB VDD VDD sg13_lv_pmos w=2u l=10u
xmb_9 IT PB VDD VDD sg13_lv_pmos w=2u l=10u
xmb_10 IT PB VDD VDD sg13_lv_pmos w=2u l=10u
xmb_11 IT PB VDD VDD sg13_lv_pmos w=2u l=10u
xmb_12 IT PB VDD VDD sg13_lv_pmos w=2u l=10u
xmb_13 IT PB VDD VDD sg13_lv_pmos w=2u l=10u
xmb_14 IT PB VDD VDD sg13_lv_pmos w=2u l=10u
xmb_15 IT PB VDD VDD sg13_lv_pmos w=2u l=10u
xmb_16 IT PB VDD VDD sg13_lv_pmos w=2u l=10u
xmb_17 IT PB VDD VDD sg13_lv_pmos w=2u l=10u
xmb_18 IT PB VDD VDD sg13_lv_pmos w=2u l=10u
xmb_19 IT PB VDD VDD sg13_lv_pmos w=2u l=10u
xmb_20 IT PB VDD VDD sg13_lv_pmos w=2u l=10u
xmb_21 IT PB VDD VDD sg13_lv_pmos w=2u l=10u
xmb_22 IT PB VDD VDD sg13_lv_pmos w=2u l=10u
xmb_23 IT PB VDD VDD sg13_lv_pmos w=2u l=10u
xmb_24 IT PB VDD VDD sg13_lv_pmos w=2u l=10u
xmb_25 IT PB VDD VDD sg13_lv_pmos w=2u l=10u
xmb_26 IT PB VDD VDD sg13_lv_pmos w=2u l=10u
xmb_27 IT PB VDD VDD sg13_lv_pmos w=2u l=10u
xmb_28 IT PB VDD VDD sg13_lv_pmos w=2u l=10u

* binary branches
* Each branch reaches IOSC through an NMOS switch driven straight from its trim pin. The unit
* gates stay on PB, because a unit gate parked at VDD tunnels into IOSC through its drain
* overlap. A PMOS holds an off branch at VDD, so the branch carries no current and the small
* switch leaks only a few pA; without it the branch node floats and the solver stalls.

* bit 0, 1 unit
xsw0 D0 TRIM0 IT VSS sg13_lv_nmos w=0.15u l=0.5u
xhold0 D0 TRIM0 VDD VDD sg13_lv_pmos w=0.15u l=2u
xmu0_1 D0 PB VDD VDD sg13_lv_pmos w=2u l=10u

* bit 1, 2 units
xsw1 D1 TRIM1 IT VSS sg13_lv_nmos w=0.15u l=0.5u
xhold1 D1 TRIM1 VDD VDD sg13_lv_pmos w=0.15u l=2u
xmu1_1 D1 PB VDD VDD sg13_lv_pmos w=2u l=10u
xmu1_2 D1 PB VDD VDD sg13_lv_pmos w=2u l=10u

* bit 2, 4 units
xsw2 D2 TRIM2 IT VSS sg13_lv_nmos w=0.15u l=0.5u
xhold2 D2 TRIM2 VDD VDD sg13_lv_pmos w=0.15u l=2u
xmu2_1 D2 PB VDD VDD sg13_lv_pmos w=2u l=10u
xmu2_2 D2 PB VDD VDD sg13_lv_pmos w=2u l=10u
xmu2_3 D2 PB VDD VDD sg13_lv_pmos w=2u l=10u
xmu2_4 D2 PB VDD VDD sg13_lv_pmos w=2u l=10u

* bit 3, 8 units
xsw3 D3 TRIM3 IT VSS sg13_lv_nmos w=0.15u l=0.5u
xhold3 D3 TRIM3 VDD VDD sg13_lv_pmos w=0.15u l=2u
xmu3_1 D3 PB VDD VDD sg13_lv_pmos w=2u l=10u
xmu3_2 D3 PB VDD VDD sg13_lv_pmos w=2u l=10u
xmu3_3 D3 PB VDD VDD sg13_lv_pmos w=2u l=10u
xmu3_4 D3 PB VDD VDD sg13_lv_pmos w=2u l=10u
xmu3_5 D3 PB VDD VDD sg13_lv_pmos w=2u l=10u
xmu3_6 D3 PB VDD VDD sg13_lv_pmos w=2u l=10u
xmu3_7 D3 PB VDD VDD sg13_lv_pmos w=2u l=10u
xmu3_8 D3 PB VDD VDD sg13_lv_pmos w=2u l=10u

* bit 4, 16 units
xsw4 D4 TRIM4 IT VSS sg13_lv_nmos w=0.15u l=0.5u
xhold4 D4 TRIM4 VDD VDD sg13_lv_pmos w=0.15u l=2u
xmu4_1 D4 PB VDD VDD sg13_lv_pmos w=2u l=10u
xmu4_2 D4 PB VDD VDD sg13_lv_pmos w=2u l=10u
xmu4_3 D4 PB VDD VDD sg13_lv_pmos w=2u l=10u
xmu4_4 D4 PB VDD VDD sg13_lv_pmos w=2u l=10u
xmu4_5 D4 PB VDD VDD sg13_lv_pmos w=2u l=10u
xmu4_6 D4 PB VDD VDD sg13_lv_pmos w=2u l=10u
xmu4_7 D4 PB VDD VDD sg13_lv_pmos w=2u l=10u
xmu4_8 D4 PB VDD VDD sg13_lv_pmos w=2u l=10u
xmu4_9 D4 PB VDD VDD sg13_lv_pmos w=2u l=10u
xmu4_10 D4 PB VDD VDD sg13_lv_pmos w=2u l=10u
xmu4_11 D4 PB VDD VDD sg13_lv_pmos w=2u l=10u
xmu4_12 D4 PB VDD VDD sg13_lv_pmos w=2u l=10u
xmu4_13 D4 PB VDD VDD sg13_lv_pmos w=2u l=10u
xmu4_14 D4 PB VDD VDD sg13_lv_pmos w=2u l=10u
xmu4_15 D4 PB VDD VDD sg13_lv_pmos w=2u l=10u
xmu4_16 D4 PB VDD VDD sg13_lv_pmos w=2u l=10u

* output switch and clamp
* While disabled the off trim units and the branch switches leaked 15 nA at ff_hot into a
* clamped IOSC. With XOUT open their leakage has to pass one more off device, and the macro's
* standby current there fell from 48 to 36 nA (scratch runs on the schematic; 39.4 nA at ff_hot,
* 70 C, 1.26 V on the extracted core in the sign-off run on commit eca56b1). XOFF holds the
* ring's diode at VSS, so VBN and VBP leave every stage off. It is two devices in series,
* because one took 1.8 nA off IOSC at ff_hot while enabled, two take 0.85 nA (scratch runs).
xout IOSC EN IT VSS sg13_lv_nmos w=1u l=0.5u
xoff_1 IOSC ENB off VSS sg13_lv_nmos w=0.3u l=1u
xoff_2 off ENB VSS VSS sg13_lv_nmos w=0.3u l=1u

.ends ptk_trim
