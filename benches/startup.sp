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

* The first edge comes 200 to 320 us after the ramp starts on the schematic, and the pulses are
* judged over the 20 cycles that follow it, so the run stops at checkpoints. Each is set where
* the edges seen so far predict the 21st rising edge after the ramp, and the record ends there.
* With fewer than 21 edges by 2 ms the record is written as it is. The measure then fails, or,
* with no edge at all, gives the record's end as a lower bound that fails every start-up row. A run
* stopped on a time step too small makes no more progress, so the loop ends there as well. The
* 50 ns step ceiling avoids the time step too small that 100 ns met now and then at the supply
* node.
.control
save v(out) v(vdd) v(xdut.iosc) v(xdut.rdy)
let checkpoint = 400u
stop when time > $&checkpoint
tran 50n 2.2m

let previous = 0
while 1
  let n = length(time)
  let now = time[n - 1]
  if now le previous
    break
  end
  let previous = now
  let level = v(vdd)[n - 1]
  let above = v(out) gt 0.5 * level
  let rises = ((above[1, n - 1] - above[0, n - 2]) gt 0) * (time[1, n - 1] gt 110u)
  let count = mean(rises) * (n - 1)
  let moments = rises * time[1, n - 1]
  let last = vecmax(moments)
  let period = last - vecmax(moments * (moments lt last))
  if (count ge 21) or (now ge 2m)
    break
  end

  let checkpoint = now + 50u
  if count ge 2
    let checkpoint = last + (21.1 - count) * period
  end
  if checkpoint lt now + 5u
    let checkpoint = now + 5u
  end
  delete all
  stop when time > $&checkpoint
  resume
end

write startup.raw v(out) v(vdd) v(xdut.iosc) v(xdut.rdy)
.endc

.end
