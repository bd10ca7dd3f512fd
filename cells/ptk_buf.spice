* ptk_buf: ring-node buffer to full swing, drives the counter input
.subckt ptk_buf VDD VSS IN VBN VBP RDY OUT

* Starved input stage, pull-down IOSC and pull-up IOSC / 2 from one unit each of the ring's own
* sizes. It trips where the deciding NMOS carries IOSC / 2, low on the ring node's slow rising
* edge, which centres the duty at OUT. On that edge its crowbar current cannot exceed the
* pull-up.
xps pu VBP VDD VDD sg13_lv_pmos w=2u l=10u
xpw first IN pu VDD sg13_lv_pmos w=1u l=0.5u
* The deciding NMOS is at minimum width on purpose. It is not a matched device (its width sigma
* moves the trip by about 1 mV), and a larger gate loads the ring node.
xnw first IN nd VSS sg13_lv_nmos w=0.15u l=30u
xns nd VBN VSS VSS sg13_lv_nmos w=2u l=10u

* restoring stage
* Node first slews at the starving current, so this stage draws most of the buffer's current as
* crowbar. Smaller gates here (0.15/1 and 0.15/0.5) save 14 nA, but the faster edge stopped most
* transients with 'timestep too small' at IOSC.
* It is a NAND with RDY, so OUT is held low while RDY is low, whatever the floating first node
* does while the ring is off, and goes low at once when RDY falls. A high pulse cut short adds
* no rising edge.
xpr second first VDD VDD sg13_lv_pmos w=0.3u l=2u
xnr second first gate VSS sg13_lv_nmos w=0.3u l=4u
xpg second RDY VDD VDD sg13_lv_pmos w=0.3u l=0.5u
xng gate RDY VSS VSS sg13_lv_nmos w=0.3u l=0.5u

* driver for 30 fF
xpo OUT second VDD VDD sg13_lv_pmos w=0.6u l=0.5u
xno OUT second VSS VSS sg13_lv_nmos w=0.3u l=0.5u
.ends ptk_buf
