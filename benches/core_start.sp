* Core start-up: IOSC after a 100 us supply ramp, mid code, into the ring's reference diode
.include ../cells/ptk_core.spice

* A 0.5 us step limit, a 0.1 us print step and the 10 pF decoupling below: without them the
* kit's MOS models stopped now and then on a time step too small in the first microsecond of
* the ramp. A 1 us print step stopped at the first time point at ff, 70 C, 1.14 V.
.option reltol=1e-4

* supply, ramped through the rail resistance and its decoupling
vsup sup 0 dc {vdd} pwl(0 0 100u {vdd})
rsup sup vdd 10
csup vdd 0 10p

* trim pins at code 16 through 1 kOhm
vhigh high 0 dc {vdd} pwl(0 0 100u {vdd})
rtrim4 high trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

ren high en 1k
xcore vdd 0 en trim4 trim3 trim2 trim1 trim0 iosc rdy ptk_core
crdy rdy 0 10f

* PB near its live level, so that the op lands in the live state and not at zero current
.nodeset v(xcore.pb)={vdd - 0.25} v(xcore.xbias.x)={vdd} v(xcore.xbias.d)={vdd}

* ring reference diode, 3 by 3 units of 2/10 diode-connected
vsense iosc diode 0
xd11 diode diode d1a 0 sg13_lv_nmos w=2u l=10u
xd12 d1a diode d1b 0 sg13_lv_nmos w=2u l=10u
xd13 d1b diode 0 0 sg13_lv_nmos w=2u l=10u
xd21 diode diode d2a 0 sg13_lv_nmos w=2u l=10u
xd22 d2a diode d2b 0 sg13_lv_nmos w=2u l=10u
xd23 d2b diode 0 0 sg13_lv_nmos w=2u l=10u
xd31 diode diode d3a 0 sg13_lv_nmos w=2u l=10u
xd32 d3a diode d3b 0 sg13_lv_nmos w=2u l=10u
xd33 d3b diode 0 0 sg13_lv_nmos w=2u l=10u

.control
op
let live = vsense#branch
set live = $&live

* ramp from zero
save vsense#branch
tran 0.1u 1000u 0 0.5u uic

* last point outside 10% of the live current, then interpolate into the band. A record that
* is inside the band throughout means a dead reference, so nothing is printed.
let error = abs(vsense#branch / $live - 1)
let k = length(error) - 1
if error[k] < 0.1
  while k > 0
    if error[k - 1] >= 0.1
      break
    end
    let k = k - 1
  end
  if k > 0
    let fraction = (error[k - 1] - 0.1) / (error[k - 1] - error[k])
    let start = 1e6 * (time[k - 1] + fraction * (time[k] - time[k - 1]))
    echo start_us = $&start
  end
end
.endc
.end
