* restart: the running oscillator with EN low for a while, then high again

.include ../cells/padtick.spice

* EN's low time, set for each run by the bench's parameter
.param width=30u

* supply with its source impedance
vsup vsrc 0 dc {vdd}
rsup vsrc vdd 10

* mid code 16 from the hub, through its drivers' resistance
rtrim4 vdd trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* EN from the hub with 100 ns edges through its driver's resistance
ven drive 0 pwl(0 {vdd} 40u {vdd} 40.1u 0 {40.1u + width} 0 {40.2u + width} {vdd})
ren drive en 1k

xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 out padtick

* counter input
cload out 0 30f

* The run starts from the live operating point, as the osc bench does, with the start-up's
* hold and delay nodes set high.
.nodeset v(xdut.xcore.pb)={vdd - 0.3} v(xdut.iosc)=0.2 v(xdut.xosc.vbp)={vdd - 0.45}
+ v(xdut.xcore.xbias.x)={vdd} v(xdut.xcore.xbias.d)={vdd}
.ic v(xdut.xosc.osc)=0 v(xdut.xosc.n1)={vdd} v(xdut.xosc.n2)=0 v(xdut.xosc.n3)={vdd}
+ v(xdut.xosc.n4)=0 v(xdut.xosc.n5)={vdd} v(xdut.xosc.n6)=0

* With EN low every current is near picoamps, and at the default abstol of 1 pA that stretch
* crawls.
* The kit's MOS models stop some runs on a time step too small at VDD while ENB switches or RDY
* rises, so signoff runs this deck through padtick.enable, which takes such a run again at a
* 40 ns and then a 25 ns step ceiling.
.option method=gear reltol=1e-4 abstol=1e-10

* The run stops at checkpoints and ends at the first one after OUT's first rising edge after
* EN returns. With no edge 1.2 ms after EN the record is written as it is, and the measure
* gives that span, a lower bound that fails the row.
* A run stopped on a time step too small makes no more progress, so the loop ends there too.
.control
save v(out) v(vdd) v(en)
let drive = @ven[pwl]
let level = drive[1]
let back = drive[8]
let checkpoint = back + 100u
stop when time > $&checkpoint
tran 50n 3m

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
  if (vecmax(rises) gt 0) or (now ge back + 1.2m)
    break
  end
  let checkpoint = now + 50u
  delete all
  stop when time > $&checkpoint
  resume
end

write restart.raw v(out) v(vdd) v(en)
.endc

.end
