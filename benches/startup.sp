* startup: the whole oscillator after a 100 us supply ramp

.include ../cells/padtick.spice

vsup vsrc 0 pwl(0 0 100u {vdd})
rsup vsrc vdd 10

rtrim4 vdd trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

xdut vdd 0 trim4 trim3 trim2 trim1 trim0 out padtick
cload out 0 30f

.option method=gear reltol=1e-4

.control
save v(out) v(vdd) v(xdut.iosc)
tran 50n 1.2m
write startup.raw v(out) v(vdd) v(xdut.iosc)
.endc

.end
