* padtick: core, ring and buffer joined, with estimated wire loads

.include ptk_core.spice
.include ptk_ring.spice
.include ptk_buf.spice

.subckt padtick VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUT
xcore VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IOSC RDY ptk_core
xring VDD VSS IOSC RDY OSC VBN VBP ptk_ring
xbuf VDD VSS OSC VBN VBP RDY OUT ptk_buf

* wire loads
* IOSC runs about 60 um from the core to the ring's reference diodes
xw_iosc IOSC VSS cparasitic c=6f
* OSC and the bias lines cross into the buffer, about 20 um each
xw_osc OSC VSS cparasitic c=2f
xw_vbn VBN VSS cparasitic c=2f
xw_vbp VBP VSS cparasitic c=2f
* OUT leaves the macro, so only its own stub is counted here
xw_out OUT VSS cparasitic c=2f
* RDY runs from the core to the ring's hold and the buffer's gate, about 60 um
xw_rdy RDY VSS cparasitic c=6f
.ends padtick
