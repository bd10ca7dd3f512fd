* ptk_ring_stage: one current-starved stage of the ring in ptk_osc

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

* timing capacitor, about 113 fF, top plate on the stage output
* Sized so that code 16 runs about 2.4% above 32.768 kHz at tt, which leaves code 31 room to
* reach 9% above it at ss with wcs MIM and keeps code 16 inside function_tt (33.540 kHz, and
* trim_span 19.08% at ss_cold, sign-off run on commit 02bd55d). The drawn ring adds 7.6 to 8.2 fF
* of wiring a node, so the side came down from 8.92 um (120 fF, sized on the schematic) to
* 8.665 um, which puts the extracted ring at the schematic's frequency.
xc OUT VSS cap_cmim w=8.665u l=8.665u
.ends ptk_ring_stage
