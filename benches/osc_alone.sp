* osc_alone: ptk_osc alone, IOSC from a bench current source at the nominal code-16 current

.include ../cells/ptk_osc.spice

* supply with its source impedance
vsup vsrc 0 dc {vdd}
rsup vsrc vdd 10

* The extracted core gives 64.4 nA at code 16, tt, 27 C, 1.2 V into the ring's diode (model
* bench, sign-off run on commit 02bd55d). The source stays at that value at every corner, so the
* row judges the ring and buffer, not the bias.
iosc vdd iosc 64.4n

* RDY from the rail, as the core drives it once the bias is live
rrdy vdd rdy 1k

xdut vdd 0 iosc rdy out ptk_osc

* counter input
cload out 0 30f

* From the live operating point with one edge in the ring, as in the osc bench. The stage nodes
* are nets of ptk_osc's own level, so they have these names on the extracted cell too.
.nodeset v(iosc)=0.2 v(xdut.vbp)={vdd - 0.45}
.ic v(xdut.osc)=0 v(xdut.n1)={vdd} v(xdut.n2)=0 v(xdut.n3)={vdd}
+ v(xdut.n4)=0 v(xdut.n5)={vdd} v(xdut.n6)=0

.option method=gear reltol=1e-4

* 260 us hold five periods at 19 kHz, as in the osc bench
.control
save v(out) v(vdd) i(vsup)
tran 50n 260u
write osc_alone.raw v(out) v(vdd) i(vsup)
.endc

.end
