.include ptk_bias.spice
.include ptk_trim.spice

* Padtick core: bias and trim mirror, drawn as one cell
.subckt ptk_core VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IOSC RDY
xbias VDD VSS EN PB RDY ENB ptk_bias
xtrim VDD VSS PB EN ENB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IOSC ptk_trim
.ends ptk_core
