* current: supply current of each block, whole oscillator at mid code, OUT into the counter input

.include ../cells/padtick.spice

* one ammeter a block, each reading like the supply source (negative when drawn)
vsup vsrc 0 dc {vdd}
rsup vsrc vdd 10
vcore vdd_core vdd 0
vring vdd_ring vdd 0
vbuf vdd_buf vdd 0

ren vdd en 1k
rtrim4 vdd trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* the top cell's three leaves and its wire loads, with the supplies split
xcore vdd_core 0 en trim4 trim3 trim2 trim1 trim0 iosc rdy ptk_core
xring vdd_ring 0 iosc rdy osc vbn vbp ptk_ring
xbuf vdd_buf 0 osc vbn vbp rdy out ptk_buf
xw_iosc iosc 0 cparasitic c=6f
xw_osc osc 0 cparasitic c=2f
xw_vbn vbn 0 cparasitic c=2f
xw_vbp vbp 0 cparasitic c=2f
xw_out out 0 cparasitic c=2f
xw_rdy rdy 0 cparasitic c=6f

cload out 0 30f

* started from the live operating point with one edge in the ring, as in the osc bench
.nodeset v(xcore.pb)={vdd - 0.3} v(iosc)=0.2 v(vbn)=0.2 v(vbp)={vdd - 0.45}
+ v(xcore.xbias.x)={vdd} v(xcore.xbias.d)={vdd}
.ic v(osc)=0 v(xring.n1)={vdd} v(xring.n2)=0 v(xring.n3)={vdd}
+ v(xring.n4)=0 v(xring.n5)={vdd} v(xring.n6)=0

.option method=gear reltol=1e-4

.control
save v(out) v(vdd) i(vsup) i(vcore) i(vring) i(vbuf)
tran 50n 200u
write current.raw v(out) v(vdd) i(vsup) i(vcore) i(vring) i(vbuf)
.endc

.end
