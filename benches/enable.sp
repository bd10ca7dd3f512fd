* enable: EN rises on a settled rail, and falls again after twenty cycles

.include ../cells/padtick.spice

* supply with its source impedance, settled well before EN rises
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 10

* mid code 16 from the hub, through its drivers' resistance
rtrim4 vdd trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* EN from the hub with a 100 ns edge through its driver's resistance. The control section
* below adds the falling edge once the time for it is known.
ven drive 0 pwl(0 0 60u 0 60.1u {vdd})
ren drive en 1k

xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 out padtick

* counter input
cload out 0 30f

* With EN low every current is near picoamps, and at the default abstol of 1 pA the run crawls
* and the operating point fails. The run therefore starts at zero with uic, on 1e-10. The
* settled period at tt came out within 0.01% of the osc bench's.
* The kit's MOS models stop some runs on a time step too small at VDD while ENB switches, so
* signoff runs this deck through padtick.enable, which takes such a run again at a 40 ns and
* then a 25 ns step ceiling.
.option method=gear reltol=1e-4 abstol=1e-10

* EN falls a quarter period after the 21st rising edge of OUT, in a high pulse, so that the
* buffer has a pulse to cut short. That time is only known once the ring runs, so the run
* stops at checkpoints, each one set where the edges seen so far predict the 21st, and the
* falling edge is written into the EN source before the run resumes for 1.5 periods more.
* With fewer than 21 edges 1.5 ms after EN the record is written as it is, and the measure fails.
* A run stopped on a time step too small makes no more progress, so the loop ends there too.
.control
save v(out) v(vdd) v(en) v(xdut.rdy) v(xdut.iosc)
let drive = @ven[pwl]
let start = drive[2]
let risen = drive[4]
let level = drive[5]
let checkpoint = risen + 150u
let limit = risen + 1.5m
stop when time > $&checkpoint
tran 50n 2m uic

let previous = 0
while 1
  let n = length(time)
  let now = time[n - 1]
  if now le previous
    break
  end
  let previous = now
  let above = v(out) gt 0.5 * level
  let rises = ((above[1, n - 1] - above[0, n - 2]) gt 0) * (time[1, n - 1] gt risen)
  let count = mean(rises) * (n - 1)
  let moments = rises * time[1, n - 1]
  let last = vecmax(moments)
  let period = last - vecmax(moments * (moments lt last))

  if count ge 21
    let fall = last + (floor((now - last) / period + 0.8) + 0.25) * period
    let edge = fall + 100n
    alter @ven[pwl] = [ 0 0 $&start 0 $&risen $&level $&fall $&level $&edge 0 ]
    let checkpoint = fall + 1.5 * period
    delete all
    stop when time > $&checkpoint
    resume
    break
  end
  if now ge limit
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

write enable.raw v(out) v(vdd) v(en) v(xdut.rdy) v(xdut.iosc)
.endc

.end
