* osc: the whole oscillator at mid code, OUT into the counter input

.include ../cells/padtick.spice

* supply with its source impedance
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 10

* mid code 16 from the hub, through its drivers' resistance
rtrim4 vdd trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

xdut vdd 0 trim4 trim3 trim2 trim1 trim0 out padtick

* counter input
cload out 0 30f

.option method=gear reltol=1e-4

* The record starts at 250 us, after the bias has settled and the ring has started, so
* the first cycles that measure.py skips are already clean.
.control
save v(out) v(vdd) i(vsup)
tran 50n 600u 250u
write osc.raw v(out) v(vdd) i(vsup)
.endc

.end
