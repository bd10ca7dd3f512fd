* startup: the whole oscillator after a 100 us supply ramp

.include ../cells/padtick.spice

vsup vsrc 0 pwl(0 0 100u {vdd})
rsup vsrc vdd 10

rtrim4 vdd trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

ren vdd en 1k

xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 out padtick
cload out 0 30f

.option method=gear reltol=1e-4

* The first edge comes near 100 us at every corner, so 400 us are run first. Only when OUT has
* not swung rail to rail after the ramp is the whole 1.2 ms run again from zero. The 50 ns step
* ceiling avoids the time step too small that 100 ns met now and then at the supply node.
.control
save v(out) v(vdd) v(xdut.iosc)
tran 50n 400u
let late = time gt 110u
let final = v(vdd)[length(v(vdd)) - 1]
let high = vecmax(v(out) * late)
let low = vecmin(v(out) + 10 * (1 - late))
if (high lt 0.9 * final) or (low gt 0.1 * final)
  tran 50n 1.2m
end
write startup.raw v(out) v(vdd) v(xdut.iosc)
.endc

.end
