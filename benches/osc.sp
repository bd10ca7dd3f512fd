* osc: the whole oscillator at mid code, OUT into the counter input

.include ../cells/padtick.spice

* supply with its source impedance
vsup vsrc 0 dc {vdd}
rsup vsrc vdd 10

* mid code 16 from the hub, through its drivers' resistance
rtrim4 vdd trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* enabled by the hub through its driver's resistance
ren vdd en 1k

xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 out padtick

* counter input
cload out 0 30f

* The run starts from the operating point with the bias live, so no settling is simulated.
* The ring would sit at its balance point there, so its stages start at alternate rails with
* one edge at OSC. A single kicked node let some corners start with three edges, which merge
* only over several cycles. A bias found dead gives no edges and the measure fails. Start-up
* from a ramp is the startup bench's. PB, IOSC and the ring's bias lines are set near their
* live levels, because the operating point with the ring held at its rails failed now and then
* without them (at ss, 0 C, 1.2 V on the extracted core with PB alone).
.nodeset v(xdut.xcore.pb)={vdd - 0.3} v(xdut.iosc)=0.2 v(xdut.xosc.vbp)={vdd - 0.45}
* The start-up's hold and delay nodes inside the core are left to the operating point: the
* loop current alone holds both at the rail (every corner at 0 and 70 C and 1.14 and 1.26 V,
* schematic and extracted), and a plain deck can't name them on both netlists, because the
* extracted core under xdut.xcore keeps them as xbias_x and xbias_d.
.ic v(xdut.xosc.osc)=0 v(xdut.xosc.n1)={vdd} v(xdut.xosc.n2)=0 v(xdut.xosc.n3)={vdd}
+ v(xdut.xosc.n4)=0 v(xdut.xosc.n5)={vdd} v(xdut.xosc.n6)=0

.option method=gear reltol=1e-4

* The first cycle after the kick already matches later ones within 0.01%, so measure.py skips
* one and reads three. The run stops at checkpoints and ends at the first one after OUT's sixth
* rising edge, one more than the measure needs; 260 us hold five periods at 19 kHz, below the
* slowest corner, so a run with fewer edges ends there and the measure fails. A run stopped on
* a time step too small makes no more progress, so the loop ends there as well.
* With a 100 ns step ceiling a run now and then stopped on a time step too small at the supply
* node, so this deck keeps 50 ns.
.control
save v(out) v(vdd) i(vsup)
let checkpoint = 120u
stop when time > $&checkpoint
tran 50n 260u

let previous = 0
while 1
  let n = length(time)
  let now = time[n - 1]
  if now le previous
    break
  end
  let previous = now
  let above = v(out) gt 0.5 * v(vdd)[n - 1]
  let rises = (above[1, n - 1] - above[0, n - 2]) gt 0
  let count = mean(rises) * (n - 1)
  if (count ge 6) or (now ge 259u)
    break
  end
  let checkpoint = now + 15u
  delete all
  stop when time > $&checkpoint
  resume
end

write osc.raw v(out) v(vdd) i(vsup)
.endc

.end
