* current: supply current of each block, whole oscillator at mid code, OUT into the counter input

.include ../cells/padtick.spice

* one ammeter a block, each reading like the supply source (negative when drawn)
vsup vsrc 0 dc {vdd}
rsup vsrc vdd 10
vcore vdd_core vdd 0
vosc vdd_osc vdd 0

ren vdd en 1k
rtrim4 vdd trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* The top cell ties both leaves to its one VDD pin, so an ammeter a block can't go inside it.
* Its two leaves are placed here as the top cell places them, with the supplies split.
xcore vdd_core 0 en trim4 trim3 trim2 trim1 trim0 iosc rdy ptk_core
xosc vdd_osc 0 iosc rdy out ptk_osc

cload out 0 30f

* started from the live operating point with one edge in the ring, as in the osc bench
* The start-up's hold and delay nodes are named as in the schematic. signoff hands the deck
* to ngspice with the extracted core's names for them (xcore.xbias_x, xcore.xbias_d).
.nodeset v(xcore.pb)={vdd - 0.3} v(iosc)=0.2 v(xosc.vbp)={vdd - 0.45}
+ v(xcore.xbias.x)={vdd} v(xcore.xbias.d)={vdd}
.ic v(xosc.osc)=0 v(xosc.n1)={vdd} v(xosc.n2)=0 v(xosc.n3)={vdd}
+ v(xosc.n4)=0 v(xosc.n5)={vdd} v(xosc.n6)=0

.option method=gear reltol=1e-4

.control
save v(out) v(vdd) i(vsup) i(vcore) i(vosc)
tran 50n 200u
write current.raw v(out) v(vdd) i(vsup) i(vcore) i(vosc)
.endc

.end
