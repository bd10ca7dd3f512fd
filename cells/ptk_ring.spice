* ptk_ring: seven-stage current-starved ring with its reference diodes

* One starved stage. The pull-down is starved at IOSC and the pull-up at IOSC / 2, so the stage
* switches where its NMOS switch carries IOSC / 2 and the rising edge is the slow one. We chose
* the 2 : 1 ratio from the candidate table of design/delay.py. Against equal starving it takes 19%
* less stage current and trims both slopes at fixed current (-0.06 %/K and -95 %/V against -0.08
* %/K and -105 %/V) without changing their signs, so the bias current still has to rise with
* temperature and supply as planned. Ratios 3 and 4 cut the supply slope further (-67 and -61 %/V)
* but turn the temperature slope positive (+0.07 and +0.11 %/K), which asks the bias current to
* fall about as fast as an all-rail stack makes it.
.subckt ptk_ring_stage VDD VSS IN OUT VBN VBP

* starving pair, one matched unit each
* NMOS units are 2/10 so that the diode sits near 0.2 V and its three-high stack stays saturated
* at ff and 70 C. With 8/10 units it sat at 0.13 V and the copy ran 27% high at ff_hot. Units stay
* at L = 10 um because at 20 um transients stopped much more often with 'timestep too small' at
* IOSC (only with the kit's gate current on).
xps pu VBP VDD VDD sg13_lv_pmos w=2u l=10u
xns nd VBN VSS VSS sg13_lv_nmos w=2u l=10u

* switches
xpw OUT IN pu VDD sg13_lv_pmos w=1u l=0.5u
xnw OUT IN nd VSS sg13_lv_nmos w=1u l=1u

* timing capacitor, 120 fF, top plate on the stage output
* Sized so that code 16 runs about 3.3% above 32.768 kHz at tt, which leaves code 31 room to
* reach 9% above it at ss with wcs MIM and keeps code 16 inside function_tt.
xc OUT VSS cap_cmim w=8.92u l=8.92u
.ends ptk_ring_stage


.subckt ptk_ring VDD VSS IOSC RDY OSC VBN VBP

* NMOS diode, 3 x 3 units (one unit's W/L)
xnd0a IOSC IOSC nd0a VSS sg13_lv_nmos w=2u l=10u
xnd0b nd0a IOSC nd0b VSS sg13_lv_nmos w=2u l=10u
xnd0c nd0b IOSC VSS VSS sg13_lv_nmos w=2u l=10u
xnd1a IOSC IOSC nd1a VSS sg13_lv_nmos w=2u l=10u
xnd1b nd1a IOSC nd1b VSS sg13_lv_nmos w=2u l=10u
xnd1c nd1b IOSC VSS VSS sg13_lv_nmos w=2u l=10u
xnd2a IOSC IOSC nd2a VSS sg13_lv_nmos w=2u l=10u
xnd2b nd2a IOSC nd2b VSS sg13_lv_nmos w=2u l=10u
xnd2c nd2b IOSC VSS VSS sg13_lv_nmos w=2u l=10u

* The diode net and VBN are one node in layout. A short poly resistor keeps the two ports
* apart in the netlist, and it carries only gate current.
xrb IOSC VBN VSS rppd w=0.5u l=2u

* NMOS copy, 4 in series x 2 in parallel, so it carries IOSC / 2
xnc0a VBP VBN nc0a VSS sg13_lv_nmos w=2u l=10u
xnc0b nc0a VBN nc0b VSS sg13_lv_nmos w=2u l=10u
xnc0c nc0b VBN nc0c VSS sg13_lv_nmos w=2u l=10u
xnc0d nc0c VBN VSS VSS sg13_lv_nmos w=2u l=10u
xnc1a VBP VBN nc1a VSS sg13_lv_nmos w=2u l=10u
xnc1b nc1a VBN nc1b VSS sg13_lv_nmos w=2u l=10u
xnc1c nc1b VBN nc1c VSS sg13_lv_nmos w=2u l=10u
xnc1d nc1c VBN VSS VSS sg13_lv_nmos w=2u l=10u

* PMOS diode, 3 x 3 units
xpd0a VBP VBP pd0a VDD sg13_lv_pmos w=2u l=10u
xpd0b pd0a VBP pd0b VDD sg13_lv_pmos w=2u l=10u
xpd0c pd0b VBP VDD VDD sg13_lv_pmos w=2u l=10u
xpd1a VBP VBP pd1a VDD sg13_lv_pmos w=2u l=10u
xpd1b pd1a VBP pd1b VDD sg13_lv_pmos w=2u l=10u
xpd1c pd1b VBP VDD VDD sg13_lv_pmos w=2u l=10u
xpd2a VBP VBP pd2a VDD sg13_lv_pmos w=2u l=10u
xpd2b pd2a VBP pd2b VDD sg13_lv_pmos w=2u l=10u
xpd2c pd2b VBP VDD VDD sg13_lv_pmos w=2u l=10u

* stages
* Seven stages. The slopes do not depend on N, seven average the stage mismatch over 14 starving
* devices and leave a ring node at 45% duty (43% with five), and nine cost ten devices more.
xs1 VDD VSS OSC n1 VBN VBP ptk_ring_stage
xs2 VDD VSS n1 n2 VBN VBP ptk_ring_stage
xs3 VDD VSS n2 n3 VBN VBP ptk_ring_stage
xs4 VDD VSS n3 n4 VBN VBP ptk_ring_stage
xs5 VDD VSS n4 n5 VBN VBP ptk_ring_stage
xs6 VDD VSS n5 n6 VBN VBP ptk_ring_stage
xs7 VDD VSS n6 OSC VBN VBP ptk_ring_stage

* hold
* OSC is held high while RDY is low, so n1 to n6 settle to alternate rails and the ring starts
* with one edge, a falling one at OSC, which gives OUT a rising edge. Held high, OSC keeps the
* buffer's first node low, so OUT does not move when RDY rises. The PMOS beats the last stage's
* starved pull-down at any code, and leaks a few pA into OSC when off.
xhold OSC RDY VDD VDD sg13_lv_pmos w=0.15u l=1u
.ends ptk_ring
