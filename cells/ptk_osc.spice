* ptk_osc: seven-stage current-starved ring with its reference diodes, and its buffer, one drawn
* cell (layout/ptk_osc.py)

.include ptk_ring_stage.spice
.include ptk_buf.spice

* The ring's stage nodes n1 to n6, OSC and VBP are nets of this cell's own level, so the benches
* set them by one name on the schematic and on the flat extracted cell.
.subckt ptk_osc VDD VSS IOSC RDY OUT

* NMOS diode, 3 x 3 units (one unit's W/L)
* IOSC is the diode's gate and the starving NMOS gates (VBN of the stage and buffer) in one net.
xnd0a IOSC IOSC nd0a VSS sg13_lv_nmos w=2u l=10u
xnd0b nd0a IOSC nd0b VSS sg13_lv_nmos w=2u l=10u
xnd0c nd0b IOSC VSS VSS sg13_lv_nmos w=2u l=10u
xnd1a IOSC IOSC nd1a VSS sg13_lv_nmos w=2u l=10u
xnd1b nd1a IOSC nd1b VSS sg13_lv_nmos w=2u l=10u
xnd1c nd1b IOSC VSS VSS sg13_lv_nmos w=2u l=10u
xnd2a IOSC IOSC nd2a VSS sg13_lv_nmos w=2u l=10u
xnd2b nd2a IOSC nd2b VSS sg13_lv_nmos w=2u l=10u
xnd2c nd2b IOSC VSS VSS sg13_lv_nmos w=2u l=10u

* NMOS copy, 4 in series x 2 in parallel, so it carries IOSC / 2
xnc0a VBP IOSC nc0a VSS sg13_lv_nmos w=2u l=10u
xnc0b nc0a IOSC nc0b VSS sg13_lv_nmos w=2u l=10u
xnc0c nc0b IOSC nc0c VSS sg13_lv_nmos w=2u l=10u
xnc0d nc0c IOSC VSS VSS sg13_lv_nmos w=2u l=10u
xnc1a VBP IOSC nc1a VSS sg13_lv_nmos w=2u l=10u
xnc1b nc1a IOSC nc1b VSS sg13_lv_nmos w=2u l=10u
xnc1c nc1b IOSC nc1c VSS sg13_lv_nmos w=2u l=10u
xnc1d nc1c IOSC VSS VSS sg13_lv_nmos w=2u l=10u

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
xs1 VDD VSS OSC n1 IOSC VBP ptk_ring_stage
xs2 VDD VSS n1 n2 IOSC VBP ptk_ring_stage
xs3 VDD VSS n2 n3 IOSC VBP ptk_ring_stage
xs4 VDD VSS n3 n4 IOSC VBP ptk_ring_stage
xs5 VDD VSS n4 n5 IOSC VBP ptk_ring_stage
xs6 VDD VSS n5 n6 IOSC VBP ptk_ring_stage
xs7 VDD VSS n6 OSC IOSC VBP ptk_ring_stage

* hold
* OSC is held high while RDY is low, so n1 to n6 settle to alternate rails and the ring starts
* with one edge, a falling one at OSC, which gives OUT a rising edge. Held high, OSC keeps the
* buffer's first node low, so OUT does not move when RDY rises. The PMOS beats the last stage's
* starved pull-down at any code, and leaks a few pA into OSC when off.
xhold OSC RDY VDD VDD sg13_lv_pmos w=0.15u l=1u

* buffer to full swing, OUT held low while RDY is low
xbuf VDD VSS OSC IOSC VBP RDY OUT ptk_buf
.ends ptk_osc
