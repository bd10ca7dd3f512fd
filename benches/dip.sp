* dip: the rail falls to a low level for 2 ms under the running oscillator, with EN on the rail

.include ../cells/padtick.spice

* The dip's bottom, and the cycles after the return whose pulses are judged. With no cycles the
* run ends at the first edge.
.param bottom=0.5
.param cycles=0
.csparam cycles={cycles}

* supply with its source impedance, 10 us edges
vsup vsrc 0 pwl(0 {vdd} 40u {vdd} 50u {bottom} 2.05m {bottom} 2.06m {vdd})
rsup vsrc vdd 10

* mid code 16 from the hub, through its drivers' resistance
rtrim4 vdd trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* EN tied to the rail through 1 kOhm
ren vdd en 1k

xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 out padtick

* counter input
cload out 0 30f

* The run starts from the live operating point, as the osc bench does.
.nodeset v(xdut.xcore.pb)={vdd - 0.3} v(xdut.iosc)=0.2 v(xdut.xosc.vbp)={vdd - 0.45}
* The start-up's hold and delay nodes inside the core are left to the operating point: the
* loop current alone holds both at the rail (every corner at 0 and 70 C and 1.14 and 1.26 V,
* schematic and extracted), and a plain deck can't name them on both netlists, because the
* extracted core under xdut.xcore keeps them as xbias_x and xbias_d.
.ic v(xdut.xosc.osc)=0 v(xdut.xosc.n1)={vdd} v(xdut.xosc.n2)=0 v(xdut.xosc.n3)={vdd}
+ v(xdut.xosc.n4)=0 v(xdut.xosc.n5)={vdd} v(xdut.xosc.n6)=0

.option method=gear reltol=1e-4

* The run stops at checkpoints and ends at the first one after OUT's first rising edge after
* the rail is back. With no edge 1.2 ms after that the record is written as it is, and the
* measure gives that span, a lower bound that fails the row. When cycles are judged, the run
* goes on to the rising edge that ends them and three more for the settled period, each
* checkpoint set where the edges seen so far predict that edge, as in the startup bench.
* The measure counts the loop as stopped while IOSC is more than 150 mV below its level before
* the dip, about two decades of current, and reports how long RDY is high meanwhile. By that
* count the loop stops neither at 0.5 V nor at 0.3 V: IOSC falls by 95 and 147 mV at ss_cold and
* by 58 and 94 mV at ff_hot (extracted leaves), so that time reads zero because there is no
* stopped loop to hold RDY against. The restart on the rail's return is the real test there.
* A run stopped on a time step too small makes no more progress, so the loop ends there too.
.control
save v(out) v(vdd) v(xdut.rdy) v(xdut.iosc)
let supply = @vsup[pwl]
let level = supply[1]
let back = supply[8]
let need = 1
if cycles gt 0
  let need = cycles + 4
end
let checkpoint = back + 100u
stop when time > $&checkpoint
tran 50n 4m

let previous = 0
while 1
  let n = length(time)
  let now = time[n - 1]
  if now le previous
    break
  end
  let previous = now
  let above = v(out) gt 0.5 * level
  let rises = ((above[1, n - 1] - above[0, n - 2]) gt 0) * (time[1, n - 1] gt back)
  let count = mean(rises) * (n - 1)
  if (count ge need) or ((count lt 1) and (now ge back + 1.2m))
    break
  end

  let checkpoint = now + 50u
  if count ge 2
    let moments = rises * time[1, n - 1]
    let last = vecmax(moments)
    let period = last - vecmax(moments * (moments lt last))
    let checkpoint = last + (need + 0.1 - count) * period
  end
  if checkpoint lt now + 5u
    let checkpoint = now + 5u
  end
  delete all
  stop when time > $&checkpoint
  resume
end

write dip.raw v(out) v(vdd) v(xdut.rdy) v(xdut.iosc)
.endc

.end
