* padtick: the drawn core and oscillator joined by the macro's straight wires (layout/padtick.py)

.include ptk_core.spice
.include ptk_osc.spice

* Both leaves are drawn, so their wires are in their extracted netlists, and the joining wires'
* capacitance in the macro's (signoff/padtick_macro.toml).
.subckt padtick VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUT
xcore VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IOSC RDY ptk_core
xosc VDD VSS IOSC RDY OUT ptk_osc
.ends padtick
